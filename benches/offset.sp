Comparator input-referred offset by successive approximation
* The differential input is trimmed after every decision by a step that
* shrinks by 0.55 each cycle, so after 16 decisions it sits at the trip
* point to within a few microvolts. offset_mv is that trip point: q goes high
* once inp - inn exceeds it.

.include build/xschem/clockgen.spice
.include build/xschem/comparator.spice

.param step0 = 16m
.param ratio = 0.55
.param start = 65n
.param period = 50n
.param window = 24n

* supply and bias diode
Vdd vdd 0 {vdd}
Ibias vbp 0 10u
XMbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* references behind their source impedance
Vcm cm_source 0 {vdd/2}
Rcm cm_source vcm 10
Vcmi cmi_source 0 0.3
Rcmi cmi_source vcmi 10

* master clock and phases, each phase line loaded as in the pipe
Vclk clk_source 0 PULSE(0 {vdd} 5n 200p 200p 24.8n 50n)
Rclk clk_source clk 50
Xclock clk ph1 ph1e ph2 ph2e ph1b ph1eb ph2b ph2eb vdd 0 clockgen
Cph1 ph1 0 1p
Cph1e ph1e 0 1p
Cph2 ph2 0 1p
Cph2e ph2e 0 1p
Cph1b ph1b 0 1p
Cph1eb ph1eb 0 1p
Cph2b ph2b 0 1p
Cph2eb ph2eb 0 1p

* device under test, strobed and reset as an odd stage
Xdut inp inn vcm vcmi ph1e ph2 q qb vbp vdd 0 comparator
Cq q 0 10f
Cqb qb 0 10f

* successive-approximation trim, updated only while ph2 is high so the
* input is still during the sampling phase
Btrim 0 trim I = '(time > start) * 1p * step0 / window * pow(ratio, floor((time - start) / period)) * (v(qb) - v(q)) / vdd * (v(ph2) > vdd / 2)'
Ctrim trim 0 1p
Rtrim trim 0 1e12

* differential input through the source impedance of an OTA output
Einp inp_source 0 vol = 'v(cm_source) + v(trim) / 2'
Einn inn_source 0 vol = 'v(cm_source) - v(trim) / 2'
Rinp inp_source inp 500
Rinn inn_source inn 500

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(trim) v(q) v(qb) v(ph2)
tran 0.2n 880n
* read the trim from a uniform grid, since meas would print extra figures
linearize v(trim)
let offset_mv = v(trim)[4350] * 1000
let drift_mv = abs(v(trim)[4350] - v(trim)[4100]) * 1000
* a trip point outside the trim range leaves the trim on its rail
if abs(offset_mv) < 34 and drift_mv < 0.1
  echo offset_mv = $&offset_mv
else
  echo offset search did not converge: trim $&offset_mv mV, last change $&drift_mv mV
end
.endc
.end
