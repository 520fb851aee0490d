* Stage 1 in place: bench sources, clock through a kit inverter, clock
* generator, bias, stage 1 and its real load (stage 2, itself loaded by a
* shared stage's sampling capacitors). The deck sets the parameter period
* and drives the node diff with the differential input.

.include spice/stage.sp
.include spice/stage1.sp
.include spice/stage2.sp

* supply and references, each through its source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vrp refp 0 {vdd/2 + 0.2}
vrn refn 0 {vdd/2 - 0.2}
vcm cm 0 {vdd/2}
vcmi cmi 0 0.3
rrp refp vrefp 10
rrn refn vrefn 10
rcm cm vcm 10
rcmi cmi vcmi 10
iib ibias 0 10u

* differential input around vcm, 50 ohm a side
bsp sp 0 v = v(cm) + v(diff)/2
bsn sn 0 v = v(cm) - v(diff)/2
rsp sp vinp 50
rsn sn vinn 50

* master clock, 200 ps edges, through a kit inverter
vclk clkin 0 PULSE({vdd} 0 2n 200p 200p {period/2 - 200p} {period})
xclkbuf clk clkin vdd vss sg13g2_inv_4

xclk clk ph1 ph1e ph2 ph2e ph1b ph1eb ph2b ph2eb vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vdd vss bias

xs1 vinp vinn r1p r1n d1 d1b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbp vbpc vbnc vbn vbcm vdd vss stage1
xs2 r1p r1n r2p r2n d2 d2b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbp vbpc vbnc vbn vbcm vdd vss stage2
xload r2p r2p r2n r2n vcmi vcmi caparray
