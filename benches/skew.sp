* skew: comparator against MDAC sampling at stage 1, fast ramps against a slow staircase
.include benches/frontend.inc
.param period=50n
vclk clkin 0 PULSE({vdd} 0 2n 200p 200p {period/2 - 200p} {period})

* Stage 1 samples near tsample + n periods. After four cycles of warm-up come
* three searches of ten cycles each. The first moves a held input in steps
* that shrink from 16 mV by 0.55 a cycle, so it ends in steps of 0.08 mV. The
* other two move the crossing of a rising and then a falling ramp of
* 25.1 mV/ns in steps that shrink from 0.6 ns, each until the comparator
* flips at its own threshold. Held input and crossing change between 10 and
* 20 ns after the sampling edge, in the amplify phase of stage 1.
.param tsample=27.35n first=4 count=10 slope=25.1e6
.param level0=16m shift0=0.6 ratio=0.55
.func cycle(t) {floor((t - tsample + 12.5n)/period)}
.func section(t) {floor((cycle(t) - first)/count)}
.func index(t) {cycle(t) - first - section(t)*count}
.func window(t) {(t - tsample - cycle(t)*period > 10n) && (t - tsample - cycle(t)*period < 20n)}
.func crossing(t) {tsample + cycle(t)*period + v(shift)*1n}
.func ramp(t) {max(-0.1, min(0.1, slope*(t - crossing(t))))}
bdiff diff 0 v = section(time) == 1 ? ramp(time) : section(time) == 2 ? -ramp(time) : v(held)

* one step a cycle, down for a high decision on the held input, later for a
* high decision on the rising ramp and earlier on the falling one
bheld 0 held i = 1p/10n * window(time) * (section(time) == 0) *
+ level0 * pow(ratio, index(time)) * (v(vdd)/2 - v(d1)) * 2 / v(vdd)
cheld held 0 1p
rheld held 0 1e15
bshift 0 shift i = 1p/10n * window(time) * (section(time) == 1 ? 1 : section(time) == 2 ? -1 : 0) *
+ shift0 * pow(ratio, index(time)) * (v(d1) - v(vdd)/2) * 2 / v(vdd)
cshift shift 0 1p
rshift shift 0 1e15

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(r1p) v(r1n) v(d1) v(ph1e) v(ph2e) v(vdd) v(vinp) v(vinn)
tran 1n 1.75u uic
rusage all
wrdata skew.dat v(r1p) v(r1n) v(d1) v(ph1e) v(ph2e) v(vdd) v(vinp) v(vinn)
.endc
.end
