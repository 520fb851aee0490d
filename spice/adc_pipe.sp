* Nine MDACs, the final comparator, clock generator and bias

.include stage.sp
.include stage1.sp
.include stage2.sp

.subckt adc_pipe vinp vinn clk vrefp vrefn vcm vcmi ibias
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd vss

xclk clk ph1 ph1e ph2 ph2e ph1b ph1eb ph2b ph2eb vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vdd vss bias

* odd stages sample in ph1, even stages in ph2
xs1 vinp vinn r1p r1n d1 d1b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbp vbpc vbnc vbn vbcm vdd vss stage1
xs2 r1p r1n r2p r2n d2 d2b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbp vbpc vbnc vbn vbcm vdd vss stage2
xs3 r2p r2n r3p r3n d3 d3b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbp vbpc vbnc vbn vbcm vdd vss stage
xs4 r3p r3n r4p r4n d4 d4b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbp vbpc vbnc vbn vbcm vdd vss stage
xs5 r4p r4n r5p r5n d5 d5b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbp vbpc vbnc vbn vbcm vdd vss stage
xs6 r5p r5n r6p r6n d6 d6b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbp vbpc vbnc vbn vbcm vdd vss stage
xs7 r6p r6n r7p r7n d7 d7b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbp vbpc vbnc vbn vbcm vdd vss stage
xs8 r7p r7n r8p r8n d8 d8b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbp vbpc vbnc vbn vbcm vdd vss stage
xs9 r8p r8n r9p r9n d9 d9b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbp vbpc vbnc vbn vbcm vdd vss stage

* final comparator decides at the end of stage 9's amplify phase
xcmp10 r9p r9n vcm vcmi ph2e ph1 d10 d10b vbp vdd vss comparator

* stage 9 drives a dummy of a shared stage's sampling capacitors, so the
* shared OTA sees the same load and phase margin in every position
xdummy r9p r9p r9n r9n vcmi vcmi caparray

* estimated wire loads of the phase and reference lines
cwph1 ph1 vss 100f
cwph2 ph2 vss 100f
cwph1e ph1e vss 100f
cwph2e ph2e vss 100f
cwrp vrefp vss 50f
cwrn vrefn vss 50f
.ends adc_pipe
