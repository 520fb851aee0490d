Switch on-resistance at slow_cold (ss, wcs, 1.08 V, -20 C)
* Run outside sign-off from the project root:
*   make netlists && ngspice -b benches/ron.sp
* The bootstrap and the DAC switches are held on and read by the current of a
* 10 mV difference across them. The comparator's own switches drive only
* capacitors, so they are read from a 10 mV step: Ron is the area between
* the far node and its final value, divided by the charge drawn from the
* source (exact for a single RC).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp -20
.param vdd = 1.08
.param level = 0.54

.include build/xschem/bootstrap.spice
.include build/xschem/switch_n.spice
.include build/xschem/switch_p.spice
.include build/xschem/comparator.spice

Vdd vdd 0 {vdd}
Ibias vbp 0 10u
XMbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vcmi vcmi 0 0.3
Vhigh high 0 {vdd}
Vlow low 0 0

* bootstrap, on from 1 ns to 25 ns after a precharge at the operating point
Ven en 0 PULSE(0 {vdd} 1n 100p 100p 24n 50n)
Venb enb 0 PULSE({vdd} 0 1n 100p 100p 24n 50n)
Vbootin bootin 0 {level - 5m}
Vbootout bootout_source 0 {level + 5m}
Vbootmeter bootout_source bootout 0
Xboot bootin bootout bootgate en enb vdd 0 bootstrap

* DAC switches held on
Vnin nin 0 {level - 5m}
Vnout nout_source 0 {level + 5m}
Vnmeter nout_source nout 0
Xswitchn nin nout high low vdd 0 switch_n
Vpin pin 0 {level - 5m}
Vpout pout_source 0 {level + 5m}
Vpmeter pout_source pout 0
Xswitchp pin pout high low vdd 0 switch_p

* comparator tracking from 5 ns, inp steps by 10 mV at 15 ns
Vtrack track_reset 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
Vtrackinp track_inp 0 PWL(0 {level} 15n {level} 15.001n {level + 10m})
Vtrackinn track_inn 0 {level}
Vtrackvcm track_vcm 0 {level}
Xtrack track_inp track_inn track_vcm vcmi high track_reset track_q track_qb vbp vdd 0 comparator

* comparator in reset from 5 ns, vcm steps by 10 mV at 15 ns
Vhold hold_reset 0 PWL(0 0 5n 0 5.1n {vdd})
Vholdvcm hold_vcm 0 PWL(0 {level} 15n {level} 15.001n {level + 10m})
Vholdinp hold_inp 0 {level}
Xhold hold_inp hold_inp hold_vcm vcmi high hold_reset hold_q hold_qb vbp vdd 0 comparator

.option method=gear reltol=1e-4
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
echo level bootstrap switch_n switch_p comparator_input comparator_vcm
foreach value 0.34 0.54 0.74
  alterparam level = $value
  reset
  tran 2p 24n
  meas tran iboot avg i(Vbootmeter) from=20n to=24n
  meas tran in avg i(Vnmeter) from=20n to=24n
  meas tran ip avg i(Vpmeter) from=20n to=24n
  meas tran qinput integ i(Vtrackinp) from=14.99n to=23n
  let input_error = $value + 10m - v(xtrack.shiftp)
  meas tran ainput integ input_error from=15n to=23n
  meas tran qvcm integ i(Vholdvcm) from=14.99n to=23n
  let vcm_error = $value + 10m - v(xhold.shiftp)
  meas tran avcm integ vcm_error from=15n to=23n
  let rboot = 10m / abs(iboot)
  let rn = 10m / abs(in)
  let rp = 10m / abs(ip)
  let rinput = ainput / abs(qinput)
  let rvcm = avcm / (abs(qvcm) / 2)
  echo $value $&rboot $&rn $&rp $&rinput $&rvcm
end
.endc
.end
