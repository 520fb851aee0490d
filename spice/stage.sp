* One flip-around MDAC with its comparator and switches
*
* scale multiplies the capacitor array, OTA, CMFB and switches (1 for stages
* 3 to 9, 2 for stage 2, 4 for stage 1). The comparator is the same in every
* stage. The phases are the stage's own: phs samples, phse is the early copy
* that opens the top plates first, pha amplifies, strobe fires the
* comparator's latch inside pha. gsp, gsn, gfp and gfn are the boosted gates
* of the sampling and flip switches, brought out for the final comparator.

.subckt stage vinp vinn voutp voutn d db vrefp vrefn vcm vcmi
+ phs phsb phse pha phab strobe gsp gsn gfp gfn vbp vbpc vbnc vbn vbcm vdd vss
+ scale=1 cwire=10f

* capacitors: C1 = 11 units, C2 = 14 units a side
xcap c1p c2p c1n c2n topp topn caparray m={scale}

* bottom-plate sampling: one bootstrap a side drives both capacitors'
* switches, C1's sized with its capacitance so that both sides' RC match
xsc2p vinp c2p gsp phs phsb vdd vss bootstrap m={scale}
xsc1p c1p vinp gsp gsp vdd vss switch_n m={scale}
xsc2n vinn c2n gsn phs phsb vdd vss bootstrap m={scale}
xsc1n c1n vinn gsn gsn vdd vss switch_n m={scale}

* top plates to vcmi, opened first by the early phase
xtopp topp vcmi phse phse vdd vss switch_n m={scale}
xtopn topn vcmi phse phse vdd vss switch_n m={scale}

* C2 flips around the OTA in the amplify phase
xflipp voutp c2p gfp pha phab vdd vss bootstrap m={scale}
xflipn voutn c2n gfn pha phab vdd vss bootstrap m={scale}

* C1 to the references, driven by the comparator's strobed latch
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

* decision on the stage input, held on the level shift by the early phase;
* its input side shorts through the flip switch's boosted gate
xcmp vinp vinn vcmi gsp gsn gfp phse strobe d db gpp gnp gpn gnn vbp vdd vss comparator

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
