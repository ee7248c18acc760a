# MENCA

MENCA is a fully differential switched-capacitor programmable-gain amplifier with correlated double
sampling for IHP SG13G2. It sits between the mixer and the 2 MS/s baseband ADC of a duty-cycled
receiver. Its gain is C1/C2 = 1, 2, 4 or 8 (0 to 18 dB), it settles within one 220 ns phase, and it
is ready about 1.1 us after waking. It uses 1.2 V sg13_lv devices and cap_cmim capacitors on a
1.08 to 1.32 V supply, from -40 to 85 C.

In the reset phase each OTA input is shorted to its own output, so the OTA's offset and flicker
noise are stored on C1 and C2. In the amplification phase the enabled C1 groups move from vcm to the
input and C2 closes around the OTA, so the stored error cancels. A group that the gain code leaves
out stays at vcm in both phases, so the feedback factor and the loop are the same at every code.

```
 inp, inn --> input and reference switches --> C1 array (1,1,2,4 units) --> OTA --> outp, outn --> ADC
 vcm -------> reference of the array, the reset and the CMFB          C2 <--'  ^ SC CMFB
 ibias -----> menca_bias --> vbn, vbnc, vbp, vbpc, vbt, vbcm ----------------'
 phases, bias_pd, cm_pre (bench stand-in for the sequencer) --> core
```

| Cell | View | Contents |
|---|---|---|
| menca_ota | xschem, from `xschem/menca_ota.py` | folded cascode, NMOS input pair, split CM sinks |
| menca_cmfb | xschem, hand-written | switched-capacitor CMFB with its precharge switches |
| menca_bias | xschem, from `xschem/menca_bias.py` | wide-swing cascode bias from ibias, power-down and start-up |
| menca_tg | xschem, from `xschem/menca_tg.py` | bootstrapped NMOS switch, one size for every main-path position |
| menca_caparray | xschem, from `xschem/menca_caparray.py` | 2 x (8 C1 + 1 C2) units of 401 fF, with dummies |
| menca_core | SPICE, hand-written | OTA, CMFB, 22 switches, array and estimated wire loads |
| menca_analog | SPICE, hand-written | menca_core and menca_bias |

The sequencer, the real-number model and the drawn core are not built yet; `signoff/pending`
lists them. Until the sequencer exists, the phases come from bench sources through the kit's
sg13g2 logic and buffer cells on their transistor netlists (`bench/frame.spice`).

## Results

All figures come from the schematic (xschem netlists with estimated wire loads), from the signoff
run recorded in the bench-time table below. Each row is judged at every corner that the limits name.

RESULTS_TABLE

## Running it

`signoff` is a tool this project needs: it judges what the project builds, and only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. The build also needs ngspice, xschem, make and the IHP SG13G2
kit in `$PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | netlists the leaves and runs the whole circuit at typical, printing its held samples |
| `make test` | what `.ci/run` calls: netlists, unit tests, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/menca.toml BENCH --corner typical` | one bench at one corner |
| `make plots` | reruns the switch sweep and redraws `doc/tg_sweep.png` (needs matplotlib) |

pytest and matplotlib come from PyPI; `.ci/run` installs pytest.

BENCH_TIMES

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, their symbols, the device-table scripts that type out all but menca_cmfb, and `draw.py`, which they share |
| `spice/` | menca_core and menca_analog |
| `bench/` | ngspice decks, the bench frame and loop, and `measure.py`, which turns what a deck prints into figures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, their cases, and the planted fault |
| `doc/` | design notes, the design review table and the switch sweep plot |
