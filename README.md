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
 clk ─► clockgen (phases to every stage)                         │
 ibias ─► bias mirrors                                           │
 vrefp/vrefn/vcm/vcmi ─► every MDAC                              │
                 └──────────┴─────────┴──────── pipe_digital ◄───┘
                       capture and align ─► correct (y = x - g·D) ─► code[7:0]
                                 └─► four gap estimators (stages 1 to 4)
```

## Results

First-cut figures. Every figure comes from the schematic (the xschem leaf
cells and the SPICE levels above them, simulated with ngspice on the kit's
models) and names the run that made it. The whole-converter rows are not
measured yet, because the converter simulates at about 85 s a clock cycle
(doc/notes/converter-run-time.rst); signoff/pending lists every open row.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|---|
| settling_stage1 (mV) | ≤ 1.4 | 0.069 | 0.999 | 0.380 | 0.023 | `signoff run signoff/adc.toml` (CI) |
| stability_dm (deg) | ≥ 60 | 81.4 | 84.3 | 84.5 | 79.6 | same |
| stability_cm (deg) | ≥ 45 | 79.6 | 62.5 | 74.4 | 81.6 | same |
| comparator_offset_sigma (mV) | ≤ 4 | 4.76, missed | 3.67 | 3.23 | 6.17, missed | same, 30 mismatch samples a corner |
| comparator_skew (mV) | ≤ 3 | 4.18, missed | 0.64 | 4.83, missed | 8.34, missed | same |
| logic_bench (failures) | 0 | 4 listed misses | | | | same |
| logic_reset (unknown outputs) | 0 | 0 | | | | same |
| gain, function, power, start-up | | not run | | | | `make gain`, `make sine`, `make convert` |

The ideal-pipe figures that the budgets start from are pinned by
`tests/test_ideal_pipe.py` (model): 48.2 dB SNDR for a full-scale sine and a
DNL of -0.57/+0.45 LSB at G = 1.775 with exact gaps.

## Getting started

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with
XSPICE d_cosim, xschem, Icarus Verilog, Python 3 with numpy and pytest, and
the sign-off command `signoff`, which judges every row of the specification.

Run the whole converter at the typical corner (the main job):

    make all && signoff sim signoff/adc.toml sine --corner tt

Run the tests and the sign-off (what CI runs):

    make test

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, each row with its reason.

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
