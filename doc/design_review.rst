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
     - The gain bench at every corner (rows gain_stage1 to gain_stage9); the
       ramp DNL of the convert bench.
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
       and gain benches at slow_cold.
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
