Switch on-resistance at slow_cold (ss, wcs, 1.08 V, -20 C)
* Run outside sign-off from the project root:
*   make netlists && ngspice -b benches/ron.sp
* The bootstrap and the DAC switches are held on and read by the current of a
* 10 mV difference across them.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp -20
.param vdd = 1.08
.param level = 0.54

.include build/xschem/bootstrap.spice
.include build/xschem/switch_n.spice
.include build/xschem/switch_p.spice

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

.option method=gear reltol=1e-4
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
echo level bootstrap switch_n switch_p
foreach value 0.34 0.54 0.74
  alterparam level = $value
  reset
  tran 2p 24n
  meas tran iboot avg i(Vbootmeter) from=20n to=24n
  meas tran in avg i(Vnmeter) from=20n to=24n
  meas tran ip avg i(Vpmeter) from=20n to=24n
  let rboot = 10m / abs(iboot)
  let rn = 10m / abs(in)
  let rp = 10m / abs(ip)
  echo $value $&rboot $&rn $&rp
end
.endc
.end
