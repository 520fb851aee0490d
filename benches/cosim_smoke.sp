* d_cosim smoke test: pulse-source decisions into pipe_digital through Icarus
* Run in a folder that holds pipe_cosim.vvp and gaps.txt; codes.txt is written there.

.param vdd=1.2

* 20 MHz master clock, rising at 5 ns and falling at 30 ns
vclk clk 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)

* Decision k of sample n settles 1 ns after the edge (30.1 + 50 n + 25 (k - 1)) ns
* and is high when (n mod P) < (P + 1)/2, with P = 3, 5, 7, 11, 13, 17, 19, 23, 29, 31
vd1 d1 0 pulse(0 {vdd} 31.1n 0.1n 0.1n 99.9n 150n)
vd2 d2 0 pulse(0 {vdd} 56.1n 0.1n 0.1n 149.9n 250n)
vd3 d3 0 pulse(0 {vdd} 81.1n 0.1n 0.1n 199.9n 350n)
vd4 d4 0 pulse(0 {vdd} 106.1n 0.1n 0.1n 299.9n 550n)
vd5 d5 0 pulse(0 {vdd} 131.1n 0.1n 0.1n 349.9n 650n)
vd6 d6 0 pulse(0 {vdd} 156.1n 0.1n 0.1n 449.9n 850n)
vd7 d7 0 pulse(0 {vdd} 181.1n 0.1n 0.1n 499.9n 950n)
vd8 d8 0 pulse(0 {vdd} 206.1n 0.1n 0.1n 599.9n 1150n)
vd9 d9 0 pulse(0 {vdd} 231.1n 0.1n 0.1n 749.9n 1450n)
vd10 d10 0 pulse(0 {vdd} 256.1n 0.1n 0.1n 799.9n 1550n)

* digital link, the same lines as in the whole-converter deck
adecide [clk d1 d2 d3 d4 d5 d6 d7 d8 d9 d10] [dclk dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10] decision_bridge
.model decision_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adigital [dclk dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10] [dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] pipe_cosim_model
.model pipe_cosim_model d_cosim simulation="ivlng" sim_args=["pipe_cosim.vvp"] delay=100p

.control
set num_threads=1
tran 0.5n 16u
.endc
.end
