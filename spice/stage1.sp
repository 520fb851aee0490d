* First MDAC: the stage cell at four times the shared size
*
* Kept as its own level so that a drawn stage 1 can replace it, taking its
* wire loads with it.

.subckt stage1 vinp vinn voutp voutn d db vrefp vrefn vcm vcmi
+ phs phsb phse pha phab strobe gsp gsn gfp gfn vbp vbpc vbnc vbn vbcm vdd vss
xs vinp vinn voutp voutn d db vrefp vrefn vcm vcmi
+ phs phsb phse pha phab strobe gsp gsn gfp gfn vbp vbpc vbnc vbn vbcm vdd vss stage scale=4 cwire=30f
.ends stage1
