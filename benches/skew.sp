* skew: comparator against MDAC sampling at stage 1, fast ramps against a slow one
.include benches/frontend.inc
.param period=50n
vclk clkin 0 PULSE({vdd} 0 2n 200p 200p {period/2 - 200p} {period})

* Stage 1 samples near tsample + n periods. Each section has 30 samples:
* first a slow staircase of 0.8 mV steps (the reference), then ramps of
* 25.1 mV/ns rising and falling whose crossing moves by 50 ps a sample.
* The windows change over mid-ph2, where neither the MDAC nor the
* comparator looks at the input.
.param tsample=27.6n count=30 first=4 slope=25.1e6
.func cycle(t) {floor((t - tsample + 12.5n)/period)}
.func section(t) {floor((cycle(t) - first)/count)}
.func index(t) {cycle(t) - first - section(t)*count}
.func crossing(t) {tsample + cycle(t)*period - 0.75n + index(t)*50p}
.func ramp(t) {max(-0.1, min(0.1, slope*(t - crossing(t))))}
bdiff diff 0 v = section(time) < 0 ? -0.03 :
+ section(time) == 0 ? -12m + index(time)*0.8m + 0.01*slope*(time - tsample - cycle(time)*period) :
+ section(time) == 1 ? ramp(time) :
+ section(time) == 2 ? -ramp(time) : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(r1p) v(r1n) v(d1) v(ph1e) v(ph2e) v(vdd) v(vinp) v(vinn)
tran 1n 4.8u uic
wrdata skew.dat v(r1p) v(r1n) v(d1) v(ph1e) v(ph2e) v(vdd) v(vinp) v(vinn)
.endc
.end
