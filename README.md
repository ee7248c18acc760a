# MENCA

MENCA is a fully differential switched-capacitor programmable-gain amplifier with correlated double
sampling for IHP SG13G2. It sits between the mixer and the 2 MS/s baseband ADC of a duty-cycled
receiver. Its gain is C1/C2 = 1, 2, 4 or 8 (0 to 18 dB), it settles within one 220 ns phase, and it
is ready about 1.1 us after waking. A sequencer in SystemVerilog makes every phase from a 50 MHz
clock and runs the wake-up. It uses 1.2 V sg13_lv devices and cap_cmim capacitors on a
1.08 to 1.32 V supply, from -40 to 85 C.

In the reset phase each OTA input is shorted to its own output, so the OTA's offset and flicker
noise are stored on C1 and C2. In the amplification phase the enabled C1 groups move from vcm to the
input and C2 closes around the OTA, so the stored error cancels. A group that the gain code leaves
out stays at vcm in both phases, so the feedback factor and the loop are the same at every code.

```
 inp, inn --> input and reference switches --> C1 array (1,1,2,4 units) --> OTA --> outp, outn --> ADC
 vcm -------> reference of the array, the reset and the CMFB          C2 <--'  ^ SC CMFB
 ibias -----> menca_bias --> vbt, vbn, vbp, vbcm, vrefn, vrefp ---------------'
 clk, pd, gain[1:0] --> menca_seq --> phases, bias_pd, cm_pre --> core;  sample, ready --> receiver
```

| Cell | View | Contents |
|---|---|---|
| menca_ota | xschem, hand-drawn | folded cascode, NMOS input pair, split CM sinks; cascode gates and sensed nodes are ports |
| menca_boostn, menca_boostp | xschem, hand-drawn | gain boosters of the NMOS and PMOS cascodes, with their compensation caps |
| menca_cmfb | xschem, hand-drawn | switched-capacitor CMFB with the precharge of cmc |
| menca_bias | xschem, from `xschem/menca_bias.py` | wide-swing cascode bias and booster references from ibias, power-down and start-up |
| menca_tg | xschem, hand-drawn | transmission-gate unit with its clock inverter, one per unit capacitor |
| menca_rst | xschem, hand-drawn | virtual-ground reset, a T-switch whose middle node goes to vcm while it is open |
| menca_caparray | xschem, from `xschem/menca_caparray.py` | 2 x (8 C1 + 1 C2) units of 401 fF, with dummies |
| menca_core | SPICE, hand-written; layout from `layout/menca_core.tcl` | OTA, boosters, CMFB, 38 switch units, two reset switches and the array |
| menca_analog | SPICE, hand-written | menca_core and menca_bias |
| menca_seq | SystemVerilog, `rtl/menca_seq.sv`; routed by `flow/run.sh` | release synchroniser, wake counter, 25-cycle frame, gain synchroniser; 143 cells of sg13g2_stdcell |
| menca (model) | SystemVerilog, `model/` | real-number model of the amplifier behind the sequencer's RTL |

The core is drawn in Magic by `layout/menca_core.tcl`, which `make layout` runs, and every row of
`signoff/menca.toml` is simulated on its extraction. The bias generator stays a schematic. The
sequencer goes through the stock OpenROAD flow (`make seq`), and its routed cells run on the kit's
transistor netlists on vddd in the power-down and power benches. A microsecond of the whole
circuit with the routed sequencer takes 10 to 17 minutes of one core, so the other transient
benches take their phases from bench sources through the kit's sg13g2 logic and buffer cells on
their transistor netlists (`bench/frame.spice`), which follow the sequencer's edges. `make
seq_check` runs function and wake-up with the routed sequencer at every corner outside CI; both
items stand in `signoff/pending`.

![Layout of the core](doc/layout.png)

## Results

Each row is judged at every corner that the limits name. Figures from `signoff run
signoff/menca.toml` and `signoff run signoff/menca_core.toml` of @@CIDATE@@ (the runs of `.ci/run` on
a clean clone of commit @@CICOMMIT@@), with the core extracted from its layout (Magic, capacitance),
the bias generator as a schematic, and the routed sequencer on the kit's transistor netlists where
the row says so. Typical is tt, 1.2 V, 27 C; the other corners are slow_cold (ss, 1.08 V, -40 C),
slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C).

@@RESULTS@@

The drawn core passes the kit's DRC with no violation and matches its schematic in LVS (279
devices, 25 ports); `make rules` measures LU.b and the wide-line spacing rules on it with the
project's own script (no violation, the farthest N+ 2.9 um from a substrate tie). The verdict of
`signoff/menca_core.toml` is SIGNOFF PASS; that of `signoff/menca.toml` is SIGNOFF OPEN, with every
failing row on `signoff/pending`.

Four faults are planted, each a patch applied to a copy of the project. booster_refs_swapped (the
booster references swapped on the core's instance) is caught by function, whose good samples fall
from 6 to 0. c2_unit_wrong_side (one C2 unit's top plate drawn onto the other side's virtual ground)
is caught by LVS of the drawn core. caparray_group_short (the largest C1 group typed as three units
in the array's script, while the drawn core keeps four) moves the model's gain at 18 dB by 1.16 dB,
which model_gain catches. gain_load_unchecked (the gain code loaded straight from its synchroniser,
without the two-cycle check) is caught by seq_bench with @@FAULTSEQ@@ failures.

The shortest benches were also run once, outside CI, at the crossings of the specification's ranges
(ff cold at 1.32 V, ff hot at 1.08 V, passives against transistors). Every row holds there, but the
boostp loop has 54.7 deg at ff, -40 C, 1.32 V against the 60 deg budget of the booster loops, which
stands in `signoff/pending`. Three budgets of the OTA (tail at 0.10 V, PMOS headroom at slow_hot,
its power share) are also missed with no row failing; the design notes give the figures.

![Gain error against the gain code](doc/gain_error.png) ![Wake-up](doc/wake.png)

## Running it

`signoff` is a tool this project needs: it judges what the project builds, and only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. The build also needs ngspice, xschem, make and the IHP SG13G2
kit in `$PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | netlists the leaves, draws the core and runs the whole circuit at typical, printing its held samples |
| `make layout` | draws the core with Magic into `build/layout/menca_core.gds` |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn core (`layout/rules.py`) |
| `make seq` | runs the sequencer through the stock OpenROAD flow (`flow/run.sh`, about 100 s) and writes its routed cells as `build/netlist/menca_seq.spice` |
| `make seq_spice` | simulates the routed sequencer alone on its transistors: first sample, frame, vddd power at typical and leakage at ff, 85 C |
| `make seq_check` | function and wake-up with the routed sequencer on its transistors at every corner, outside CI (about 90 minutes on 8 cores) |
| `make model_linearity`, `make model_spectrum` | records on the real-number model at its typical defaults, too long for CI |
| `make test` | what `.ci/run` calls: netlists, unit tests, the layout and its rules, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/menca.toml BENCH --corner typical` | one bench at one corner |
| `make plots` | reruns the switch sweep and redraws `doc/tg_sweep.png`, draws `doc/layout.png` from the built core, and `doc/gain_error.png`, `doc/wake.png` and `doc/settling.png` from the last signoff run (needs matplotlib) |

The build also needs Magic, Icarus Verilog (iverilog, vvp), yosys, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) and the klayout Python module.
pytest, klayout and matplotlib come from PyPI; `.ci/run` installs pytest and klayout.

### Bench times

ngspice's own time for each run of the signoff run of `signoff/menca.toml` above, on the extracted
core (total elapsed time for the transient decks, analysis time for the AC and start-up decks,
which print it through rusage; the OTA's DC bench prints none). signoff runs them in parallel on 8
cores; the whole run took 17 min 50 s, the spec part 963 s and the fault 108 s. The extracted core
makes every transient run three to four times slower than the schematic with estimated wire loads
did. `signoff run signoff/menca_core.toml` took 2 min 10 s, and the whole of `.ci/run` on a clean
clone 21 min; that run gave every figure of the table above again, to the last digit.

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| gain | 16 (4 codes x 4 corners) | 114 to 146 | 1942 |
| settle | 4 | 101 to 109 | 419 |
| offset | 30 mismatch samples at typical | 51 to 65 | 1717 |
| noise | 4 | 2.3 to 6.5 | 20 |
| wake | 4 | 440 to 450 | 1783 |
| pd | 4 | 6.7 to 8.3 | 30 |
| power | 1 | 100 | 100 |
| whole_codes | 1 | 291 | 291 |
| whole | 4 | 116 to 138 | 509 |
| stab | 4 | 85 to 121 | 420 |
| bias_start | 4 | 18 to 26 | 91 |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and their symbols; the scripts that type out menca_bias and menca_caparray from their device tables, and `draw.py`, which they share |
| `spice/` | menca_core and menca_analog |
| `rtl/` | the sequencer, menca_seq |
| `model/` | the real-number model: menca_amp and menca, which puts the sequencer's RTL in front of it |
| `flow/` | the OpenROAD flow's script, configuration and constraints, and `netlist.py`, which writes the routed cells as a SPICE subcircuit |
| `layout/` | `menca_core.tcl`, the Magic script that draws the core, and `rules.py`, our measurement of LU.b and the wide-line spacing |
| `bench/` | ngspice decks, the bench frame and loop, `measure.py`, which turns what a deck prints into figures, `coupling.py`, which reads the extracted coupling, the sequencer's testbench and reset test with `seq_sim.py`, `seq_flow.py`, which reads the flow's reports, `model.py` with its block decks and model testbenches, and `seq_check.toml`, the configuration of the runs outside CI |
| `signoff/` | the configurations (the whole IP, and the drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the measurements and the rule script, their cases, and the planted faults |
| `doc/` | datasheet, design notes, the design review table, and the plots with the scripts that draw them |
