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

RESULTS_TABLE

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
