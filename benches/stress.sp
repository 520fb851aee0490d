* stress: largest voltage across any thin-oxide device of stage 1 and the clock generator
.include benches/frontend.inc
.param period=50n

vclk clkin 0 PULSE({vdd} 0 2n 200p 200p {period/2 - 200p} {period})

* full-scale 10 MHz sine, its peaks two cycles apart
vdiff diff 0 SIN(0 0.4 10e6 20n)

.option method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
tran 0.5n 400n uic
rusage all
write stress.raw
.endc
.end
