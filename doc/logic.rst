Converter logic
===============

The logic (``rtl/``) turns the ten latched decisions of the pipe into the
8-bit code. It captures each decision on the clock edge opposite to the one
that made it, aligns the ten decisions of one sample into the raw word
x = sum of D_k·2^(10-k), removes the stage gaps with y = x - g·D from stage 9
to stage 1, and divides by the span S_1 = 1024 - sum of g_k. One
Bin-Reshaping estimator serves stages 4, 3, 2 and 1 in turn and tracks their
gaps in the background.

Number format
-------------

Gaps are unsigned 16-bit numbers with 6 fractional bits, so one gap LSB is
1/64 raw unit and the largest gap is 1023.98 raw units. The corrected values
y_k, the stage inputs x_k and the span S_1 are signed 18-bit numbers with the
same 6 fractional bits. A gap written from a real value is rounded to the
nearest 1/64.

The design gaps, which a reset loads, are those of flip-around stages with
C1:C2 = 11:14 and β = 0.52 on the OTA gain that the plan budgets (50 dB in
stages 1 and 2, 55 dB after). The loop factor F then gives G = 1.775 in
stages 1 and 2 and 1.780 after. They have not yet moved to the middle of the
spread of the characterised gains, which the convert bench fits at every
corner. Compared with gaps worked out with F = 1 at G = 1.775 they sit
4.0, 2.3, 1.3 and 0.6 raw units lower in stages 1 to 4.

=====  ===========  ==============
Stage  Gap (raw)    Stored (x64)
=====  ===========  ==============
1      355.272      22737
2      167.699      10733
3      78.251       5008
4      36.045       2307
5      16.292       1043
6      7.173        459
7      3.040        195
8      1.213        78
9      0.434        28
=====  ===========  ==============

The fixed gaps of stages 5 to 9 are held in registers of 11, 10, 9, 8 and 7
bits, which reach 32, 16, 8, 4 and 2 raw units, and a larger written value
saturates.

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

The estimator serves one stage a block, in the order 4, 3, 2, 1. A stage is
therefore read on a backend whose later gaps were published just before its
block started, and no gap changes while a block is counted. A block holds
4096 samples for stages 2 to 4 and 16384 for stage 1, whose edge bins get a
quarter of the samples that stage 4's get on a full-scale input. The
correction hands the estimator x_k = D_k·2^(10-k) + y_(k+1) of the stage it
serves.

Counting
~~~~~~~~

The coarse bins are s = 4 raw units wide and are counted in halves, which
we call sub-bins (2 raw units). On each side of the gap (D_k = 0 below,
D_k = 1 above) the estimator follows the extreme sample, the largest x_k
below and the smallest above, and counts the sub-bin that holds it (sub-bin
0) and the three sub-bins outward of it (1 to 3). Each sub-bin is counted
separately for each decision of the stage ahead (D_(k-1), none for stage 1)
in saturating 8-bit counters, and for each sub-bin the lowest level seen is
kept as an offset within the sub-bin. When the extreme moves inward by one
to three sub-bins the counts move outward with it, and a larger move
restarts the side.

The split by the decision ahead is what catches a two-level scene at stage
2, where each input level folds onto one edge and stops within a raw unit or
two of it. For stages 3 and 4 only the decision of the stage just ahead
splits the counts. A split by every combination of the decisions ahead would
take 512 counter flops for stage 4 instead of 128, which the logic's budget
does not hold.

Sub-bins 1 and 2 form the outer bin. Below the gap they hold c1 + c2 samples
and span from the lowest level of sub-bin 2 to the lowest level of sub-bin 0,
so the density per raw unit is known. The partly covered sub-bin 0 then ends
c0 divided by that density above its own lowest level, and that is the edge.
Above the gap the edge is found the same way, measured down from the lowest
level of sub-bin 1 with the span from there to the lowest level of sub-bin 3.
This is equation 5 of the decision boundary gap estimation paper with the
nominal bin width replaced by the measured span and the nominal bin edge by
the lowest level in the bin. With the nominal edges the uneven backend levels
left stage 2 about 0.2 raw unit low even after averaging over the origins
(see the note on the estimator's bin edges).

The sub-bin grid moves by 1/8 raw unit each time a stage gets a block, through
K = 16 origins across one sub-bin, which is the period of the grid.

Checks
~~~~~~

A block estimate is accepted when all of the following hold, and otherwise
the stage keeps what it has:

* both extremes were seen, the sub-bins that the edges use are not empty,
  the pairs (1, 2) and (2, 3) on each side hold at least 12 samples each,
  and no counter saturated,
* for each side and each decision ahead, c0 ≤ 2·c1 + 4 and
  c0 + c1 ≤ 2·(c2 + c3) + 4, because sub-bin 0 is only partly covered,
* for each side and each decision ahead, sub-bins 1 and 2 share their n
  samples as their spans w1 and w2 from level to level do:
  |c1·(w1 + w2) - n·w1| ≤ (1.5·r + 2)·(w1 + w2), with r = (n + 64)/16 for
  the square root of n, which is about three standard deviations,
* the estimate lies within 8, 4, 3 and 2 raw units of the published gap for
  stages 1 to 4, and within 7.75 raw units of the design gap once the later
  gaps' share (below) is taken out.

The halves are judged against their spans, never against equality, because
the sub-bins cover unequal input widths on the uneven backend. At one origin
of stage 4 at G = 1.780, two neighbouring sub-bins held 243 and 111 samples
of a uniform block. The plan has each origin learn the ratio on its accepted
blocks. We built that first, but a learnt ratio goes stale as soon as a later
gap moves, because the levels then cross the sub-bin edges (see the note on
the learnt ratio). The spans are measured in the same block from the lowest
levels that the edges need anyway, and they cost no memory.

Memory and publication
~~~~~~~~~~~~~~~~~~~~~~

Each origin of each stage keeps the estimate of its last accepted block in
a shift ring of 64 entries (16 origins, 4 stages). An entry is the offset
from the design gap in quarter raw units with the later gaps' share taken
out, in 6 bits, and -32 marks an origin that holds none. The head of the ring
is the entry of the block being counted.

At every block end the ring turns once around, 64 steps, and sums the
stage's entries that hold an estimate. The published gap is the design gap
plus their mean plus the later gaps' share, and then the ring steps once more
to the next block's entry. A block takes its samples and 131 cycles for the
checks, two serial divisions, the turn and the mean, so every origin of
every stage is visited once in about 467,000 cycles (23.4 ms at 20 MHz).

A later gap's error moves both edges of a stage's gap. The edge below the gap
is read with D = 1 in the next three stages and the edge above with D = 0, so
each of the later estimated gaps enters stage k's estimate with weight 1. That
share is right, because it cancels the later errors at stage k's own
boundary, but an entry that keeps it goes stale when a later gap moves. The
ring therefore stores estimate - design gap - sum over the later estimated
stages of (g_j - design g_j), and publication adds the current sum back. A
stage then follows a later gap at its next block end, even when its own
blocks are held.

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
settled[4:1]              out  every origin of stage k holds an estimate
========================  ===  =======================================================

In run mode the estimator counts blocks and publishes the gaps of stages 1
to 4. Freeze holds every gap, and the block being counted restarts when run
returns. In load mode each strobe of ``gap_write`` writes ``gap_data`` into
the addressed stage. A write to any of stages 1 to 4 also empties the ring,
so a written gap is published unchanged until its stage accepts a block,
which then stands alone in the mean. A reset empties the ring as well and
loads the design gaps. Every register has a synchronous reset, and the
reset test finds no unknown output after a reset.

The parameters are ``BLOCK_LOG2`` (12), ``S_LOG2`` (8, so s = 4 raw units at
6 fractional bits) and ``K_LOG2`` (4). The estimator's ``FIRST_LOG2`` (2)
makes stage 1's blocks four times as long.

=====================  =============================================================
Module                 Ports beyond clk and rst
=====================  =============================================================
pipe_align             d[10:1] in; raw[9:0], valid out
gap_correct            raw[9:0], gaps[9:1][15:0] in; stage_x[4:1], y1, span out
                       (signed 18 bits), purely combinational
gap_estimator          run, sample_valid, x[15:0], in_range, decision, branch, load,
                       load_index[1:0], load_value[15:0] in; stage_index[1:0],
                       origin[3:0], gaps[4:1][15:0], settled[4:1], accepted, held out
pipe_cosim             pins[10:0] = {clk, d1..d10} in; codes[8:0] = {valid, code} out
=====================  =============================================================

Size
----

``make synth`` reads the logic with Yosys's built-in ``read_slang``, maps it
to the kit's typical standard cells with the script, constraints and cell
exclusions of the OpenROAD flow's synthesis (``abc_speed``, 50 ns), and fails
when the logic holds more than 1,500 flops or 15,000 cells. Its outputs are
in ``build/synth``. On the logic as committed it printed:

=======================  ======
Figure                   Count
=======================  ======
flops                    939
cells                    14,093
=======================  ======

Of the flops, 384 are the ring, 206 the counts, extremes and lowest levels of
the two sides, 109 the gaps and 240 the capture, the code path, the divider
and the block sequence. The four estimators of the first cut had 4,392 flops
and 47,283 cells, most of them in their 32-entry histories. Sharing one
datapath among the four stages and keeping a 6-bit estimate per origin is
what brought the logic within its budget. Cells are the tighter limit. The
estimator maps to about 10,900 cells, the correction to about 3,100 and the
code division to about 3,000, because the flow builds every adder as a
Kogge-Stone carry tree, and ABC's result moves by several hundred cells with
small changes of the source.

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
MHz clock, the F = 1 gaps at G = 1.775). All 303 samples written to
``codes.txt`` matched the expected raw words and the codes of
``measure.correction.correct``, and the deck took 1.6 s.

Build the simulation image once in the run folder, next to ``gaps.txt``::

    iverilog -g2012 -o pipe_cosim.vvp \
        rtl/pipe_align.sv rtl/gap_correct.sv rtl/gap_estimator.sv \
        rtl/pipe_digital.sv rtl/pipe_cosim.sv

``gaps.txt`` holds nine numbers in raw units, stages 1 to 9, one a line. The
smoke deck loads the gaps worked out with F = 1 at G = 1.775::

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
``pipe_digital``) with Verilator, runs it at G = 1.775, 1.780 and 1.785 in
every stage, runs the reset test ``tests/sv/reset_tb.sv`` in Icarus, which
keeps unknown values, and runs the d_cosim smoke deck. It prints one result
line a case, the cases that missed, ``failures = N`` and
``unknown_outputs = N``. A failed smoke comparison adds one failure. The
cases run in Verilator, because an earlier convergence case of about a
million cycles took 135 s in Icarus against 6 s in Verilator.

The model stages are flip-around stages with C1:C2 = 11:14 and a loop factor
F that gives the stated gain, so the exact gaps differ from the design gaps by
up to 5 raw units. Stages 5 to 9 are loaded with their exact gaps. Each gain
runs the cases below in this order on one logic, as a camera would see one
scene after another, so the first block of a case starts in the previous one.

The lengths below are in units of 4096 samples. A turn of every origin of
every stage takes 112 of them.

==============  ==========================================================  ======
Case            Input                                                       Length
==============  ==========================================================  ======
uniform         from reset; uniform over the full scale, as a golden-       448
                ratio sequence
sine            0.39 V at (3 - √5)/2 of the sample rate (7.64 MHz)          224
random          uniform over the full scale, random                         224
dark            -0.395 V                                                    8
two_level       random pixels at ±0.14 to 0.18 V                            32
patch           a full-scale ramp of 3696 pixels and a flat patch of 400    32
                pixels 4 raw units below stage 1's threshold
scene_*         the synthesised scenes, frame after frame                   32
one_sided       input above stage 1's threshold, then uniform               12 + 28
reset           reset half way through a block, exact gaps loaded, uniform  112
==============  ==========================================================  ======

Each estimated stage is judged by its boundary error, the step left at its
own boundary after correction with every gap as estimated, which is its gap
error less the errors of the later estimated gaps whose decisions differ
across that boundary. The limit is ±0.2 raw unit. Every gap must also stay
within 2 raw units of the exact gap, which catches a runaway. The uniform and
sine cases require the boundary error and that every origin of every stage
was accepted at least once, and the random case the boundary error. The
random input has the count noise that the other two lack, so it shows what a
block of a real scene leaves in each estimate. The dark, two-level, patch
and scene cases require for each stage either the boundary error or that the
stage accepted no block in the case. The one-sided case requires that stage 1 held its
one-sided block and then accepted again, and the reset case that no output is
unknown after the reset, that the design gaps came back, and that the
estimator resumed within the runaway window.

The scenes are made by ``tests/cases/make_scenes.py`` (fixed seed) as plain
16-bit PGM files of 128 by 96 pixels: a smooth gradient, a 1/f texture,
flat shapes with sharp edges, and a landscape with a sky gradient, textured
ground, a building and a sun. Shot and read noise are added before the
values are written. A pixel of level p goes in as -0.395 V + 0.79 V·p/65535.
The converter is the shared column converter, so it reads the rows in turn,
every pixel of a row and then the next row, in raster order. A single
column would give it 96 pixels a frame, and a 4096-sample block would then
repeat the same column many times over.

Results of ``benches/logic.sh`` on the real-number model with ideal stages
(boundary errors in raw units, stages 1 to 4, and the blocks each stage
accepted in the case):

===============  =====  ===============================  =============  ======
Case             G      Boundary error g1 .. g4          Accepted       Check
===============  =====  ===============================  =============  ======
uniform          1.775  +0.016 -0.022 +0.032 +0.037      62 63 63 63    pass
sine             1.775  +0.062 -0.037 +0.032 +0.006      32 31 31 32    pass
random           1.775  +0.047 -0.037 +0.095 -0.072      30 31 31 30    pass
patch            1.775  -0.047 +0.010 +0.064 -0.072      0 4 4 0        pass
scene_gradient   1.775  -0.000 -0.147 +0.079 -0.057      2 3 5 5        pass
scene_texture    1.775  +0.047 -0.100 +0.001 -0.057      0 3 3 2        pass
scene_edges      1.775  -0.016 -0.100 +0.001 -0.057      0 0 0 0        pass
scene_landscape  1.775  -0.016 -0.100 +0.001 -0.057      0 1 0 1        pass
uniform          1.780  +0.064 -0.066 +0.035 +0.021      62 63 63 63    pass
sine             1.780  +0.095 -0.097 +0.035 +0.052      32 31 31 32    pass
random           1.780  +0.048 -0.113 +0.098 -0.026      31 32 32 28    pass
patch            1.780  +0.064 -0.113 +0.067 -0.026      0 4 4 0        pass
scene_gradient   1.780  +0.017 -0.191 +0.067 -0.010      2 2 4 5        pass
scene_texture    1.780  +0.111 -0.066 +0.004 +0.006      0 3 3 2        pass
scene_edges      1.780  +0.017 -0.066 +0.004 +0.006      0 0 0 0        pass
scene_landscape  1.780  +0.017 -0.035 +0.020 -0.057      0 2 1 2        pass
uniform          1.785  -0.016 -0.048 +0.017 -0.019      62 63 63 63    pass
sine             1.785  -0.063 -0.048 +0.033 -0.051      32 31 31 32    pass
random           1.785  -0.079 +0.108 +0.079 -0.035      30 28 31 30    pass
patch            1.785  -0.016 +0.062 +0.064 -0.035      0 4 4 0        pass
scene_gradient   1.785  -0.001 -0.157 +0.189 -0.082      1 3 4 5        pass
scene_texture    1.785  +0.062 -0.095 +0.064 -0.066      0 3 2 2        pass
scene_edges      1.785  -0.001 -0.095 +0.064 -0.066      0 0 0 0        pass
scene_landscape  1.785  -0.001 -0.032 +0.048 -0.066      0 2 1 1        pass
===============  =====  ===============================  =============  ======

Every origin of every stage was accepted in the uniform and sine cases at
all three gains. The dark and two-level cases held every block, except one
stage 1 block at the start of the dark case that began in the random input.
After the one-sided case stage 1 was within 0.13 raw unit at its boundary,
and after the reset every gap was within 0.41 raw unit of exact. The smoke
deck wrote 303 samples without a mismatch and the reset test found no
unknown output. No case missed. The bench took 89 CPU seconds on one core,
28 of them to build the Verilator model.

The margin is smallest on the gradient scene, where stage 2 reached -0.191
at G = 1.780 and stage 3 +0.189 at G = 1.785. A natural scene's density
slopes across the 8 raw units that the edges use, and within one block the
shape checks do not tell a gentle slope from count noise, so each accepted
scene block moves its origin's estimate by up to about a raw unit.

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
    SIGNOFF_DIR=/tmp/run_x benches/logic.sh   # keeps the logs in /tmp/run_x
    make synth                        # flops and cells, fails over budget
    python3 tests/cases/make_scenes.py        # rewrites the scenes
    python3 -m pytest -q tests

One gain and some cases alone (names: sine, random, dark, two_level, patch,
the scene names, one_sided, reset; the convergence from reset always runs,
and ``+rotations=N`` sets its length in turns of every origin)::

    verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module logic_tb \
        -Mdir build/logic_tb tests/sv/logic_tb.sv model/pipe_model.sv \
        rtl/pipe_align.sv rtl/gap_correct.sv rtl/gap_estimator.sv rtl/pipe_digital.sv
    build/logic_tb/Vlogic_tb +gain=1.780 +case=sine,dark
