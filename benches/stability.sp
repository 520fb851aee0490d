Stability of the MDAC OTA loops at stages 1, 2, 3 and 9 (amplify phase, differential and common mode)

.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include build/xschem/caparray.spice
.include build/xschem/bias.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10
vcmi vcmi_src 0 0.3
rcmi vcmi_src vcmi 10
ibias ibias 0 10u
xbias ibias vbp vbpc vbnc vbn vbcm vdd vss bias

* amplify phase held on
vpha pha 0 {vdd}
vphab phab 0 0
vphs phs 0 0
vphsb phsb 0 {vdd}

* one amplify-phase loop per placement, with the OTA outputs brought out so
* that the probes sit between them and everything they drive
.subckt loop outp_a outn_a outp outn vcm vcmi vbp vbpc vbnc vbn vbcm pha phab phs phsb vdd vss mult=1 cload=235f
xota inp inn outp_a outn_a cmctl vbp vbpc vbnc vbn vdd vss ota m={mult}
xcmfb outp outn cmctl vcm vbcm phs phsb pha phab vdd vss cmfb m={mult}
xcap c1p outp c1n outn inn inp caparray m={mult}
rc1p vcm c1p 100
rc1n vcm c1n 100
cloadp outp vss {cload}
cloadn outn vss {cload}

* The floating top plates and the switched-capacitor CMFB hold their DC by
* charge, which an ac analysis cannot see. These 1 MH paths set the same DC
* (inputs at vcmi, cmctl - vbcm = output common mode - vcm) and are open at
* the frequencies of interest.
ldcp inp vcmi 1e6
ldcn inn vcmi 1e6
bcm cmx 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbcm)
ldcm cmx cmctl 1e6
.ends

* stage 1 drives stage 2 (0.4 pF), stages 2 and 3 drive a shared stage (0.2 pF),
* stage 9 drives the final comparator and its dummy load (0.2 pF); each adds
* 25 fF of comparator and 10 fF of wire
xs1 dp1 dn1 lp1 ln1 vcm vcmi vbp vbpc vbnc vbn vbcm pha phab phs phsb vdd vss loop mult=4 cload=435f
xs2 dp2 dn2 lp2 ln2 vcm vcmi vbp vbpc vbnc vbn vbcm pha phab phs phsb vdd vss loop mult=2 cload=235f
xs3 dp3 dn3 lp3 ln3 vcm vcmi vbp vbpc vbnc vbn vbcm pha phab phs phsb vdd vss loop mult=1 cload=235f
xs9 dp9 dn9 lp9 ln9 vcm vcmi vbp vbpc vbnc vbn vbcm pha phab phs phsb vdd vss loop mult=1 cload=235f

* double injection: kv and ki select voltage or current injection, kn = -1
* drives the sides in antiphase (differential), kn = 1 in phase (common mode)
.param kv=1 ki=0 kn=-1
vtp1 lp1 dp1 dc 0 ac {kv}
vtn1 ln1 dn1 dc 0 ac {kv*kn}
itp1 0 lp1 dc 0 ac {ki}
itn1 0 ln1 dc 0 ac {ki*kn}
vtp2 lp2 dp2 dc 0 ac {kv}
vtn2 ln2 dn2 dc 0 ac {kv*kn}
itp2 0 lp2 dc 0 ac {ki}
itn2 0 ln2 dc 0 ac {ki*kn}
vtp3 lp3 dp3 dc 0 ac {kv}
vtn3 ln3 dn3 dc 0 ac {kv*kn}
itp3 0 lp3 dc 0 ac {ki}
itn3 0 ln3 dc 0 ac {ki*kn}
vtp9 lp9 dp9 dc 0 ac {kv}
vtn9 ln9 dn9 dc 0 ac {kv*kn}
itp9 0 lp9 dc 0 ac {ki}
itn9 0 ln9 dc 0 ac {ki*kn}

.control
set num_threads=1
ac dec 40 1k 10g
alterparam kv=0
alterparam ki=1
reset
ac dec 40 1k 10g
alterparam kv=1
alterparam ki=0
alterparam kn=1
reset
ac dec 40 1k 10g
alterparam kv=0
alterparam ki=1
reset
ac dec 40 1k 10g

* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), Tv = -v(driver)/v(load) under
* voltage injection, Ti = -i(driver)/(i(driver) + 1) under current injection.
* The crossing is found by counting the points above unity (|T| falls
* monotonically here) rather than with meas, whose printout would be read as
* figures.
let dm_pm = 360
let cm_pm = 360
foreach k 1 2 3 9
  foreach run 1 3
    if $run = 1
      let tv = -ac1.v(dp$k)/ac1.v(lp$k)
      let idrv = -ac2.i(vtp$k)
    else
      let tv = -ac3.v(dp$k)/ac3.v(lp$k)
      let idrv = -ac4.i(vtp$k)
    end
    let ti = -idrv/(idrv + 1)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = db(t)
    let tph = 180/pi*cph(t)
    let above = mean(tmag gt 0)*length(tmag)
    let ia = above - 1
    let ib = above
    let wa = tmag[ia]/(tmag[ia] - tmag[ib])
    let pm = 180 + tph[ia] + wa*(tph[ib] - tph[ia])
    let fu = 10^(log10(frequency[ia]) + wa*(log10(frequency[ib]) - log10(frequency[ia])))
    if $run = 1
      echo "  differential, stage $k: unity gain at $&fu Hz, margin $&pm deg"
      let dm_pm = min(dm_pm, pm)
    else
      echo "  common mode, stage $k: unity gain at $&fu Hz, margin $&pm deg"
      let cm_pm = min(cm_pm, pm)
    end
  end
end
echo "dm_pm_deg = $&dm_pm"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
