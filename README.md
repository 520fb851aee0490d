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
acts on the previous sample.

## Results

RESULTS_TABLE

## Getting started

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with
XSPICE d_cosim, xschem, Icarus Verilog, Verilator, Yosys with read_slang,
Python 3 with numpy and pytest, and the sign-off command `signoff`, which
judges every row of the specification.

Run the whole converter at the typical corner, a 256-sample sine through
every transistor and the logic (the main job, about 25 minutes on five
cores):

    make all && signoff sim signoff/adc.toml sine --corner tt

Run the tests, the logic synthesis and the sign-off (what CI runs):

    make test

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, each row with its reason.

Other targets: `make speed` prints the cost of one whole-converter clock
cycle from ngspice's own statistics, `make synth` the logic's flops and
cells, and `make gain`, `make convert CORNER=slow_hot` and `make sine` run
one whole-converter bench.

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
