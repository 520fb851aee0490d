Converter logic
===============

The logic (``rtl/``) turns the ten latched decisions of the pipe into the
8-bit code. It captures each decision on the clock edge opposite to the one
that made it, aligns the ten decisions of one sample into the raw word
x = sum of D_k·2^(10-k), removes the stage gaps with y = x - g·D from stage 9
to stage 1, and divides by the span S_1 = 1024 - sum of g_k. Four
Bin-Reshaping estimators track the gaps of stages 1 to 4 in the background.

Number format
-------------

Gaps are unsigned 16-bit numbers with 6 fractional bits, so one gap LSB is
1/64 raw unit and the largest gap is 1023.98 raw units. The corrected values
y_k, the stage inputs x_k and the span S_1 are signed 22-bit numbers with the
same 6 fractional bits. A gap written from a real value is rounded to the
nearest 1/64. The design gaps at G = 1.775 (9 stages with step 0.8 V·(G - 1))
are:

=====  ===========  ==============
Stage  Gap (raw)    Stored (x64)
=====  ===========  ==============
1      359.272      22993
2      169.956      10877
3      79.525       5090
4      36.690       2348
5      16.614       1063
6      7.332        469
7      3.117        199
8      1.249        80
9      0.450        29
=====  ===========  ==============

The code is floor(256·y_1/S_1) clamped to 0..255, worked out by an 8-step
restoring division, so it is exact. ``measure/correction.py`` does the same
arithmetic in Python and matches the logic code for code.

Capture and alignment
---------------------

Odd stages and stage 1 decide at the fall of clk (the fall of their ph1e) and
hold the decision for a full period, so ``pipe_align`` captures them on the
rise. Even stages and the final comparator decide at the rise and are captured
on the fall. Stage k reports a sample (k - 1) half periods after stage 1, and
after capture it waits floor((10 - k)/2) clock cycles, so the ten decisions of
one sample meet in the raw word at the rise 5.5 periods after stage 1
decided. The code leaves the block two cycles later.

=======  ==================  ===========  =================
Stage    Decides at          Captured on  Delay after capture
=======  ==================  ===========  =================
1, 2     fall, rise          rise, fall   4 cycles
3, 4     fall, rise          rise, fall   3 cycles
5, 6     fall, rise          rise, fall   2 cycles
7, 8     fall, rise          rise, fall   1 cycle
9, 10    fall, rise          rise, fall   0
=======  ==================  ===========  =================

Gap estimator
-------------

Each of the four estimators watches x_k = D_k·2^(10-k) + y_(k+1) over a block
of 4096 samples. The samples fall into bins of s = 4 raw units whose origin
moves by s/K = 0.125 raw unit every block, through K = 32 positions. On each
side of the gap we keep the bin holding the extreme sample (the edge bin) and
its outer neighbour, each counted in two halves. When the extreme moves into
the next bin the edge bin becomes the neighbour, so the counts are exact for
the final extreme without storing a histogram. At the block end the edges
follow equation 5 of the decision boundary gap estimation paper::

    gap = s·(bin_above - bin_below + 1) - s·edge_below/outer_below
                                        - s·edge_above/outer_above

with one serial divider per estimator. The published gap is the mean of the
last 32 accepted block estimates.

A block estimate is accepted only when all of these hold, and otherwise the
gap is held:

* each of the four bins holds at least 4 samples,
* the two halves of each outer bin differ by no more than half their sum
  plus 4, and no edge bin holds more than twice its neighbour plus 4 (the
  check against a flat patch),
* the estimate lies within the acquisition window around the reference gap
  (16, 8, 4 and 4 raw units for stages 1 to 4), which covers the gain spread
  of 1.775 to 1.785 and the scatter of single blocks,
* once the estimator has settled, the estimate also lies within 2 raw units
  of the published gap.

The reference is the design gap after reset and the written gap after a load.
An estimator settles after 32 accepted blocks counted while every later
estimator is settled, so stage 4 settles first and stage 1 last. A loaded gap
is settled at once. A stage's block restarts whenever a later gap changes.

With s = 8, as first planned, the stage 4 estimate came out 0.5 to 0.8 raw
unit low on a full-scale ramp. Its outer bins then reach 0.2 V into stage 4's
input range, where the folded input density of stages 1 to 3 steps, so the
bins no longer see a uniform density. With s = 4 this error is gone.

``pipe_digital``
----------------

========================  ===  =======================================================
Port                      Dir  Function
========================  ===  =======================================================
clk                       in   20 MHz master clock (ph1 high while clk is high)
rst                       in   synchronous reset, active high; gaps go to design values
d[10:1]                   in   latched decisions, d[k] from stage k, d[10] final comparator
mode[1:0]                 in   0 run, 1 freeze, 2 load
gap_write                 in   write strobe, taken in load mode only
gap_address[3:0]          in   stage 1..9 of the write and of the read-back
gap_data[15:0]            in   gap to write (6 fractional bits)
gap_readback[15:0]        out  gap of the stage at gap_address
gaps[9:1][15:0]           out  all nine gaps
raw[9:0]                  out  raw word x of the sample whose code is on ``code``
code[7:0]                 out  corrected code
code_valid                out  high once the pipeline holds a real sample after reset
settled[4:1]              out  estimator k has settled
========================  ===  =======================================================

In run mode the estimators collect blocks and update stages 1 to 4. Freeze
holds every gap. In load mode each strobe of ``gap_write`` writes
``gap_data`` into the addressed stage. For stages 1 to 4 the write also sets
the reference and the whole averaging history, so the written gap is published
unchanged until the estimator replaces it. Every register has a synchronous
reset, and the reset test finds no unknown output after it.

The parameters are ``BLOCK_LOG2`` (12), ``S_LOG2`` (8, so s = 4 raw units at
6 fractional bits), ``K_LOG2`` (5) and ``HALF_CHECK`` (1).

=====================  =============================================================
Module                 Ports beyond clk and rst
=====================  =============================================================
pipe_align             d[10:1] in; raw[9:0], valid out
gap_correct            raw[9:0], gaps[9:1][15:0] in; stage_x[4:1], y1, span out
                       (signed 22 bits), purely combinational
gap_estimator          run, sample_valid, x, decision, block_end, origin_index[4:0],
                       restart, later_settled, load, load_value[15:0] in;
                       gap[15:0], settled, updated, held out
pipe_cosim             pins[10:0] = {clk, d1..d10} in; codes[8:0] = {valid, code} out
=====================  =============================================================

Link into ngspice (d_cosim)
---------------------------

The whole converter runs in one ngspice transient, and its latched decisions
drive ``pipe_digital`` through the XSPICE ``d_cosim`` code model with Icarus
(``simulation="ivlng"``). The wrapper ``rtl/pipe_cosim.sv`` holds
``pipe_digital`` in freeze mode. At start-up it resets the logic for four
clock cycles, loads the nine gaps from ``gaps.txt`` in the current folder and
freezes them. From then on it writes one line a sample to ``codes.txt`` in the
current folder.

This link was run with ``benches/cosim_smoke.sp`` (pulse-source decisions, 20
MHz clock, design gaps at G = 1.775). All 303 samples written to
``codes.txt`` matched the expected raw words and the codes of
``measure.correction.correct``, and the deck took 1.6 s.

Build the simulation image once in the run folder, next to ``gaps.txt``::

    iverilog -g2012 -o pipe_cosim.vvp \
        rtl/pipe_align.sv rtl/gap_correct.sv rtl/gap_estimator.sv \
        rtl/pipe_digital.sv rtl/pipe_cosim.sv

``gaps.txt`` holds nine numbers in raw units, stages 1 to 9, one a line. The
design gaps at G = 1.775 are::

    359.272
    169.956
    79.525
    36.690
    16.614
    7.332
    3.117
    1.249
    0.450

These lines go into the whole-converter deck. ``clk`` is the bench's master
clock and ``d1`` to ``d10`` are the q outputs of the comparators' SR latches
(0 or vdd)::

    adecide [clk d1 d2 d3 d4 d5 d6 d7 d8 d9 d10] [dclk dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10] decision_bridge
    .model decision_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
    adigital [dclk dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10] [dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] pipe_cosim_model
    .model pipe_cosim_model d_cosim simulation="ivlng" sim_args=["pipe_cosim.vvp"] delay=100p

The bridge delays are set on purpose, because XSPICE bridges default to 1 ns.
The node lists map onto the wrapper's vectors from the most significant bit
down. The first node of the input list is ``pins[10]`` (the clock), then
``pins[9]`` (d1) down to ``pins[0]`` (d10). The output list is
``codes[8:0]`` = {valid, code[7:0]}. The digital output nodes may be left
unconnected, since the benches read ``codes.txt``.

``codes.txt`` starts with a comment line, then one line a sample:

======================  ==========================================================
Field                   Meaning
======================  ==========================================================
sample                  running index from 0
t_sample_ns             instant at which stage 1 sampled the word (the clock fall
                        8.5 periods before the word was written), in ns
raw                     raw word x, 0..1023
code                    corrected code, 0..255
======================  ==========================================================

The first line appears 17 clock cycles after the first rising clock edge
(reset, gap load and the pipeline latency). The wrapper stops the run with a
message if ``gaps.txt`` is missing, short or out of range.

Real-number model
-----------------

``model/pipe_model.sv`` is the pipe as real numbers with the chip's timing.
Each stage has a gain, a DAC step, a residue offset and a comparator
threshold (``set_stage`` and ``set_threshold``). Odd stages sample at the
fall of clk and even stages and the final comparator at the rise, and each
decision settles 1 ns after its edge and holds for a period. The stage
parameters are ideal for now (no offset, no noise, no third-order term).

Logic bench
-----------

``benches/logic.sh`` builds ``tests/sv/logic_tb.sv`` (the model driving
``pipe_digital``), ``tests/sv/reset_tb.sv`` and the d_cosim smoke deck, runs
them (two Icarus runs side by side, about two minutes) and prints
``failures = N`` and ``unknown_outputs = N``. A failed smoke comparison adds
one failure. The model stages are flip-around stages with C1:C2 = 11:14 and
a loop factor F < 1 that gives the stated gain, so the exact gaps differ from
the design gaps. The input is a full-scale ramp of 4096 samples a block,
alternately rising and falling, moved by a fraction of a step each block.

We check each estimated gap two ways. The error against the exact gap
includes the errors of the later estimated gaps, because a wrong g_(k+1)
moves one edge of stage k's gap. Stage 1's error is roughly its own error
plus those of stages 2, 3 and 4. The boundary error removes that share and is
the step left at stage k's own boundary, which is what the code sees (the
ideal pipe gives the same DNL with either gap set).

Results of the run of ``benches/logic.sh`` (Icarus, noiseless model):

=============  =====  ========  ========  ===========  ==============
Case           Stage  Gap       Exact     Error (raw)  Boundary error
=============  =====  ========  ========  ===========  ==============
G = 1.775      1      357.281   358.090   -0.808       -0.094
G = 1.775      2      168.906   169.290   -0.384       -0.053
G = 1.775      3      78.938    79.149    -0.212       -0.093
G = 1.775      4      36.359    36.478    -0.119       -0.119
G = 1.785      1      350.094   350.108   -0.014       +0.031
G = 1.785      2      165.203   165.304   -0.101       -0.157
G = 1.785      3      77.234    77.190    +0.044       +0.033
G = 1.785      4      35.547    35.535    +0.012       +0.012
=============  =====  ========  ========  ===========  ==============

Every boundary error is within 0.2 raw unit. At G = 1.775 the errors against
the exact gaps of stages 1 to 3 exceed 0.2 raw unit, and these three checks
are listed misses. The other cases:

==============================================  ===================================  ======
Case                                            Result                               Check
==============================================  ===================================  ======
dark frame, -0.395 V for 4 blocks               every block held in every stage      pass
two-level scene, ±0.14 to 0.18 V, 40 blocks     g1, g3, g4 held; g2 moved -0.86 raw  miss
one block above stage 1's threshold, 4 ramps    held, then 4 estimates within 2 raw  pass
reset half way through a block                  design gaps, no unknown output,      pass
                                                12 good estimates after reloading
flat patch of 400 pixels, 40 blocks             g1 moved +0.004 raw (1 LSB = 1.37)   pass
same without the halves check                   g1 moved +0.41 raw (informative)     \-
d_cosim smoke deck                              303 samples, no mismatch             pass
reset test                                      0 unknown outputs                    pass
==============================================  ===================================  ======

The two-level scene spans stage 2's boundary, and both input levels fold onto
its two edges. The density within about 2 raw units of each edge is doubled,
so every block estimate of g2 is about 3 raw units low and passes every check.
The settled window lets some through, so g2 drifts. A fix needs a test of the
density across the edge bin, and with s = 4 the half bins are too narrow for
one against the uneven levels.

Measurement code
----------------

``measure/`` holds the Python (numpy) used by the benches, with tests in
``tests/`` (``python3 -m pytest -q tests``).

======================  =================================================================
Module                  Contents
======================  =================================================================
spectrum                ``sndr_sfdr`` of a coherent record without a window,
                        ``coherent_bin``
linearity               ``ramp_dnl`` (code histogram inside the ramp's range, largest
                        |DNL|, missing codes), ``staircase_error`` (largest error from
                        the least-squares line, LSB), ``staircase_levels``, and the
                        shorthands ``dnl_histogram`` and ``staircase_error_lsb``
characterise            ``stage_gain``, ``dac_step`` (step and offset), ``fit_stage``
                        (gain, step and offset by least squares over held inputs on
                        both sides), ``gaps_from_stages`` (S_10 = 2, S_k = G_k·S_(k+1)),
                        ``flip_around_stage``
correction              ``correct`` (bit-exact with the logic), ``raw_word``, ``split_raw``,
                        ``quantise_gaps``
ideal_pipe              ideal pipe, ``convert`` and ``dr1_figures``
======================  =================================================================

The ideal pipe at G = 1.775 with exact gaps (step 0.8 V·(G - 1)) gives
48.19 dB SNDR for a 0.4 V sine in a 4096-point record with 2011 cycles
(48.2 dB with 16384 points, 48.5 dB with 256 points at 125/256). Its
quantisation error is 1.10 mV rms, the DNL of a 2^20-point full-scale ramp is
-0.574/+0.446 LSB, and no code is missing. The test pins 48.3 ± 0.15 dB and
-0.57/+0.45 ± 0.01 LSB. The gap test uses 50 dB of OTA gain in stages 1 and 2,
55 dB after, β = 0.52 and C1:C2 = 11:14. It finds the gaps from
1 + Δ/0.8 V short by 2.65, 1.19, 0.57, 0.27 and 0.12 raw units in stages 1 to
5.

Commands
--------

From the repository::

    benches/logic.sh                  # failures, unknown_outputs
    python3 -m pytest -q tests
    SIGNOFF_DIR=/tmp/run_x benches/logic.sh   # keeps the logs in /tmp/run_x

One bench case alone (names: converge_1775, converge_1785, dark, two_level,
one_sided, reset, patch)::

    iverilog -g2012 -o logic_tb.vvp -s logic_tb tests/sv/logic_tb.sv model/pipe_model.sv \
        rtl/pipe_align.sv rtl/gap_correct.sv rtl/gap_estimator.sv rtl/pipe_digital.sv
    vvp -n logic_tb.vvp +case=dark

Icarus prints a "constant selects in always_* processes" note for the
estimator while compiling. It only widens a sensitivity list.
