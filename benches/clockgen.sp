Clock generator alone: non-overlap, early lead, strobe delay, complement skew and edges

.include build/xschem/clockgen.spice

* master clock, 200 ps edges, through a kit inverter
vdd vdd 0 {vdd}
vss vss 0 0
vclk clkin 0 PULSE({vdd} 0 2n 200p 200p 24.8n 50n)
xbuf clk clkin vdd vss sg13g2_inv_4
xclk clk ph1 ph1b ph1e ph2 ph2b ph2e st1 st2 vdd vss clockgen

* Gate loads of one phase line: stage 1 at four times the shared size,
* stage 2 at twice, seven shared stages and 100 fF of wire.
cph1 ph1 vss 1.2p
cph2 ph2 vss 1.2p
cph1b ph1b vss 0.6p
cph2b ph2b vss 0.6p
cph1e ph1e vss 0.4p
cph2e ph2e vss 0.4p
cst1 st1 vss 0.15p
cst2 st2 vss 0.15p

.control
set num_threads=1
save v(ph1) v(ph2) v(ph1b) v(ph2b) v(ph1e) v(ph2e) v(st1) v(st2) v(vdd)
tran 20p 170n
let supply = v(vdd)
let half = supply[0]/2
let low = supply[0]/10
let high = supply[0] - low

* third period: ph1 high from about 103 ns to 128 ns, ph2 from 128 ns to 153 ns
meas tran ph1_rise when v(ph1)=$&half rise=1 from=100n
meas tran ph1_fall when v(ph1)=$&half fall=1 from=100n
meas tran ph2_rise when v(ph2)=$&half rise=1 from=100n
meas tran ph2_fall when v(ph2)=$&half fall=1 from=140n
meas tran ph1_again when v(ph1)=$&half rise=1 from=140n
meas tran ph1e_fall when v(ph1e)=$&half fall=1 from=100n
meas tran ph2e_fall when v(ph2e)=$&half fall=1 from=140n
meas tran ph1b_fall when v(ph1b)=$&half fall=1 from=100n
meas tran ph1b_rise when v(ph1b)=$&half rise=1 from=110n
meas tran ph2b_fall when v(ph2b)=$&half fall=1 from=110n
meas tran ph2b_rise when v(ph2b)=$&half rise=1 from=140n
meas tran st1_rise when v(st1)=$&half rise=1 from=110n
meas tran st1_fall when v(st1)=$&half fall=1 from=140n
meas tran st2_rise when v(st2)=$&half rise=1 from=100n
meas tran st2_fall when v(st2)=$&half fall=1 from=110n

let gap = min(ph2_rise - ph1_fall, ph1_again - ph2_fall)
let lead = min(ph1_fall - ph1e_fall, ph2_fall - ph2e_fall)
let skew1 = max(abs(ph1b_fall - ph1_rise), abs(ph1b_rise - ph1_fall))
let skew2 = max(abs(ph2b_fall - ph2_rise), abs(ph2b_rise - ph2_fall))
let strobe1 = st1_rise - ph2_rise
let strobe2 = st2_rise - ph1_rise
let inside = min(ph2_fall - st1_fall, ph1_fall - st2_fall)
let non_overlap_ns = gap*1e9
let early_lead_ns = lead*1e9
let complement_skew_ps = max(skew1, skew2)*1e12
let strobe_delay_ns = max(strobe1, strobe2)*1e9
let strobe_margin_ns = inside*1e9

* slowest 10 to 90 % edge of any output
let edge = 0
foreach node ph1 ph2 ph1b ph2b ph1e ph2e st1 st2
  meas tran up trig v($node) val=$&low rise=1 from=100n targ v($node) val=$&high rise=1 from=100n
  meas tran down trig v($node) val=$&high fall=1 from=100n targ v($node) val=$&low fall=1 from=100n
  let edge = max(edge, max(up, down))
end
let edge_ps = edge*1e12
echo "non_overlap_ns = $&non_overlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "complement_skew_ps = $&complement_skew_ps"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"
echo "edge_ps = $&edge_ps"
rusage all
.endc
.end
