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
| menca_boostn, menca_boostp | xschem, hand-drawn | gain boosters of the NMOS and PMOS cascodes, with their compensation caps (boostp's with a lead zero) |
| menca_cmfb | xschem, hand-drawn | switched-capacitor CMFB with the precharge of cmc |
| menca_bias | xschem, hand-drawn; drawn by `layout/menca_bias.tcl` | wide-swing cascode bias and booster references from ibias, power-down and start-up; its mirrors in common centroid with dummies |
| menca_tg | xschem, hand-drawn | transmission-gate unit with its clock inverter, one per unit capacitor |
| menca_rst | xschem, hand-drawn | virtual-ground reset, a T-switch whose middle node goes to vcm while it is open |
| menca_caparray | xschem, from `xschem/menca_caparray.py` | 2 x (8 C1 + 1 C2) units of 401 fF, with dummies |
| menca_core | SPICE, hand-written; drawn by `layout/menca_core.tcl` and one script a block | OTA, boosters, CMFB, 38 switch units, two reset switches and the array; each loop break (OTA outputs, booster outputs) is a gap with a port on each side |
| menca_analog | SPICE, hand-written | menca_core with its loop breaks closed, and menca_bias |
| menca_seq | SystemVerilog, `rtl/menca_seq.sv`; routed by `flow/run.sh` | release synchroniser, one counter for the wake and the frame, gain synchroniser; 94 cells of sg13g2_stdcell, 28 of them flip-flops, every output from a flip-flop |
| menca | SPICE, `spice/menca.spice`; drawn by `layout/menca.tcl` | the macro: menca_core and menca_bias as drawn, the routed sequencer, vssd joined to vssa |
| menca (model) | SystemVerilog, `model/` | real-number model of the amplifier behind the sequencer's RTL |

The core and the bias generator are drawn in Magic (`make layout`), and every row of
`signoff/menca.toml` runs on their extractions. The sequencer goes through the stock OpenROAD flow
(`make seq`). `make macro` places the drawn core, the drawn bias and the sequencer's routed layout as
one macro, `build/layout/menca.gds`, and writes its LEF abstract `build/layout/menca.lef`; the
datasheet gives its size and pins. In every transient bench its routed gate netlist
runs as events inside the ngspice deck (`make events`: d_cosim with Icarus on the kit's cell models,
the 50 MHz clock made inside the wrapper `bench/seq_events.sv`), and each output reaches the core
through kit cells on their transistor netlists on vddd that match the last stages of its routed
driver. Where the sequencer's own supply current is the figure (pd, and the vddd share of power) the
routed cells run on the kit's transistor netlists. Each output of the sequencer carries its wire
from the drawn macro, read from the macro's extraction (`bench/seq_wires.py`).

![Layout of the macro](doc/layout_macro.png) ![Layout of the core](doc/layout.png)

## Results

Each row is judged at every corner that the limits name. The figures come from `.ci/run` on a clean
clone of commit 7499765 (2026-12-26), which ended SIGNOFF PASS on `signoff/menca.toml`,
`signoff/menca_core.toml`, `signoff/menca_bias.toml` and `signoff/menca_macro.toml`. Typical is tt,
1.2 V, 27 C. The other corners are slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and
fast_hot (ff, 1.32 V, 85 C). Every figure holds for each input driven from 500 ohm and an ADC input
of a 200 ohm switch onto 1 pF per side, closed while sample is high, and a source of 5 kohm per side
or an ADC input of 2 pF per side fails the settling row at slow_hot. In the netlist column,
"extracted" is the core and the bias generator as Magic extracts them from their layouts
(capacitance only), with 15 fF on each bias line between the two blocks. "events" is the
routed sequencer as events with its kit-cell stand-ins, each output loaded by its wire from the
macro's extraction. "macro" is the extraction of the whole drawn macro.

| Row | Limit | Typical | Other corners | Netlist | Status |
|---|---|---|---|---|---|
| gain_error | at most 1.5% | 0.067 to 0.105% over the four codes | 0.067 (slow_cold) to 0.159% (slow_hot) | extracted, events | met |
| settling | at most 0.2% | 0.0007% | 0.0014% (slow_cold) to 0.0099% (slow_hot) | extracted, events | met |
| settling_core (menca_core) | at most 0.2% | 0.0007% | 0.0013% (slow_cold) to 0.0096% (slow_hot) | extracted core, bias schematic, events | met |
| coupling (menca_core, own row) | at most 1 fF | 0.12 fF from both pieces of each output to its own virtual ground | same netlist at every corner | extracted core | met |
| offset | within +-2 mV, 3 sigma | -0.14 to +0.10 mV (30 mismatch samples) | typical only | extracted, events | met |
| noise | at most 150 uVrms | 90.8 uVrms | 75.3 (slow_cold) to 112.6 (fast_hot) | extracted, .noise estimate | met |
| wakeup | at most 2 us | 1.1 us | 1.1 us at every corner | extracted, events | met |
| pd_current | at most 2 uA | 0.051 uA | 0.013 (slow_cold) to 1.673 (fast_hot); fast_hot 0.794 analog and 0.879 sequencer, clock stopped low (high 1.640) | extracted, routed sequencer on transistors | met |
| pd_macro (menca_macro) | at most 2 uA | 0.050 uA | 0.013 (slow_cold) to 1.667 (fast_hot); fast_hot 0.794 vdda and 0.873 vddd, clock stopped low | macro | met |
| power | at most 400 uW | 325.2 uW: vdda 262.7, ibias at vdd 12.0, vddd 50.4 | typical only | vdda and ibias: extracted, events; vddd: routed sequencer on transistors driving the extracted core | met |
| function_typical | at least 16 samples | 16 | typical only | extracted, events | met |
| function | at least 6 samples | 6 | 6 at every corner | extracted, events | met |
| stability_dm | at least 60 deg | 72.9 deg | 68.0 (fast_hot) to 75.7 (slow_cold) | extracted, phases held | met |
| stability_cm | at least 45 deg | 92.9 deg | 92.5 (slow_hot) to 93.9 (fast_hot) | extracted, phases held | met |
| stability_boost (own row) | at least 60 deg | 65.5 deg | 63.0 (fast_hot) to 68.9 (slow_hot) | extracted, phases held | met |
| startup | at most 500 ns | 372 ns | 342 (slow_cold) to 417 (slow_hot) | extracted bias | met |
| startup_bias (menca_bias) | at most 500 ns | 372 ns | 342 (slow_cold) to 417 (slow_hot) | extracted bias | met |
| ota_gain (own row, OTA alone) | at least 66 dB | 86.9 dB | 73.6 (slow_hot) to 88.0 (fast_hot) | OTA schematic, extracted bias | met |
| model_gain | at most 0.05 dB | 0.0006 dB | 0.0001 (slow_cold) to 0.0025 (slow_hot) | model against extracted, events | met |
| model_gain_error (own row) | at most 1.5% | 0.060 to 0.098% over the four codes | 0.059 (fast_hot) to 0.170 (slow_hot) | model, block runs on the extracted netlists and schematic leaves | met |
| hd3 (stretch) | at most -60 dBc | -106.3 dBc | -111.5 (fast_hot) to -79.8 (slow_hot) | model | met |
| seq_bench | 0 failures | 0 | no corners | RTL and model | met |
| seq_reset | 0 unknown outputs | 0 | no corners | RTL | met |
| seq_route | 0 violations | 0 | no corners | routed sequencer | met |
| seq_setup, seq_hold | at least 0 ns | 3.228 ns, 0.130 ns | worst of the flow's slow and fast corners | routed sequencer | met |
| seq_decap (own row) | 0 decap cells | 0 | no corners | routed sequencer | met |

The drawn core, the drawn bias generator and the macro pass the kit's DRC with no violation and
match their SPICE levels in LVS: the core with 281 devices and 38 ports, the bias with 101 devices
and 12 ports, and the macro with 1596 devices (1214 of them in the sequencer's standard cells) and
15 ports. signoff checks the macro's LEF abstract against its layout (size, pins and cover). `make
rules` measures LU.b and the wide-line spacing rules on the core and the bias with the project's own
script (no violation, the farthest N+ 2.9 um from a substrate tie in the core and 1.74 um in the
bias).

Five faults are planted, each a patch applied to a copy of the project. booster_refs_swapped (the
booster references swapped on the core's instance) is caught by function, whose good samples fall
from 6 to 0 at every corner. c2_unit_wrong_side (one C2 unit's top plate drawn onto the other
side's virtual ground) is caught by LVS of the drawn core. caparray_group_short (the largest C1
group typed as three units in the array's script, while the drawn core keeps four) takes the
model's own gain error to 12.6% at 18 dB, which model_gain_error catches. gain_load_unchecked (the
gain code loaded straight from its synchroniser, without the two-cycle check) is caught by
seq_bench with 168 failures. vddd_strapped_to_vdda (a strap in the macro's script joining the two
supplies) is caught by LVS of the macro, which sees vdda and vddd shorted.

`signoff/pending` lists what is open. The power-down current at fast_hot, 1.673 uA, is inside the
2 uA limit but misses its 1.5 uA budget, and the sequencer's 0.879 uA misses its 0.7 uA share: its
28 flip-flops alone leak 0.60 uA held in reset. The design notes (Power-down leakage) give the
leakage of every cell and block and the attempts. signoff's analog kind takes no `[routed]` section,
so the macro's configuration can't list the sequencer's cells as routed; the macro's own DRC and LVS,
which hold every routed cell as the flow drew it, stand in (`macro_routed`, a 'tool:' row).

Outside CI, `make seq_edges` compares the edges at sin3 and phi1a at slow_cold with the events
against the sequencer on its transistors (within 1.1%, before the macro's wire loads), `make pd_entry` shows on the routed cells
on their transistors that ready falls before sample on a power-down entry (0.65 ns ahead at
fast_hot, 1.56 ns at slow_cold), and `make -j2 seq_check` runs function and wake-up with the
sequencer on its transistors at every corner. The shortest benches were run once at the crossings
of the specification's ranges (ff cold at 1.32 V, ff hot at 1.08 V, passives against
transistors) on the core with boostp's lead zero and the bias schematic, before the bias
generator's leakage cuts and its layout, and every row and loop budget held there (design notes, Crossings).

![Gain error against the gain code](doc/gain_error.png) ![Settling](doc/settling.png) ![Wake-up](doc/wake.png)

## Running it

`signoff` is a tool this project needs: it judges what the project builds, and only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. The build also needs ngspice (with its d_cosim code model and
the Icarus shim `ivlng`), xschem, make and the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | netlists the leaves, draws the core and runs the whole circuit at typical, printing its held samples |
| `make layout` | draws the core and the bias generator with Magic into `build/layout/menca_core.gds` and `build/layout/menca_bias.gds` |
| `make macro` | places the core, the bias and the routed sequencer as the macro `build/layout/menca.gds`, with its LEF abstract `build/layout/menca.lef` |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn core and bias (`layout/rules.py`) |
| `make seq` | runs the sequencer through the stock OpenROAD flow (`flow/run.sh`, about a minute) and writes its routed cells as `build/netlist/menca_seq.spice` |
| `make events` | compiles the routed gate netlist for the event benches and writes the stand-in cells of its outputs (`bench/seq_events.py`), with each output's wire from the macro's extraction |
| `make seq_spice` | simulates the routed sequencer alone on its transistors: first sample, frame, vddd power at typical and leakage at ff, 85 C |
| `make seq_edges` | the edges at sin3 and phi1a at slow_cold, events against the sequencer on its transistors; fails beyond 20% (about 15 minutes of one core) |
| `make pd_entry` | the order of ready and sample on a power-down entry, routed cells on transistors at fast_hot and slow_cold |
| `make -j2 seq_check` | function and wake-up with the routed sequencer on its transistors at every corner, outside CI |
| `make bench/clock.spice` | types out the PWL clock of the benches with the sequencer on transistors from `bench/clock.py` |
| `make model_linearity`, `make model_spectrum` | records on the real-number model at its typical defaults, too long for CI |
| `make test` | what `.ci/run` calls: netlists, the flow, the layouts and the macro, the events, unit tests and the layout rules, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/menca.toml BENCH --corner typical` | one bench at one corner |
| `make plots` | reruns the switch sweep and redraws `doc/tg_sweep.png`, draws `doc/layout.png`, `doc/layout_bias.png` and `doc/layout_macro.png` from the built layouts, and `doc/gain_error.png`, `doc/wake.png` and `doc/settling.png` from the last signoff run (needs matplotlib) |

The build also needs Magic, Icarus Verilog (iverilog, vvp), yosys, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) and the klayout Python module.
pytest, klayout and matplotlib come from PyPI; `.ci/run` installs pytest and klayout, and prints
its own CPU time (user plus system) when it ends.

### Bench times

ngspice's own analysis time for each run of the CI run above, by bench, which on a core of its own is the run's CPU time. `.ci/run` printed 142.8 core-minutes of CPU in all (user 141m29.5s, system 1m20.8s), 23 minutes of wall time on 8 cores; CI must stay within 150 core-minutes so that it lands within its 120 minutes on a machine of two cores. The same tree's runs vary by about 7% on this machine (design notes, Bench timing). ngspice reports that time for each deck that it runs. The model's own runs (model_error, model_hd3), the sequencer's bench, reset test and flow print none, and are left out of the table; the ota_dc deck prints none either. DRC, LVS and extraction of the core, the bias and the macro took 26 s of wall time at most for each configuration.

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| gain (events) | 16 | 68 to 87 | 1250 |
| settle (events) | 4 | 79 to 81 | 319 |
| offset (events) | 30 | 35 to 43 | 1167 |
| noise (extracted core and bias) | 4 | 11 to 14 | 52 |
| wake (events) | 4 | 152 to 170 | 649 |
| pd (routed sequencer on transistors, two clock levels) | 4 | 17 to 23 | 78 |
| power (analog run with events, then the sequencer on transistors) | 1 | 534 | 534 |
| whole_codes (events) | 1 | 220 | 220 |
| whole (events) | 4 | 92 to 101 | 381 |
| stab (extracted core and bias) | 4 | 59 to 86 | 286 |
| bias_start | 4 | 19 to 23 | 83 |
| model (block runs, model and a gain run with events) | 16 | 72 to 85 | 1239 |
| settle, menca_core (events) | 4 | 65 to 71 | 272 |
| bias_start, menca_bias (extracted bias) | 4 | 19 to 20 | 78 |
| pd, menca_macro (macro, two clock levels) | 4 | 29 to 34 | 127 |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and their symbols; the script that types out menca_caparray from its device table, with `draw.py` |
| `spice/` | menca_core, menca_analog and the macro's level, menca |
| `rtl/` | the sequencer, menca_seq |
| `model/` | the real-number model: menca_amp and menca, which puts the sequencer's RTL in front of it |
| `flow/` | the OpenROAD flow's script, configuration, constraints and flip-flop map, and `netlist.py`, which writes the routed cells as a SPICE subcircuit |
| `layout/` | the Magic scripts that draw the core: `menca_core.tcl`, which `make layout` runs and which places and wires the blocks, one script a block (`menca_caparray.tcl`, `menca_cmfb.tcl`, `menca_bank.tcl` with the switch units, `menca_amp.tcl`) and `draw.tcl`, the helpers they share; `menca_bias.tcl`, the bias generator, with `extblock.py`, which adds the EXTBlock layer that Magic leaves off rppd; `menca.tcl`, the macro, with `pins.py`, which reads each block's pins; `xor.py`, which compares two GDS files shape by shape and label by label (`make layout_xor REF=<commit>`); and `rules.py`, our measurement of LU.b and the wide-line spacing |
| `bench/` | ngspice decks and their rigs (`frame.spice`, `loop.spice`); `measure.py`, which turns what a deck prints into figures; `seq_events.sv` and `seq_events.py`, the sequencer as events and its stand-in cells; `seq_wires.py`, each output's wire from the macro's extraction; `power.py`, the power bench's two runs; `coupling.py`, which reads the extracted coupling; `pd_table.py`, the power-down leakage of each cell and block; `pd_macro.sp`, power-down on the macro's extraction; the sequencer's testbench and reset test with `seq_sim.py`; `seq_flow.py`, which reads the flow's reports; `model.py` with its block decks and model testbenches; `clock.py`, which types out `clock.spice`; and the configurations of the runs outside CI (`seq_check.toml`, `pd_entry.toml`, `crossings.toml`) |
| `signoff/` | the configurations (the whole IP, the drawn core, the drawn bias and the macro), the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the event netlist and its wires, the pin reader, the rule, EXTBlock and XOR scripts, their cases, and the planted faults |
| `doc/` | datasheet, design notes, the design review table, and the plots with the scripts that draw them |
