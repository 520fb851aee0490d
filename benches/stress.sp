* stress: largest voltage across any thin-oxide device of stage 1 and the clock generator
.include benches/frontend.inc
.param period=50n

vclk clkin 0 PULSE({vdd} 0 2n 200p 200p {period/2 - 200p} {period})

* full-scale 10 MHz sine, so both bootstraps see either end of the range
* within four cycles
vdiff diff 0 SIN(0 0.4 10e6 20n)

* Every node is saved, since the devices are read from the netlist only
* afterwards; the binary record is about 40 MB and the post script deletes it.
.option method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
tran 0.5n 400n uic
rusage all
write stress.raw
.endc
.end
