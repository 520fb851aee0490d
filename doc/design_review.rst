Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below is a failing case they could show, the fix that went
into the plan, and the test or run that now covers it. The second table holds
the cases of a later review of the plan, which was done by reading alone.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The raw levels of a sub-binary pipe are uneven, so an ideal pipe at
       G = 1.775 with exact gaps reaches only about 48.3 dB and the old SNDR
       budget came to 46.8 dB.
     - high
     - Budget from the ideal pipe, capacitors doubled to 0.8/0.4/0.2 pF a
       side, the transistor sine at 256 samples, function_corners at 1.5 LSB.
     - ``test_dr1_ideal_pipe_figures`` in ``tests/test_ideal_pipe.py`` pins the
       ideal-pipe SNDR and DNL; the
       sine bench (row function_typical).
   * - DR2
     - Bin-Reshaping with one bin origin misreads an edge by up to 3.4 raw
       units on the uneven backend.
     - high
     - Rotate the bin origin through K positions across s and publish the
       mean of the last K block estimates.
     - The estimator bench in ``benches/logic.sh`` (g1 to g4 within ±0.2
       raw unit at G = 1.775 and 1.785, row logic_bench).
   * - DR3
     - The DNL budget terms added up to 0.98 LSB against 0.9.
     - medium
     - Fixed gaps at the middle of the corner gain spread, 55 dB shared OTA,
       estimator within ±0.16 raw unit.
     - The convert bench's staircase at every corner (rows gain_stage1 to
       gain_stage9); the ramp DNL of the convert bench.
   * - DR4
     - The span recursion used 1 + Δ/0.8 V where it needs G, which left gaps
       2.65 raw units short in stage 1.
     - medium
     - S_k = G_k·S_(k+1) with the measured gain.
     - ``test_finite_ota_gain_uses_the_measured_gain`` in
       ``tests/test_characterise.py`` (known answer with F < 1); convert prints
       gap1_raw from the transistors.
   * - DR5
     - The estimator divides 0 by 0 on a dark frame and misreads a
       two-level scene.
     - medium
     - Update only with four full edge bins and within a window, else hold;
       reset to design gaps; restart min and max when a later gap changes.
     - Dark frame, two-level scene, crossing after a one-sided block and
       reset in mid-block in the logic bench.
   * - DR6
     - A p-input preamp cannot take a mid-rail input at slow_cold.
     - high
     - Sampled capacitive level shift to vcmi = 0.30 V in front of the
       preamp.
     - The offset and skew benches at slow_cold, level shift in the path.
   * - DR7
     - Transmission gates near mid-rail have no overdrive at slow_cold.
     - high
     - Bootstrapped sampling, flip and output-reset switches, PMOS to vrefp,
       NMOS to vrefn and vcmi, CMFB switches sized for slow_cold.
     - The on-resistance run of ``doc/switch_on_resistance.rst``; the settle
       and convert benches at slow_cold.
   * - DR8
     - Stage 9's light load leaves the shared OTA with about 30° of phase
       margin.
     - high
     - A dummy load of a shared stage's sampling capacitors on stage 9.
     - The stability bench at stages 1, 2, 3 and 9 (rows stability_dm and
       stability_cm).

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A flat patch of 400 pixels 4 raw units below stage 1's threshold fills
       the neighbour bin and pulls the Bin-Reshaping edge of g1 by up to 3.3
       raw units, which steps the codes back by 1.2 LSB at mid-scale.
     - high
     - Each outer bin is counted in two halves, and a block is held when the
       halves differ by more than count noise or an edge bin holds more than
       twice its neighbour.
     - The flat-patch case of the logic bench (g1 moved by 0.004 raw unit
       with the check, 0.41 raw unit without it).
   * - R2-2
     - The model has no comparator skew or decision noise, so the estimator
       is proven only on a sharp threshold; a 3 mV skew at 9.8 MHz moves
       each count-based edge by about 0.2 raw unit and g1 by 0.43 raw unit.
     - medium
     - The model's comparators get the skew and decision noise of the block
       simulations at each corner, and the sndr and ramp_dnl rows use the
       gaps the estimator reaches with both present.
     - Not built yet: the model has ideal comparators. Listed in
       signoff/pending under model.

.. list-table:: Review of the first cut
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The comparator fired its latch on a preamp that still tracked, so its
       decision instant sat 249 to 437 ps ahead of the early edge over the
       corners and comparator_skew read 0.64 to 8.34 mV.
     - high
     - The comparator holds its input on its level-shift capacitors, opened
       on the early phase by an NMOS switch at vcmi like the MDAC's top
       plate, and the latch is strobed later inside the amplify phase.
     - Row comparator_skew at every corner, rising and falling ramps judged
       apart (``benches/skew.sp``).
   * - R3-2
     - The settle bench read the fourth sample after a start from zero and
       at slow_cold measured start-up, not settling.
     - high
     - The step lands before the tenth sample, and the bench prints no
       figure when stage 1's output common mode is more than 10 mV from vcm
       at the reading. Every whole-converter piece checks the same before
       its first reading.
     - Row settling_stage1 and the planted fault stage1_scale;
       ``check_started`` in ``benches/converter.py``.
   * - R3-3
     - The whole converter took 85 to 98 CPU-s a clock cycle, because KLU
       failed a few timepoints a cycle and the pipe held 1,687 transistors.
     - high
     - Sparse 1.3 in the whole-converter decks, one sampling bootstrap a
       side, a comparator of at most 30 transistors with no bootstraps or
       delay line of its own, and a clock generator of half the devices.
     - ``make speed`` (``doc/notes/converter-run-time.rst``) and the
       convert and sine benches inside ``signoff run``.
   * - R3-4
     - A late decision reached the DAC, and the NAND SR latch could turn on
       all four DAC switches for 130 ps at slow_cold.
     - medium
     - The DAC switches are driven from the strobed latch's own outputs,
       which are both inactive before it resolves, and the strobe is high
       only inside the amplify phase.
     - The offset deck fails its run when opposite DAC drives are active
       together, a 2 mV input included.
   * - R3-5
     - The estimator test judged the distance from the exact gap, not the
       boundary error, and missed the two-level scene, G = 1.780 and the
       design gaps computed with F = 1.
     - medium
     - Boundary error within ±0.2 raw unit, a loose window on the gap,
       G = 1.775, 1.780 and 1.785, halves counted apart for each decision of
       the stage just ahead in stages 2 to 4, design gaps with F from the
       budgeted OTA gain.
     - Row logic_bench (``benches/logic.sh``).
   * - R3-6
     - CI took 49 minutes on block benches alone.
     - medium
     - Offset under 20 CPU-s a sample, skew under 5 minutes a corner,
       settle with a shared start-up.
     - CI wall time and CPU by bench, recorded in the run-time note.
   * - R3-7
     - The README's main command ended in SIGNOFF ERROR: adc.toml had no
       sine bench.
     - low
     - The convert and sine benches are in ``signoff/adc.toml``.
     - The README command, run on a clean clone.
   * - R3-8
     - The gain-boost loops and the sampling-phase common-mode loop had no
       stability bench.
     - medium
     - The stability bench adds both.
     - Rows stability_boost and stability_cm (worst over both phases).
   * - R3-9
     - A halves check against equal halves would stall the estimator on a
       flat input, because the halves of an outer bin cover unequal widths
       on the uneven backend.
     - high
     - The origin advances every block and each origin keeps its last
       accepted estimate. The halves are judged against the spans that the
       same block measures from level to level plus count noise, because a
       ratio learnt on an earlier block goes stale when a later gap moves.
     - The logic bench's uniform and sine cases at the three gains, every
       origin accepted at least once.
   * - R3-10
     - The cycle budget did not close at CI load.
     - high
     - Budget counted in transistor-iterations a cycle, records split only
       where a piece would pass 30 minutes, the ramp at 96 points.
     - ``make speed`` and the CI wall time.
   * - R3-11
     - The block-bench budget was too small.
     - medium
     - 5,000 CPU-s for the block benches.
     - CPU by bench, recorded in the run-time note.
   * - R3-12
     - The plan still described a tracking comparator with one phase port.
     - medium
     - Sampled level shift with the mid-rail switches bootstrapped from the
       stage's own drivers, and a port list that carries the new timing.
     - Rows comparator_skew and comparator_offset_sigma at slow_cold and
       fast_hot.
   * - R3-13
     - A valid signal taken from the SR latch races it and shorts the
       references for one gate delay.
     - low
     - The SR latch only captures the decision for the logic.
     - The offset deck's check of opposite DAC drives.
   * - R3-14
     - The logic synthesised to 47,283 cells and 4,392 flops and could not
       be routed in CI.
     - high
     - One estimator datapath serves the four stages in turn, and per-origin
       state is kept only where it pays.
     - ``make synth`` (at most 1,500 flops and 15,000 cells).

.. list-table:: Review of the converter as first run in CI
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The latch set the comparator's offset behind too little gain: the
       80 fF level shift passes 0.46 of the input and the one preamp had a
       gain of 4.2, so device weights gave 6.0 mV sigma at tt and 7.5 mV at
       fast_hot, 5.1 and 6.7 mV of it from the latch.
     - high
     - Tried, not kept: a second preamp stage with offset storage at the
       latch gates met the row at tt and slow_cold (1.20 and 1.05 mV) but
       not at slow_hot and fast_hot, and put up to 1.78 V on its loads
       (``doc/notes/comparator-offset-storage.rst``).
     - Row comparator_offset_sigma at every corner (30 samples), pending
       with its figures.
   * - R4-2
     - The comparator remembered its previous decision: the latch's PMOS
       sources were reached in reset only through devices at 0 V, and the
       offset deck's DAC capacitors were never reset, so its search ended
       about ±3.5 mV from the trip point.
     - medium
     - Built with the two-stage comparator (inner-node resets, and a deck
       that searches after each history), not kept with it; the landed
       comparator's capture latch is now static.
     - Row comparator_memory (offset.memory_mv, at most 0.3 mV), pending:
       the landed offset deck does not print it.
   * - R4-3
     - Stage 1's outputs fell to 0.13 and 0.27 V at the end of every
       amplify phase and came back only to 48 mV below vcm by the end of
       sampling.
     - medium
     - Not fixed. The cause is the bootstraps' turn-off, which shorts
       their inputs to ground while the complement leads its phase, and the
       opening switches' own charge on outputs that have lost their
       feedback (``doc/notes/cmfb-output-drop.rst``). Outputs reset to vcm
       and a lagging complement were tried and cost boost-loop margin or
       skew.
     - Row cm_excursion (settle.cm_excursion_mv, at most 30 mV), pending
       with its figures; stability_cm and startup.
   * - R4-4
     - The sampling bootstrap's bottom plate dipped to -0.27 V at enable
       and put 1.49 V across a thin-oxide device at tt; the comparator's
       triode loads saw 1.36 V.
     - medium
     - A 54 fF capacitor from the bootstrap's bottom plate to the switch
       gate and a 400 fF boost capacitor; the clock generator's hold nodes
       no longer kicked past the rails; a static capture latch.
     - Row stress (stress.worst_v from ``benches/stress.sp``, at most
       1.45 V at every corner).
   * - R4-5
     - The references are fed through 10 Ω with no decoupling; vrefp dips
       by up to 6.2 mV when the DAC connects and recovers in 0.5 ns.
     - low
     - None: at the end of the amplify phase the references are within
       0.044 mV, and the 10 Ω stands for the reference buffer.
     - The convert bench at every corner.
   * - R4-6
     - Sine piece 5 at tt stopped on a timestep too small in every CI run
       and ran again on the critical path.
     - medium
     - Not fixed. That stop needed the logic's bridges on a capture-latch
       output that floated above the supply, and the capture latch is now
       static, but in the next CI run two convert pieces stopped instead
       (``doc/notes/converter-timestep.rst``). The rerun stays as a guard.
     - pieces_rerun of the convert and sine benches in CI, and the
       CI wall time.
   * - R4-7
     - Stage 1's estimator held almost every block on a photograph, with a
       saturated bin counter.
     - high
     - Counters sized for the longest block.
     - Not built yet: listed in signoff/pending under estimator.
   * - R4-8
     - A stage that has accepted nothing does not follow the later gaps,
       and its boundary error grew to -2.87 raw units.
     - high
     - A held stage carries the later gaps' changes.
     - Not built yet: listed in signoff/pending under estimator.
   * - R4-9
     - The estimator accepted blocks on a comb of 8-bit pixel levels.
     - medium
     - Hold on a comb, converge on continuous scenes with sensor noise.
     - Not built yet: listed in signoff/pending under estimator.
   * - R4-10
     - The logic of 14,716 cells did not route in the stock flow within
       22 minutes.
     - high
     - Shrink the logic to what the flow routes in 15 minutes.
     - Not built yet: rows flow_setup, flow_hold and flow_violations are
       pending.
   * - R4-11
     - CI had no room for the model, the flow and the drawn stage 1.
     - medium
     - CI planned in CPU-minutes by part; records split only as far as the
       30-minute piece limit needs (the sine in four pieces); no reruns.
     - The CI wall, user and system time printed by ``.ci/run``.
   * - R4-12
     - A drawn stage 1 would break the simulation budget and could not
       match its schematic.
     - high
     - Stage 1 gets its own leaves and a merged extraction.
     - Not built yet: listed in signoff/pending under stage1_layout.
   * - R4-13
     - The comparator, the bootstrap clamps and the stage decks still to
       come would take CI past 60 minutes.
     - high
     - The four stage decks side by side in one transient a corner; the
       two configurations side by side.
     - ``make speed`` for the converter's cost; the stage decks are not
       built yet (signoff/pending under model).
   * - R4-14
     - The planted fault stage1_scale goes blind once stage 1 is drawn.
     - high
     - Move the fault to a part that stays schematic.
     - Not built yet: listed in signoff/pending under stage1_layout.
   * - R4-15
     - Letting cmctl drive a split-off part of the OTA's current sources
       would weaken the common-mode loop.
     - medium
     - Not done: the drop was fixed at its cause (R4-3).
     - Row cm_excursion and stability_cm.
   * - R4-16
     - The stage 1 configuration would fail as first drafted (a row of
       kind analog with undrawn cells, ideal wire capacitors in its level).
     - medium
     - stage1.toml lists only the drawn stage 1; its level carries no wire
       capacitors.
     - Not built yet: listed in signoff/pending under stage1_layout.

.. list-table:: Review of the converter at 8fc0202
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-2
     - The stress deck's samples sit near ±0.178 V, so stage 1's residue
       stays near mid-scale.
     - high
     - Not built yet.
     - Listed in signoff/pending under stress_full_range: a full-range
       input fails the stress row at fast_hot.
