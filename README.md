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
transistor netlists on vddd in the power-down bench. With the routed sequencer a microsecond of the
whole circuit takes 11 to 12 minutes of one core (about 47 hours for the transient benches of a CI
run), so the other transient benches of CI, power among them, take their phases from bench sources through the kit's
sg13g2 logic and buffer cells on their transistor netlists (`bench/frame.spice`), which follow the
sequencer's edges. `make -j3 seq_check` runs function and wake-up with the routed sequencer at
every corner, and power with it at typical, outside CI. This stands in `signoff/pending`.

![Layout of the core](doc/layout.png)

## Results

Each row is judged at every corner that the limits name. Figures from `signoff run
signoff/menca.toml` and `signoff run signoff/menca_core.toml` of 2026-12-25 (the runs of `.ci/run` on
a clean clone of commit 29d83e0), except model_gain_error, which came later, from the run of
`.ci/run` on a clean clone of commit 06d8ad6 (2026-12-26), and the rows marked make seq_check,
from `make -j3 seq_check` of 2026-12-26 (commit cc4adb6), with the core extracted from its layout (Magic, capacitance),
the bias generator as a schematic, and the routed sequencer on the kit's transistor netlists where
the row says so. Typical is tt, 1.2 V, 27 C; the other corners are slow_cold (ss, 1.08 V, -40 C),
slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C).

| Row | Limit | Typical | Other corners | Netlist | Status |
|---|---|---|---|---|---|
| gain_error | at most 1.5% | 0.068 to 0.106% over the four codes | 0.067 to 0.158% (slow_hot worst) | extracted core, bench frame | met |
| settling | at most 0.2% | 0.0005% | 0.0013 to 0.011% (slow_hot worst) | extracted core, bench frame | met |
| settling_core (menca_core) | at most 0.2% | 0.00055% | 0.0013 to 0.0107% (slow_hot worst) | extracted core | met |
| coupling (menca_core, own row) | at most 1 fF | 0.12 fF from each output to its own virtual ground | same netlist at every corner | extracted core | met |
| offset | within +-2 mV, 3 sigma | -0.10 to +0.09 mV (30 mismatch samples) | typical only | extracted core, bench frame | met |
| noise | at most 150 uVrms | 91.9 uVrms | 77.3 (slow_cold) to 112.9 (fast_hot) | extracted core, estimate | met |
| wakeup | at most 2 us | 1.1 us | 1.1 us at every corner | extracted core, bench frame | met |
| pd_current | at most 2 uA | 0.058 uA | 0.015 to 1.908 uA (fast_hot: 0.816 analog, 1.092 sequencer) | extracted core, routed sequencer on transistors | met |
| power | at most 400 uW | 266.7 uW | typical only | extracted core, bench frame | met; the sequencer's own share is left out (pending) |
| power with the sequencer (make seq_check, outside CI) | at most 400 uW | 324.2 uW, of which 57.3 uW from vddd | typical only | extracted core, routed sequencer on transistors | met |
| function_typical | at least 16 samples | 16 | typical only | extracted core, bench frame | met |
| function | at least 6 samples | 6 | 6 at every corner | extracted core, bench frame | met |
| function and wakeup with the sequencer (make seq_check, outside CI) | at least 6 samples, at most 2 us | 6, 1.1 us | 6, 1.1 us at every corner | extracted core, routed sequencer on transistors | met |
| stability_dm | at least 60 deg | 70.6 deg | 63.8 (fast_hot) to 76.2 (slow_cold) | extracted core | met |
| stability_cm | at least 45 deg | 90.1 deg | 89.9 (slow_hot) to 90.8 (slow_cold) | extracted core | met |
| startup | at most 500 ns | 384 ns | 347 (slow_cold) to 438 ns (fast_hot) | bias schematic | met |
| ota_gain (own row, OTA alone) | at least 66 dB | 86.8 dB | 73.7 (slow_hot) to 87.9 dB (fast_hot) | schematic | met |
| model_gain | at most 0.05 dB | 0.0007 dB | 0.0001 to 0.0026 dB (slow_hot) | model against extracted core | met |
| model_gain_error (own row) | at most 1.5% | 0.060 to 0.098% over the four codes | 0.059 to 0.171% (slow_hot) | model, block runs on the extracted core and schematic leaves | met |
| hd3 (stretch) | at most -60 dBc | -106.2 dBc | -79.9 (slow_hot) to -111.5 dBc | model | met |
| seq_bench | 0 failures | 0 | no corners | RTL and model | met |
| seq_reset | 0 unknown outputs | 0 | no corners | RTL | met |
| seq_route | 0 violations | 0 | no corners | routed sequencer | met |
| seq_setup, seq_hold | at least 0 ns | 3.153 ns, 0.114 ns | worst of the flow's slow and fast corners | routed sequencer | met |
| seq_decap (own row) | 0 decap cells | 0 | no corners | routed sequencer | met |

The drawn core passes the kit's DRC with no violation and matches its schematic in LVS (279
devices, 25 ports); `make rules` measures LU.b and the wide-line spacing rules on it with the
project's own script (no violation, the farthest N+ 2.9 um from a substrate tie). The verdict of
`signoff/menca_core.toml` is SIGNOFF PASS, and so is that of `signoff/menca.toml`, where every row
is met. `signoff/pending` still lists what is not done: the routed sequencer in the transient
benches other than pd and the boostp margin at one crossing.

Four faults are planted, each a patch applied to a copy of the project. booster_refs_swapped (the
booster references swapped on the core's instance) is caught by function, whose good samples fall
from 6 to 0. c2_unit_wrong_side (one C2 unit's top plate drawn onto the other side's virtual ground)
is caught by LVS of the drawn core. caparray_group_short (the largest C1 group typed as three units
in the array's script, while the drawn core keeps four) takes the model's gain at 18 dB 12.5% under
C1/C2 (`signoff sim` of model_error at typical on the planted copy), which model_gain_error catches;
against the drawn core's gain it
moves model_gain by 1.16 dB as well, but that row needs a gain run of the whole circuit for each
code, so the fault is aimed at the shorter bench. gain_load_unchecked (the gain code loaded straight from its synchroniser,
without the two-cycle check) is caught by seq_bench with 168 failures.

The routed sequencer leaks 1.09 uA at fast_hot in power-down, against its 0.6 uA share, and the
pd_current row holds with 4.6% to spare. `make -j3 seq_check` ran the whole circuit with the routed
sequencer on its transistors: function (6 good samples) and wake-up (1.1 us) at every corner, and
power at typical, 324.2 uW with 57.3 uW from vddd, inside the sequencer's 60 uW budget share. Its
held samples agree with those of the bench frame within 7 uV. The nine runs took 61 minutes on 8
cores. Earlier runs with the sequencer had stopped on a 2.5e-21 s step: the bench's clock was a
periodic PULSE, and ngspice could not step past some of its rising edges, with the sequencer alone
too. The clock is now one PWL of listed corners (`bench/clock.py`). CI still runs the sequencer on
its transistors only in pd, which stands in `signoff/pending`; the design notes (Sequencer) give the
runs.

The shortest benches were also run once, outside CI, at the crossings of the specification's ranges
(ff cold at 1.32 V, ff hot at 1.08 V, passives against transistors). Every row holds there, but the
boostp loop has 54.7 deg at ff, -40 C, 1.32 V against the 60 deg budget of the booster loops, which
stands in `signoff/pending`. Three budgets of the OTA (tail at 0.10 V, PMOS headroom at slow_hot,
its power share) are also missed with no row failing; the design notes give the figures.

![Gain error against the gain code](doc/gain_error.png) ![Settling](doc/settling.png) ![Wake-up](doc/wake.png)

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
| `make -j3 seq_check` | function and wake-up with the routed sequencer on its transistors at every corner and power with it at typical, outside CI (61 minutes on 8 cores) |
| `make bench/clock.spice` | types out the bench's clock for the routed sequencer from `bench/clock.py` |
| `make model_linearity`, `make model_spectrum` | records on the real-number model at its typical defaults, too long for CI |
| `make test` | what `.ci/run` calls: netlists, unit tests, the layout and its rules, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/menca.toml BENCH --corner typical` | one bench at one corner |
| `make plots` | reruns the switch sweep and redraws `doc/tg_sweep.png`, draws `doc/layout.png` from the built core, and `doc/gain_error.png`, `doc/wake.png` and `doc/settling.png` from the last signoff run (needs matplotlib) |

The build also needs Magic, Icarus Verilog (iverilog, vvp), yosys, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) and the klayout Python module.
pytest, klayout and matplotlib come from PyPI; `.ci/run` installs pytest and klayout.

### Bench times

ngspice's own time for each run of the CI run of `signoff/menca.toml` above, on the extracted core
(total elapsed time for the transient decks, analysis time for the AC and start-up decks, which
print it through rusage; the OTA's DC bench prints none), and the wall time that the command
benches print. signoff ran them in parallel on the six cores left to it; the spec part took 1390 s
and the three faults 736 s. The whole of `.ci/run` on a clean clone took 40 minutes there, and
34 minutes (spec 1042 s, faults 758 s) when it was rerun on 8 free cores, against the 30 minute aim.
The faults' 758 s were set by caparray_group_short, which then reran model, with its 16 gain runs,
two at a time; it is now aimed at model_error, whose runs take about 15 s. `.ci/run` on a clean
clone of commit 06d8ad6 then took 25 minutes (1516 s; spec 1113 s, faults 172 s) with all 8 cores.
The routed sequencer on its transistors runs only in pd; with it, a microsecond of the whole circuit
takes 11 to 12 minutes of one core (design notes, Sequencer).

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| gain | 16 (4 codes x 4 corners) | 90 to 122 | 1640 |
| settle | 4 | 84 to 90 | 352 |
| offset | 30 mismatch samples at typical | 40 to 57 | 1319 |
| noise | 4 | 2 to 5 | 15 |
| wake | 4 | 354 to 372 | 1449 |
| pd (routed sequencer) | 4 | 12 to 15 | 53 |
| power | 1 | 79 | 79 |
| whole_codes | 1 | 214 | 214 |
| whole | 4 | 87 to 96 | 369 |
| stab | 4 | 74 to 93 | 318 |
| bias_start | 4 | 17 to 21 | 72 |
| model (block runs, model and a gain run) | 16 (4 codes x 4 corners) | 97 to 122 | about 1750 |
| model_error (block runs and model; `signoff sim` of 2026-12-26 on commit cc4adb6, 8 cores) | 16 (4 codes x 4 corners) | 13 to 20 | 241 |
| model_hd3 | 4 | 17 to 25 | about 85 |
| seq_bench, seq_reset | 1 each | about 95 and a few | |
| seq_flow | 1 | 120 (the flow) | 120 |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and their symbols; the scripts that type out menca_bias and menca_caparray from their device tables, and `draw.py`, which they share |
| `spice/` | menca_core and menca_analog |
| `rtl/` | the sequencer, menca_seq |
| `model/` | the real-number model: menca_amp and menca, which puts the sequencer's RTL in front of it |
| `flow/` | the OpenROAD flow's script, configuration and constraints, and `netlist.py`, which writes the routed cells as a SPICE subcircuit |
| `layout/` | `menca_core.tcl`, the Magic script that draws the core, and `rules.py`, our measurement of LU.b and the wide-line spacing |
| `bench/` | ngspice decks, the bench frame and loop, `measure.py`, which turns what a deck prints into figures, `coupling.py`, which reads the extracted coupling, the sequencer's testbench and reset test with `seq_sim.py`, `seq_flow.py`, which reads the flow's reports, `model.py` with its block decks and model testbenches, `clock.py`, which types out the bench's clock for the routed sequencer (`clock.spice`), and `seq_check.toml`, the configuration of the runs outside CI |
| `signoff/` | the configurations (the whole IP, and the drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the measurements and the rule script, their cases, and the planted faults |
| `doc/` | datasheet, design notes, the design review table, and the plots with the scripts that draw them |
