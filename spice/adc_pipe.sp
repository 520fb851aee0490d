* Nine MDACs, the final comparator, clock generator and bias

.include stage.sp
.include stage1.sp
.include stage2.sp

.subckt adc_pipe vinp vinn clk vrefp vrefn vcm vcmi ibias
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd vss

xclk clk ph1 ph1b ph1e ph2 ph2b ph2e st1 st2 vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vdd vss bias

* odd stages sample in ph1 and amplify in ph2, even stages the reverse
xs1 vinp vinn r1p r1n d1 d1b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph2 ph2b st1
+ gs1p gs1n gf1p gf1n vbp vbpc vbnc vbn vbcm vdd vss stage1
xs2 r1p r1n r2p r2n d2 d2b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph1 ph1b st2
+ gs2p gs2n gf2p gf2n vbp vbpc vbnc vbn vbcm vdd vss stage2
xs3 r2p r2n r3p r3n d3 d3b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph2 ph2b st1
+ gs3p gs3n gf3p gf3n vbp vbpc vbnc vbn vbcm vdd vss stage
xs4 r3p r3n r4p r4n d4 d4b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph1 ph1b st2
+ gs4p gs4n gf4p gf4n vbp vbpc vbnc vbn vbcm vdd vss stage
xs5 r4p r4n r5p r5n d5 d5b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph2 ph2b st1
+ gs5p gs5n gf5p gf5n vbp vbpc vbnc vbn vbcm vdd vss stage
xs6 r5p r5n r6p r6n d6 d6b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph1 ph1b st2
+ gs6p gs6n gf6p gf6n vbp vbpc vbnc vbn vbcm vdd vss stage
xs7 r6p r6n r7p r7n d7 d7b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph2 ph2b st1
+ gs7p gs7n gf7p gf7n vbp vbpc vbnc vbn vbcm vdd vss stage
xs8 r7p r7n r8p r8n d8 d8b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph1 ph1b st2
+ gs8p gs8n gf8p gf8n vbp vbpc vbnc vbn vbcm vdd vss stage
xs9 r8p r8n r9p r9n d9 d9b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph2 ph2b st1
+ gs9p gs9n gf9p gf9n vbp vbpc vbnc vbn vbcm vdd vss stage

* The final comparator tracks stage 9's residue in ph2 and holds it at the
* fall of ph2e, like an even stage. Stage 9's flip-switch gates (vdd + r9 in
* ph2) drive its input side, and stage 9's sampling gates (ph1) its short.
xcmp10 r9p r9n vcmi gf9p gf9n gs9p ph2e st2 d10 d10b
+ nc10pp nc10np nc10pn nc10nn vbp vdd vss comparator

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
