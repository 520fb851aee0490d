* Stage 1 in place: bench sources, clock through a kit inverter, clock
* generator, bias, stage 1 and its real load (stage 2, itself loaded by a
* shared stage's sampling capacitors). The deck drives the master clock
* clkin and the node diff with the differential input.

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

* master clock through a kit inverter; the deck drives clkin with 200 ps edges
xclkbuf clk clkin vdd vss sg13g2_inv_4

xclk clk ph1 ph1b ph1e ph2 ph2b ph2e st1 st2 vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vdd vss bias

xs1 vinp vinn r1p r1n d1 d1b vrefp vrefn vcm vcmi ph1 ph1b ph1e ph2 ph2b st1
+ gs1p gs1n gf1p gf1n vbp vbpc vbnc vbn vbcm vdd vss stage1
xs2 r1p r1n r2p r2n d2 d2b vrefp vrefn vcm vcmi ph2 ph2b ph2e ph1 ph1b st2
+ gs2p gs2n gf2p gf2n vbp vbpc vbnc vbn vbcm vdd vss stage2
xload r2p r2p r2n r2n vcmi vcmi caparray
