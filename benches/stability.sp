Stability of the MDAC OTA loops at stages 1, 2, 3 and 9: differential, common mode in both phases, gain boost

.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include build/xschem/caparray.spice
.include build/xschem/bias.spice
.include build/xschem/switch_n.spice
.include build/xschem/bootstrap.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10
vcmi vcmi_src 0 0.3
rcmi vcmi_src vcmi 10

* amplify phase held on
vpha pha 0 {vdd}
vphab phab 0 0
vphs phs 0 0
vphsb phsb 0 {vdd}

* One amplify-phase loop per placement, with the OTA outputs brought out so
* that the probes sit between them and everything they drive. Every placement
* has its own bias cell, because through a shared one the probes of one
* placement moved the margins read at the others by up to 6 degrees.
.subckt loop outp_a outn_a outp outn vcm vcmi pha phab phs phsb vdd vss mult=1 cload=235f
ibias ibias 0 10u
xbias ibias vbp vbpc vbnc vbn vbcm vdd vss bias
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

* The same OTA while its stage samples. The top plates sit at vcmi through
* their switches, both capacitors of a side hang on the stage input, C2 is
* cut from the output by its open flip switch, the reset switch shorts the
* outputs and the CMFB refreshes Cs, so only Cc closes the common-mode loop
* into a light load. The next stage amplifies meanwhile, so its open sampling
* switches are placed on the outputs by the bench.
.subckt sampling outp_a outn_a outp outn vcm vcmi vdd vss mult=1 cwire=10f
ibias ibias 0 10u
xbias ibias vbp vbpc vbnc vbn vbcm vdd vss bias
xota inp inn outp_a outn_a cmctl vbp vbpc vbnc vbn vdd vss ota m={mult}
xcmfb outp outn cmctl vcm vbcm vdd vss vss vdd vdd vss cmfb m={mult}
xcap c1p c2p c1n c2n inn inp caparray m={mult}
rc1p vcm c1p 100
rc2p vcm c2p 100
rc1n vcm c1n 100
rc2n vcm c2n 100
xtopp inn vcmi vdd vss vdd vss switch_n m={mult}
xtopn inp vcmi vdd vss vdd vss switch_n m={mult}
xflipp outp c2p gflipp vss vdd vdd vss bootstrap m={mult}
xflipn outn c2n gflipn vss vdd vdd vss bootstrap m={mult}
xrst outp outn vdd vss vdd vss switch_n m={mult}
cwirep outp vss {cwire}
cwiren outn vss {cwire}

* Cc alone holds cmctl while sampling; the same 1 MH path as above sets its DC
bcm cmx 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbcm)
ldcm cmx cmctl 1e6
.ends

* open sampling switches of a following stage of the given scale
.subckt nextstage inp inn vcm vdd vss scale=1
xs1p inp vcm g1p vss vdd vdd vss bootstrap m={scale}
xs2p inp vcm g2p vss vdd vdd vss bootstrap m={scale}
xs1n inn vcm g1n vss vdd vdd vss bootstrap m={scale}
xs2n inn vcm g2n vss vdd vdd vss bootstrap m={scale}
.ends

* Amplify phase: stage 1 drives stage 2 (0.4 pF), stages 2 and 3 drive a
* shared stage (0.2 pF), stage 9 drives its dummy load (0.2 pF); each also
* drives the next comparator's level shift, held at vcmi while it samples
* (80 fF and 3 fF of switch junction), and 10 fF of wire.
xs1 dp1 dn1 lp1 ln1 vcm vcmi pha phab phs phsb vdd vss loop mult=4 cload=493f
xs2 dp2 dn2 lp2 ln2 vcm vcmi pha phab phs phsb vdd vss loop mult=2 cload=293f
xs3 dp3 dn3 lp3 ln3 vcm vcmi pha phab phs phsb vdd vss loop mult=1 cload=293f
xs9 dp9 dn9 lp9 ln9 vcm vcmi pha phab phs phsb vdd vss loop mult=1 cload=293f

* Sampling phase: stages 1 to 3 see the open switches of the next stage,
* stage 9 its dummy load, which stays connected in both phases.
xt1 sdp1 sdn1 slp1 sln1 vcm vcmi vdd vss sampling mult=4 cwire=30f
xt2 sdp2 sdn2 slp2 sln2 vcm vcmi vdd vss sampling mult=2 cwire=20f
xt3 sdp3 sdn3 slp3 sln3 vcm vcmi vdd vss sampling mult=1 cwire=10f
xt9 sdp9 sdn9 slp9 sln9 vcm vcmi vdd vss sampling mult=1 cwire=10f
xn1 slp1 sln1 vcm vdd vss nextstage scale=2
xn2 slp2 sln2 vcm vdd vss nextstage scale=1
xn3 slp3 sln3 vcm vdd vss nextstage scale=1
xdummy9 slp9 slp9 sln9 sln9 vcmi vcmi caparray

* The operating point fails to converge with the open bootstrapped switches
* unless their gates start at 0 V, where the switches hold them anyway.
.nodeset v(xt1.gflipp)=0 v(xt1.gflipn)=0 v(xt2.gflipp)=0 v(xt2.gflipn)=0
.nodeset v(xt3.gflipp)=0 v(xt3.gflipn)=0 v(xt9.gflipp)=0 v(xt9.gflipn)=0
.nodeset v(xn1.g1p)=0 v(xn1.g2p)=0 v(xn1.g1n)=0 v(xn1.g2n)=0
.nodeset v(xn2.g1p)=0 v(xn2.g2p)=0 v(xn2.g1n)=0 v(xn2.g2n)=0
.nodeset v(xn3.g1p)=0 v(xn3.g2p)=0 v(xn3.g1n)=0 v(xn3.g2n)=0

* Double injection at the OTA outputs: kv and ki select voltage or current
* injection, kn = -1 drives the sides in antiphase (differential), kn = 1 in
* phase (common mode). The sampling-phase loops have no differential loop,
* so ks switches their probes on for the common-mode runs only.
.param kv=1 ki=0 kn=-1 ks=0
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
vsp1 slp1 sdp1 dc 0 ac {kv*ks}
vsn1 sln1 sdn1 dc 0 ac {kv*ks}
isp1 0 slp1 dc 0 ac {ki*ks}
isn1 0 sln1 dc 0 ac {ki*ks}
vsp2 slp2 sdp2 dc 0 ac {kv*ks}
vsn2 sln2 sdn2 dc 0 ac {kv*ks}
isp2 0 slp2 dc 0 ac {ki*ks}
isn2 0 sln2 dc 0 ac {ki*ks}
vsp3 slp3 sdp3 dc 0 ac {kv*ks}
vsn3 sln3 sdn3 dc 0 ac {kv*ks}
isp3 0 slp3 dc 0 ac {ki*ks}
isn3 0 sln3 dc 0 ac {ki*ks}
vsp9 slp9 sdp9 dc 0 ac {kv*ks}
vsn9 sln9 sdn9 dc 0 ac {kv*ks}
isp9 0 slp9 dc 0 ac {ki*ks}
isn9 0 sln9 dc 0 ac {ki*ks}

* Gain-boost loops. Each boost amplifier drives the gate of its NMOS cascode
* (cgp, cgn) from the fold node below it (foldp, foldn), and these sit inside
* the OTA, so the loop is not cut. Instead, a current is injected at the gate
* node in one run and at the fold node in the next, which gives the forward
* ratio A = v(gate)/v(fold) and the return ratio B = v(fold)/v(gate) with
* everything else in place. The loop gain is T = -A*B, whose 1 + T has the
* circuit's natural frequencies as zeros. kg and kf select the gate or the
* fold node, kb the p (1) or n (-1) side. The probes reach the OTA's own
* nodes by their flattened names, so a renamed node stops the run.
.param kg=0 kf=0 kb=1
igp1 0 xs1.xota.cgp dc 0 ac {kg*(1+kb)/2}
ifp1 0 xs1.xota.foldp dc 0 ac {kf*(1+kb)/2}
ign1 0 xs1.xota.cgn dc 0 ac {kg*(1-kb)/2}
ifn1 0 xs1.xota.foldn dc 0 ac {kf*(1-kb)/2}
igp2 0 xs2.xota.cgp dc 0 ac {kg*(1+kb)/2}
ifp2 0 xs2.xota.foldp dc 0 ac {kf*(1+kb)/2}
ign2 0 xs2.xota.cgn dc 0 ac {kg*(1-kb)/2}
ifn2 0 xs2.xota.foldn dc 0 ac {kf*(1-kb)/2}
igp3 0 xs3.xota.cgp dc 0 ac {kg*(1+kb)/2}
ifp3 0 xs3.xota.foldp dc 0 ac {kf*(1+kb)/2}
ign3 0 xs3.xota.cgn dc 0 ac {kg*(1-kb)/2}
ifn3 0 xs3.xota.foldn dc 0 ac {kf*(1-kb)/2}
igp9 0 xs9.xota.cgp dc 0 ac {kg*(1+kb)/2}
ifp9 0 xs9.xota.foldp dc 0 ac {kf*(1+kb)/2}
ign9 0 xs9.xota.cgn dc 0 ac {kg*(1-kb)/2}
ifn9 0 xs9.xota.foldn dc 0 ac {kf*(1-kb)/2}
iqgp1 0 xt1.xota.cgp dc 0 ac {kg*(1+kb)/2}
iqfp1 0 xt1.xota.foldp dc 0 ac {kf*(1+kb)/2}
iqgn1 0 xt1.xota.cgn dc 0 ac {kg*(1-kb)/2}
iqfn1 0 xt1.xota.foldn dc 0 ac {kf*(1-kb)/2}
iqgp2 0 xt2.xota.cgp dc 0 ac {kg*(1+kb)/2}
iqfp2 0 xt2.xota.foldp dc 0 ac {kf*(1+kb)/2}
iqgn2 0 xt2.xota.cgn dc 0 ac {kg*(1-kb)/2}
iqfn2 0 xt2.xota.foldn dc 0 ac {kf*(1-kb)/2}
iqgp3 0 xt3.xota.cgp dc 0 ac {kg*(1+kb)/2}
iqfp3 0 xt3.xota.foldp dc 0 ac {kf*(1+kb)/2}
iqgn3 0 xt3.xota.cgn dc 0 ac {kg*(1-kb)/2}
iqfn3 0 xt3.xota.foldn dc 0 ac {kf*(1-kb)/2}
iqgp9 0 xt9.xota.cgp dc 0 ac {kg*(1+kb)/2}
iqfp9 0 xt9.xota.foldp dc 0 ac {kf*(1+kb)/2}
iqgn9 0 xt9.xota.cgn dc 0 ac {kg*(1-kb)/2}
iqfn9 0 xt9.xota.foldn dc 0 ac {kf*(1-kb)/2}

.control
set num_threads=1

* ac1 to ac4: differential and common mode, voltage then current injection
ac dec 40 1k 10g
alterparam kv=0
alterparam ki=1
reset
ac dec 40 1k 10g
alterparam kv=1
alterparam ki=0
alterparam kn=1
alterparam ks=1
reset
ac dec 40 1k 10g
alterparam kv=0
alterparam ki=1
reset
ac dec 40 1k 10g

* ac5 to ac8: boost loops, gate then fold node, p side then n side
alterparam ki=0
alterparam ks=0
alterparam kg=1
reset
ac dec 40 1k 10g
alterparam kg=0
alterparam kf=1
reset
ac dec 40 1k 10g
alterparam kb=-1
alterparam kf=0
alterparam kg=1
reset
ac dec 40 1k 10g
alterparam kg=0
alterparam kf=1
reset
ac dec 40 1k 10g

* Middlebrook at the outputs: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), Tv =
* -v(driver)/v(load) under voltage injection, Ti = -i(driver)/(i(driver) + 1)
* under current injection. Every loop is judged at its last crossing of
* unity gain, found as the highest point above it, and a loop that never
* crosses leaves its figure unprinted so that the row fails. The figures are
* echoed rather than measured, since meas printouts would be read as figures.
let index = vector(length(ac1.frequency))
let dm_pm = 360
let cm_pm = 360
let boost_pm = 360
let crossings = 0
let expected = 0
foreach k 1 2 3 9
  foreach loop 1 2 3 4 5 6 7
    if $loop = 1
      set name = "differential"
      let tv = -ac1.v(dp$k)/ac1.v(lp$k)
      let idrv = -ac2.i(vtp$k)
    end
    if $loop = 2
      set name = "common mode, amplifying"
      let tv = -ac3.v(dp$k)/ac3.v(lp$k)
      let idrv = -ac4.i(vtp$k)
    end
    if $loop = 3
      set name = "common mode, sampling"
      let tv = -ac3.v(sdp$k)/ac3.v(slp$k)
      let idrv = -ac4.i(vsp$k)
    end
    if $loop < 4
      let ti = -idrv/(idrv + 1)
      let t = (tv*ti - 1)/(tv + ti + 2)
    end
    if $loop = 4
      set name = "boost p, amplifying"
      let t = -(ac6.v(xs{$k}.xota.cgp)/ac6.v(xs{$k}.xota.foldp))*(ac5.v(xs{$k}.xota.foldp)/ac5.v(xs{$k}.xota.cgp))
    end
    if $loop = 5
      set name = "boost n, amplifying"
      let t = -(ac8.v(xs{$k}.xota.cgn)/ac8.v(xs{$k}.xota.foldn))*(ac7.v(xs{$k}.xota.foldn)/ac7.v(xs{$k}.xota.cgn))
    end
    if $loop = 6
      set name = "boost p, sampling"
      let t = -(ac6.v(xt{$k}.xota.cgp)/ac6.v(xt{$k}.xota.foldp))*(ac5.v(xt{$k}.xota.foldp)/ac5.v(xt{$k}.xota.cgp))
    end
    if $loop = 7
      set name = "boost n, sampling"
      let t = -(ac8.v(xt{$k}.xota.cgn)/ac8.v(xt{$k}.xota.foldn))*(ac7.v(xt{$k}.xota.foldn)/ac7.v(xt{$k}.xota.cgn))
    end
    let tmag = db(t)
    let tph = 180/pi*cph(t)
    let ia = vecmax((tmag gt 0)*index)
    let ib = ia + 1
    let expected = expected + 1
    if tmag[0] > 0 & ib < length(tmag)
      let crossings = crossings + 1
      let wa = tmag[ia]/(tmag[ia] - tmag[ib])
      let pm = 180 + tph[ia] + wa*(tph[ib] - tph[ia])
      let pm = pm - 360*floor((pm + 180)/360)
      let fu = 10^(log10(ac1.frequency[ia]) + wa*(log10(ac1.frequency[ib]) - log10(ac1.frequency[ia])))
      echo "  stage $k, $name: unity gain at $&fu Hz, margin $&pm deg"
      if $loop = 1
        let dm_pm = min(dm_pm, pm)
      end
      if $loop = 2 | $loop = 3
        let cm_pm = min(cm_pm, pm)
      end
      if $loop > 3
        let boost_pm = min(boost_pm, pm)
      end
    else
      echo "  stage $k, $name: no crossing of unity gain"
    end
  end
end
if crossings = expected
  echo "dm_pm_deg = $&dm_pm"
  echo "cm_pm_deg = $&cm_pm"
  echo "boost_pm_deg = $&boost_pm"
else
  echo "only $&crossings of $&expected loops crossed unity gain"
end
rusage all
.endc
.end
