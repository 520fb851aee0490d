* Second MDAC: the stage cell at twice the shared size

.subckt stage2 vinp vinn voutp voutn d db vrefp vrefn vcm vcmi
+ phs phsb phse pha phab strobe gsp gsn gfp gfn vbp vbpc vbnc vbn vbcm vdd vss
xs vinp vinn voutp voutn d db vrefp vrefn vcm vcmi
+ phs phsb phse pha phab strobe gsp gsn gfp gfn vbp vbpc vbnc vbn vbcm vdd vss stage scale=2 cwire=20f
.ends stage2
