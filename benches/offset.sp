Comparator trip point by successive approximation, with a drive overlap check
* Cycles 1 and 2 apply +2 mV and -2 mV, and cycles 3 to 14 search the trip
* point with steps that shrink by 0.55 a cycle from 16 mV. offset_mv is the
* input at which q turns high.

.include build/xschem/comparator.spice
.include build/xschem/bootstrap.spice
.include build/xschem/switch_n.spice
.include build/xschem/switch_p.spice

.param period = 50n
.param step0 = 16m
.param ratio = 0.55

* supply, bias and levels, each through a source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
rcm cm vcm 10
vcmi cmi 0 0.3
rcmi cmi vcmi 10
vrp refp 0 {vdd/2 + 0.2}
rrp refp vrefp 10
vrn refn 0 {vdd/2 - 0.2}
rrn refn vrefn 10
ibias vbp 0 10u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phases of an odd stage, 200 ps edges through two kit inverters each
vsample sample_in 0 PULSE(0 {vdd} 0.3n 200p 200p 23.8n {period})
xsample1 phsb sample_in vdd vss sg13g2_inv_1
xsample2 phs phsb vdd vss sg13g2_inv_4
vearly early_in 0 PULSE(0 {vdd} 0.3n 200p 200p 23.5n {period})
xearly1 pheb early_in vdd vss sg13g2_inv_1
xearly2 phe pheb vdd vss sg13g2_inv_4
vamplify amplify_in 0 PULSE(0 {vdd} 24.8n 200p 200p 24.8n {period})
xamplify1 phab amplify_in vdd vss sg13g2_inv_1
xamplify2 pha phab vdd vss sg13g2_inv_4
vstrobe strobe_in 0 PULSE(0 {vdd} 26.0n 200p 200p 23.4n {period})
xstrobe1 strobeb strobe_in vdd vss sg13g2_inv_1
xstrobe2 strobe strobeb vdd vss sg13g2_inv_2
cphs phs 0 50f
cphe phe 0 50f
cpha pha 0 50f

* input around vcm, 50 ohm a side
bsp sp 0 v = v(cm) + v(trim)/2
bsn sn 0 v = v(cm) - v(trim)/2
rsp sp inp 50
rsn sn inn 50

* The trim moves only from 32 to 42 ns of each cycle, long after the decision
* and long before the next sampling edge.
.func within(t) {t - floor(t/period)*period}
.func count(t) {floor(t/period)}
btrim 0 trim i = 1p/10n * (within(time) > 32n && within(time) < 42n) *
+ (count(time) == 0 ? 2m : count(time) == 1 ? -4m : count(time) == 2 ? 2m :
+ step0 * pow(ratio, count(time) - 3) * (v(qb) - v(q)) / vdd)
ctrim trim 0 1p
rtrim trim 0 1e15

* sampling and short drivers of the stage, each loaded with its MDAC plates
xbootp inp platep gsp phs phsb vdd vss bootstrap
xbootn inn platen gsn phs phsb vdd vss bootstrap
xbootshort vcm flip gshort pha phab vdd vss bootstrap
cplatep platep 0 200f
cplaten platen 0 200f
cflip flip 0 200f

xdut inp inn vcmi gsp gsn gshort phe strobe q qb gpp gnp gpn gnn vbp vdd vss comparator
cq q 0 5f
cqb qb 0 5f

* stage 1 DAC switches on C1 of each side
xrpp c1p vrefp gpp gpp vdd vss switch_p m=4
xrnp c1p vrefn gnp gnp vdd vss switch_n m=4
xrpn c1n vrefp gpn gpn vdd vss switch_p m=4
xrnn c1n vrefn gnn gnn vdd vss switch_n m=4
cc1p c1p vcm 350f
cc1n c1n vcm 350f

* The level-shift plates float at the operating point, so every node gets
* 1 TOhm to ground, far above any junction leakage.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vdd) v(trim) v(q) v(qb) v(gpp) v(gpn) v(gnp) v(gnn) v(strobe)
tran 2n 750n
rusage all

* A drive counts as active past mid-rail. The worst overlap of each opposite
* pair is the smaller of its two activities, taken over the whole run.
let supply = v(vdd)
let half = supply[0]/2
let activep = supply - v(gpp)
let activen = supply - v(gpn)
let pairp = (activep + v(gnp) - abs(activep - v(gnp)))/2
let pairn = (activen + v(gnn) - abs(activen - v(gnn)))/2
let overlapp = vecmax(pairp)
let overlapn = vecmax(pairn)
echo opposite drive overlap $&overlapp V (p side), $&overlapn V (n side), limit $&half V

meas tran tstrobe when v(strobe)=half rise=1 td=50n
let spread = abs(v(gnn) - v(gnp))
meas tran tdecide when spread=half rise=1 td=50n
let decision_ps = (tdecide - tstrobe)*1e12
echo decision of +2 mV $&decision_ps ps after the strobe rises

meas tran trip find v(trim) at=745n
meas tran before find v(trim) at=695n
let offset = trip*1000
let change = abs(trip - before)*1000
if overlapp > half or overlapn > half
  echo opposite DAC drives were active together
  meas tran overlap_fault when v(vdd)=-1
  print overlap_fault
else
  if abs(offset) < 34 and change < 0.1
    echo offset_mv = $&offset
  else
    echo offset search did not converge: trim $&offset mV, last change $&change mV
    meas tran search_fault when v(vdd)=-1
    print search_fault
  end
end
.endc
.end
