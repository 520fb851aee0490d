* One flip-around MDAC with its comparator, switches and DAC drive
*
* scale multiplies the capacitor array, OTA, CMFB and switches (1 for stages
* 3 to 9, 2 for stage 2, 4 for stage 1). The comparator is the same in every
* stage. The phases are the stage's own: phs samples, phse is the early copy
* that opens the top plates first, pha amplifies.

.subckt stage vinp vinn voutp voutn d db vrefp vrefn vcm vcmi
+ phs phsb phse phseb pha phab vbp vbpc vbnc vbn vbcm vdd vss
+ scale=1 cwire=10f

* capacitors: C1 = 11 units, C2 = 14 units a side
xcap c1p c2p c1n c2n topp topn caparray m={scale}

* bottom-plate sampling of both capacitors of each side
xsc1p vinp c1p phs phsb vdd vss bootstrap m={scale}
xsc2p vinp c2p phs phsb vdd vss bootstrap m={scale}
xsc1n vinn c1n phs phsb vdd vss bootstrap m={scale}
xsc2n vinn c2n phs phsb vdd vss bootstrap m={scale}

* top plates to vcmi, opened first by the early phase
xtopp topp vcmi phse phseb vdd vss switch_n m={scale}
xtopn topn vcmi phse phseb vdd vss switch_n m={scale}

* C2 flips around the OTA in the amplify phase
xflipp voutp c2p pha phab vdd vss bootstrap m={scale}
xflipn voutn c2n pha phab vdd vss bootstrap m={scale}

* C1 to the references by the decision
xdac d db pha gpp gnp gpn gnn vdd vss dacdrive
xrpp c1p vrefp gpp gpp vdd vss switch_p m={scale}
xrnp c1p vrefn gnp gnp vdd vss switch_n m={scale}
xrpn c1n vrefp gpn gpn vdd vss switch_p m={scale}
xrnn c1n vrefn gnn gnn vdd vss switch_n m={scale}

* OTA: outp follows inp, so the p-side top plate is its inverting input
xota topn topp voutp voutn cmctl vbp vbpc vbnc vbn vdd vss ota m={scale}
xcmfb voutp voutn cmctl vcm vbcm phs phsb pha phab vdd vss cmfb m={scale}

* outputs shorted while the stage samples, so no residue carries over; a
* weak switch is enough, since it only has to hold the open-loop OTA off the rails
xrst voutp voutn phs phsb vdd vss switch_n m={scale}

* decision on the stage input, strobed by the early sampling phase
xcmp vinp vinn vcm vcmi phse pha d db vbp vdd vss comparator

* estimated wire loads
cwtp topp vss {cwire/2}
cwtn topn vss {cwire/2}
cwop voutp vss {cwire}
cwon voutn vss {cwire}
cw1p c1p vss {cwire/2}
cw1n c1n vss {cwire/2}
cw2p c2p vss {cwire/2}
cw2n c2n vss {cwire/2}
.ends stage
