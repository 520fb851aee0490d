* settle: first MDAC residue after a full-scale step, normal against slow clock
.include benches/frontend.inc
.param period=50n

* input steps from -0.39 V to +0.39 V in the ph2 ahead of the fourth sample
vdiff diff 0 PWL(0 -0.39 {2n + 2.75*period} -0.39 {2n + 2.75*period + 0.5n} 0.39)

.control
set num_threads=1
save v(r1p) v(r1n) v(ph2e) v(vdd)

* residue of the fourth sample where stage 2 takes it, at the fall of ph2e
* that ends stage 1's fourth amplify phase
tran 1n 260n uic
let half = v(vdd)[0]/2
set threshold = $&half
let residue = v(r1p) - v(r1n)
meas tran tfast when v(ph2e)=$threshold fall=1 td=190n
meas tran fast find residue at=tfast
set fastv = $&fast

alterparam period=200n
reset
tran 1n 860n uic
let residue = v(r1p) - v(r1n)
meas tran tslow when v(ph2e)=$threshold fall=1 td=640n
meas tran slow find residue at=tslow
let error_mv = abs($fastv - slow)*1000
echo "error_mv = $&error_mv"
.endc
.end
