# hachure-pipe

hachure-pipe is an 8-bit 20 MS/s pipelined ADC on IHP SG13G2 at 1.2 V, the
column converter of an image sensor. Nine 1-bit flip-around MDACs with an
interstage gain near 1.77 and a final comparator give a raw 10-bit code.
The sub-binary gain leaves a gap in the code at every decision boundary, and
decision boundary gap estimation (Bin-Reshaping, y = x - g wherever D = 1)
removes the gaps in the background, so the stages need neither a high-gain
OTA nor matched capacitors.

```
 vinp/vinn ─┬─► MDAC1 ─► MDAC2 ─► MDAC3 ─► ... ─► MDAC9 ─► final comparator
            │    │ D1      │ D2      │ D3            │ D9       │ D10
 clk ─► clockgen (phases and comparator strobes to every stage)  │
 ibias ─► bias mirrors                                           │
 vrefp/vrefn/vcm/vcmi ─► every MDAC                              │
                 └──────────┴─────────┴──────── pipe_digital ◄───┘
                       capture and align ─► correct (y = x - g·D) ─► code[7:0]
                                 └─► one gap estimator serving stages 1 to 4
```

Each comparator holds its input on its own level-shift capacitors at the
same early-phase edge as its MDAC, and fires its latch later inside the
amplify phase, so its decision drives the DAC switches directly and never
acts on the previous sample. Its capture latch, which holds the decision
for the logic, is static. The stress bench's input stays near mid-scale;
with a full-range input, stage 1's comparator preamp loads see more than
1.45 V at fast_hot, which fails the stress row.

## Results

Figures of the CI run of `signoff run signoff/adc.toml` on a clean clone
with an empty HOME (commit c2bf00c; 34 minutes wall for the whole of CI on
8 cores, 239.4 minutes user and 0.7 minutes system time, on one of the
faster machines). "Schematic" means the xschem
leaf cells and the SPICE levels above them, simulated with ngspice on the
kit's models; "transistors" means the whole converter so simulated, with the
logic through d_cosim. A row marked pending is listed in `signoff/pending`
with its reason. Two of the 17 whole-converter runs stopped on a timestep
too small and ran again (convert staircase at fast_hot; convert ramp piece 1
at tt, which stopped again at 0.3 ns and finished with gear;
doc/notes/converter-timestep.rst). The rows below the gap are the
project's own, from the plan.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | From |
|---|---|---|---|---|---|---|
| gain_stage1 | ≥ 1.72 and ≤ 1.82 | 1.781 | 1.780 | 1.774 | 1.781 | transistors |
| gain_stage2 | ≥ 1.72 and ≤ 1.82 | 1.782 | 1.780 | 1.772 | 1.768 | transistors |
| gain_stage3 | ≥ 1.72 and ≤ 1.82 | 1.777 | 1.769 | 1.750 | 1.766 | transistors |
| gain_stage4 | ≥ 1.72 and ≤ 1.82 | 1.777 | 1.769 | 1.750 | 1.755 | transistors |
| gain_stage5 | ≥ 1.72 and ≤ 1.82 | 1.777 | 1.770 | 1.750 | 1.752 | transistors |
| gain_stage6 | ≥ 1.72 and ≤ 1.82 | 1.776 | 1.769 | 1.746 | 1.751 | transistors |
| gain_stage7 | ≥ 1.72 and ≤ 1.82 | 1.774 | 1.765 | 1.738 | 1.749 | transistors |
| gain_stage8 | ≥ 1.72 and ≤ 1.82 | 1.776 | 1.768 | 1.746 | 1.754 | transistors |
| gain_stage9 | ≥ 1.72 and ≤ 1.82 | 1.778 | 1.773 | 1.750 | 1.750 | transistors |
| settling_stage1 | ≤ 1.4 mV | 0.022 | 0.117 | 0.373 | 0.015 | schematic |
| comparator_offset_sigma (pending) | ≤ 4 mV | 6.093 | 5.603 | 5.014 | 7.518 | schematic mismatch |
| comparator_skew | ≤ 3 mV | 0.628 | 0.789 | 2.330 | 1.126 | schematic |
| ramp_dnl (pending) | ≤ 0.9 LSB |  |  |  |  | transistors |
| ramp_missing_codes (pending) | ≤ 0 |  |  |  |  | transistors |
| model_agreement (pending) | ≤ 1 LSB |  |  |  |  | model against transistors |
| function_corners | ≤ 1.5 LSB | 0.463 | 0.839 | 0.832 | 0.778 | transistors |
| function_typical | ≥ 47 dB | 48.07 |  |  |  | transistors |
| power | ≤ 3 mW | 1.985 |  |  |  | transistors |
| startup | ≤ 30 mV | 12.88 | 12.36 | 14.03 | 11.19 | transistors |
| stability_dm | ≥ 60 deg | 79.89 | 83.12 | 83.12 | 78.10 | schematic |
| stability_cm | ≥ 45 deg | 80.19 | 62.07 | 75.27 | 82.17 | schematic |
| stability_boost | ≥ 45 deg | 53.32 | 51.64 | 56.17 | 54.38 | schematic |
| sndr (pending; fails on transistors at slow_hot) | ≥ 47 dB |  |  |  |  | model |
| sfdr (stretch) | ≥ 60 dB |  |  |  |  | model |
| logic_bench | ≤ 0 | 0 |  |  |  | logic (Icarus, Verilator) |
| logic_reset | ≤ 0 | 0 |  |  |  | logic (Icarus) |
| flow_setup (pending) | ≥ 0 ns |  |  |  |  | flow |
| flow_hold (pending) | ≥ 0 ns |  |  |  |  | flow |
| flow_violations (pending) | ≤ 0 |  |  |  |  | flow |
| | | | | | | |
| stress (mid-scale input; fails at fast_hot with a full-range input) | ≤ 1.45 V | 1.335 | 1.299 | 1.238 | 1.441 | schematic |
| cm_excursion (pending) | ≤ 30 mV | 537.5 | 451.3 | 450.8 | 599.6 | schematic |
| comparator_memory (pending) | ≤ 0.3 mV |  |  |  |  | schematic |

More figures of the same run:

| Figure | tt | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|
| convert.dnl_characterised_lsb, ramp corrected with characterised gaps | 0.430 | 0.430 | 0.395 | 0.205 | convert bench |
| convert.missing_codes_characterised | 0 | 0 | 0 | 0 | convert bench |
| convert.power_mw | 1.985 | 1.618 | 1.715 | 2.394 | convert bench |
| sine.sfdr_db | 62.3 | | | | sine bench |
| convert.fit_residualK_mv, largest of the nine stages, at the stage's output | 0.724 | 1.865 | 3.666 | 1.491 | convert bench |
| pieces_rerun (convert, sine) | 1, 0 | 0 | 0 | 1 | convert and sine benches |

The logic synthesises to 939 flops and 14,093 cells (`make synth`, Yosys
with the kit's typical cells). The whole converter holds 1,057 transistors
and costs 995 Newton iterations a clock cycle at tt, 1.05 million
transistor-iterations (`make speed` on commit d137468,
doc/notes/converter-run-time.rst). The
whole-converter decks integrate with the trapezoidal rule and a largest step
of 0.4 ns; a piece that stops on a timestep too small runs again with trap at
0.3 ns and then with gear at 0.2 ns, and each bench prints how many pieces
ran again (doc/notes/converter-timestep.rst).
The ideal-pipe figures that the budgets start from are pinned by
`tests/test_ideal_pipe.py` (model): 48.2 dB SNDR for a full-scale sine and a
DNL of -0.57/+0.45 LSB at G = 1.775 with exact gaps.

## Getting started

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with
XSPICE d_cosim, xschem, Icarus Verilog, Verilator, Yosys with read_slang,
Python 3 with numpy and pytest, and the sign-off command `signoff`, which
judges every row of the specification.

Run the whole converter at the typical corner, a 256-sample sine through
every transistor and the logic (the main job: five ngspice runs side by side,
about half an hour on an 8-core machine):

    make all && signoff sim signoff/adc.toml sine --corner tt

Run the tests, the logic synthesis and the sign-off (what CI runs):

    make test

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, each row with its reason.

Other targets: `make speed` prints the cost of one whole-converter clock
cycle from ngspice's own statistics, `make synth` the logic's flops and
cells, and `make convert CORNER=slow_hot` and `make sine` run one
whole-converter bench; the convert bench's staircase also fits every
stage's gain, offset and fit residual in place. `make crossings` runs the
block benches and the convert bench's staircase at the crossings of the
supply, temperature and process ranges (`benches/crossings.toml`, not
part of CI); its figures are in doc/crossings.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with symbols |
| spice/ | the levels above the leaves: stage, stage1, stage2, adc_pipe |
| rtl/ | the logic in SystemVerilog |
| model/ | the real-number pipe (ideal stages for now) |
| benches/ | ngspice decks and command benches |
| measure/ | measurement code in Python |
| tests/ | unit tests, SystemVerilog benches, cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes and run records |
