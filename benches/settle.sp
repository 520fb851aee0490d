* settle: first MDAC residue after a full-scale step, normal against slow clock
.include benches/frontend.inc
.param period=50n hold=50n

* Master clock: nine periods of start-up, then periods of hold. The step
* lands in the ph2 ahead of the tenth sample, whose residue is read where
* stage 2 takes it; the slow run stretches that sample's period to 200 ns.
vclk clkin 0 PWL(0 {vdd} {2n} {vdd} {2n + 200p} 0 {2n + period/2} 0
+ {2n + period/2 + 200p} {vdd} {2n + 1*period} {vdd} {2n + 1*period + 200p} 0
+ {2n + 1*period + period/2} 0 {2n + 1*period + period/2 + 200p} {vdd}
+ {2n + 2*period} {vdd} {2n + 2*period + 200p} 0 {2n + 2*period + period/2} 0
+ {2n + 2*period + period/2 + 200p} {vdd} {2n + 3*period} {vdd}
+ {2n + 3*period + 200p} 0 {2n + 3*period + period/2} 0
+ {2n + 3*period + period/2 + 200p} {vdd} {2n + 4*period} {vdd}
+ {2n + 4*period + 200p} 0 {2n + 4*period + period/2} 0
+ {2n + 4*period + period/2 + 200p} {vdd} {2n + 5*period} {vdd}
+ {2n + 5*period + 200p} 0 {2n + 5*period + period/2} 0
+ {2n + 5*period + period/2 + 200p} {vdd} {2n + 6*period} {vdd}
+ {2n + 6*period + 200p} 0 {2n + 6*period + period/2} 0
+ {2n + 6*period + period/2 + 200p} {vdd} {2n + 7*period} {vdd}
+ {2n + 7*period + 200p} 0 {2n + 7*period + period/2} 0
+ {2n + 7*period + period/2 + 200p} {vdd} {2n + 8*period} {vdd}
+ {2n + 8*period + 200p} 0 {2n + 8*period + period/2} 0
+ {2n + 8*period + period/2 + 200p} {vdd} {2n + 9*period} {vdd}
+ {2n + 9*period + 200p} 0 {2n + 9*period + hold/2} 0
+ {2n + 9*period + hold/2 + 200p} {vdd} {2n + 9*period + 1*hold} {vdd}
+ {2n + 9*period + 1*hold + 200p} 0 {2n + 9*period + 1*hold + hold/2} 0
+ {2n + 9*period + 1*hold + hold/2 + 200p} {vdd})

vdiff diff 0 PWL(0 -0.39 {2n + 8.75*period} -0.39 {2n + 8.75*period + 0.5n} 0.39)

.control
set num_threads=1
save v(r1p) v(r1n) v(ph1) v(ph2e) v(vdd) v(vcm)

* normal clock
tran 1n 510n uic
let half = v(vdd)[0]/2
set threshold = $&half
let residue = v(r1p) - v(r1n)
let common = (v(r1p) + v(r1n))/2 - v(vcm)
meas tran tfast when v(ph2e)=$threshold fall=1 td=482n
meas tran fast find residue at=tfast
* common mode 0.5 ns ahead of the edge, whose opening switches kick it
let tcm = tfast - 0.5n
meas tran cmfast find common at=$&tcm
set fastv = $&fast
set cmfastv = $&cmfast

* Common-mode excursion after start-up: stage 1's outputs from the fall of
* ph2e that ends amplify phases 6 to 9 (stage 2 has taken the residue) to the
* fall of ph1 that ends the next sampling phase. The slow-clock run is the
* same circuit with the same clock until the tenth sample, so it is not read
* again.
let distance = abs(common)
let excursion = 0
let windows = 0
foreach td 297 347 397 447
  let fa$td = -1
  let fb$td = -1
  meas tran fa$td when v(ph2e)=$threshold fall=1 td={$td}n
  let ta = fa$td
  meas tran fb$td when v(ph1)=$threshold fall=1 td=$&ta
  let tb = fb$td
  if ta > 0 & tb > ta
    meas tran fp$td max distance from=$&ta to=$&tb
    let peak = fp$td
    let excursion = max(excursion, peak)
    let windows = windows + 1
  end
end
set excursionv = $&excursion
set windowsv = $&windows

* slow clock in the sample read
alterparam hold=200n
reset
tran 1n 662n uic
let residue = v(r1p) - v(r1n)
let common = (v(r1p) + v(r1n))/2 - v(vcm)
meas tran tslow when v(ph2e)=$threshold fall=1 td=572n
meas tran slow find residue at=tslow
let tcm = tslow - 0.5n
meas tran cmslow find common at=$&tcm

let excursion = $excursionv
let windows = $windowsv
if windows = 4
  let cm_excursion_mv = 1000*excursion
  echo "cm_excursion_mv = $&cm_excursion_mv"
else
  echo "settle: only $&windows of 4 common-mode windows found"
end

let cm_mv = 1000*abs($cmfastv)
let cm_slow_mv = 1000*abs(cmslow)
if cm_slow_mv > cm_mv
  let cm_mv = cm_slow_mv
end
echo "cm_mv = $&cm_mv"
* the stage must have started up: common mode within 10 mV of vcm
if cm_mv > 10
  echo "settle: output common mode $&cm_mv mV from vcm at the reading, the stage has not started up"
else
  let error_mv = abs($fastv - slow)*1000
  echo "error_mv = $&error_mv"
end
.endc
.end
