Design notes
============

These notes keep the reasons behind the circuit and its layout and every failure met while building
them, each with its cause and fix. Figures name the run or deck that made them and say whether they
come from the schematic (xschem leaves; the first circuit also carried estimated wire loads) or from
the core extracted from its layout.

Switches
--------

Every switch is a transmission gate with its own clock inverter, as the specification names it.
The first circuit used NMOS gates bootstrapped to V(a) + 0.87 vdd, because a plain gate with 50 fF
at L = 0.13u reached 17 kOhm at vcm at slow_cold. That boost put 1.99 V between gate and substrate
at fast_hot, and a sleep drained it, so the sequencer would have had to pulse every held phase to
renew it. Both problems went with the boost.

The unit was sized on ``bench/tg_sweep.sp``, which sweeps the on-resistance per um against length
and then the built cells closed from 0.35 to 0.85 V. Per fF of gate, the NMOS conducts best at
L = 0.35u (6.2 uS/fF at 0.6 V, slow_cold) and the PMOS at 0.18u (11 uS/fF). Note that the NMOS
optimum per um of width lies near 0.65 to 0.8 um, but per fF the shorter device wins. A search over
the sweep data against the 3 kOhm budget at both slow corners gave the unit below, with 57 fF of
gate and a 28 fF clock pin.

.. image:: tg_sweep.png

.. list-table:: Switch cells, schematic, ``make tg_sweep``
   :header-rows: 1

   * - Corner
     - menca_tg, worst R_on (at 0.35 / 0.6 / 0.85 V)
     - menca_rst, worst R_on (at 0.5 / 0.6 / 0.7 V)
     - Clock pin, unit / reset
   * - typical
     - 558 Ohm (343 / 557 / 382)
     - 653 Ohm (572 / 648 / 633)
     - 28 / 89 fF
   * - slow_cold
     - 2195 Ohm (464 / 2127 / 405)
     - 2398 Ohm (1348 / 2381 / 1179)
     - 20 / 66 fF
   * - slow_hot
     - 1167 Ohm (642 / 1120 / 446)
     - 1343 Ohm (1233 / 1313 / 994)
     - 23 / 74 fF

``menca_tg`` is an NMOS of 6u/0.35u (two fingers) beside a PMOS of 15u/0.18u (three fingers). The
sin and sri positions of a group get as many units as the group has capacitors, so every group has
the same R.C. The C2 switches and the output precharge get one unit each, because R.C2 is under
1 ns. In amplification the switches load each output with about 60 fF (a closed unit shows 26 fF
on its terminals, an open one 12.5 fF), well under the estimate of the settling budget.

The virtual-ground reset is its own cell, ``menca_rst``. A single gate small enough to couple
less than 1 fF from the output to the virtual ground (about 12 um of width at 84 aF/um of source
and drain metal) is 3.3 kOhm at slow_cold, so the reset is a T-switch: two gates of 10u NMOS and
24u PMOS in series, 1.2 kOhm each, and a 2u NMOS that ties the middle node to vcm while phi1a is
low. That NMOS is driven by the inverted clock, so it only turns on after both series PMOS are
off and vcm never reaches the virtual ground as phi1a opens. The coupling through the devices
themselves is about 1e-22 F, so the extracted metal sets the figure that the layout must hold.

Amplifier
---------

``menca_ota`` is a folded cascode whose four cascodes are gain-boosted. The main path keeps the
40u/0.5u NMOS pair and the split sinks of the first circuit. The PMOS sources are 150u/1u at
0.5 uA/um, so that source and cascode fit under the highest output at 85 C, and the PMOS cascodes
are 40u/0.5u. The tail is 160u/1u, so that it keeps most of its current when the input common mode
falls to 0.55 V at slow_cold. Each NMOS cascode (source near 0.2 V) is driven by ``menca_boostn``, a
PMOS-input current-mirror amplifier that holds its sink's drain at vrefn (about 0.22 V). Each PMOS
cascode is driven by ``menca_boostp``, an NMOS-input one that holds its source's drain at vrefp
(vdd less about 0.14 V). The two references come from menca_bias, from the same ibias, and are
pulled to their off rails in power-down. The boosters are cells of their own, so the stab bench can
break each booster loop at its output with the same probe as the main loop.

Each booster has a MIM cap on its output (85 fF on boostn, 100 fF on boostp) that puts its
crossing between about 20 and 65 MHz: above three times the closed-loop bandwidth (about 7 MHz), so
its doublet settles well inside a phase, and below the mirror poles of the booster itself. In boostp
the cap sits behind MZ, a 0.5u/1u NMOS with its gate on vdd, whose channel gives the loop a lead
zero near its crossing (see Stability). MZ carries no DC current, so it leaves the DC gain alone.

.. list-table:: OTA alone (``bench/ota_dc.sp``, real bias, outputs over +-0.2 V a side at vcm, schematic) and booster loops (``bench/stab.sp`` on the extracted core, with MZ)
   :header-rows: 1

   * - Corner
     - DC gain, centre / lowest
     - gm per input device
     - Tail V_DS
     - boostn UGF, PM
     - boostp UGF, PM
     - OTA and boosters
   * - typical
     - 88.0 / 86.8 dB
     - 1.09 mS
     - 0.28 V
     - 27.4 MHz, 65.4 deg
     - 42.0 MHz, 75.3 deg
     - 232 uW
   * - slow_cold
     - 87.2 / 83.4 dB
     - 1.22 mS
     - 0.16 V
     - 29.5 MHz, 67.7 deg
     - 50.9 MHz, 74.9 deg
     - 206 uW
   * - slow_hot
     - 82.0 / 73.7 dB
     - 0.87 mS
     - 0.23 V
     - 21.2 MHz, 68.7 deg
     - 29.1 MHz, 81.2 deg
     - 203 uW
   * - fast_hot
     - 88.6 / 87.9 dB
     - 1.00 mS
     - 0.40 V
     - 26.3 MHz, 62.9 deg
     - 35.1 MHz, 75.8 deg
     - 260 uW

The lowest gain over the swing is at least 73.7 dB at every corner, against 66 dB in the budget,
and the row ota_gain of signoff/menca.toml now holds it. Three budgets of the plan are still missed
and recorded here, although no row of the specification depends on them today:

- The tail does not hold its current down to 0.10 V: a copy of it at 0.10 V carries 80 to 81% of
  its current at 0.30 V at every corner. Its real V_DS is 0.16 V at slow_cold.
- Counted with the model's saturation voltages, the PMOS source and cascode need 0.038 V more than
  they have at slow_hot, 0.8 V out. The gain there is still 73.7 dB, because the boosted cascode
  tolerates a source at the edge of saturation.
- The OTA with its boosters draws 232 uW at typical against its 210 uW share. The power row is met
  (see the README) with the rest of the budget.

The first ``menca_ota`` was a plain folded cascode with a 40u/0.5u NMOS pair, 100 uA of tail and 75 uA PMOS sources,
so each folded branch carries 25 uA. Each bottom sink is split into a half on vbn and a half on cmc,
which halves the CM loop gain and leaves vbn a fixed floor. With ideal bias (characterisation decks
run outside CI, at the locked corners) it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm per input device
     - DC gain at 0.6 / 0.6 V
     - DC gain at 0.4 / 0.8 V
     - Tail V_DS
   * - typical
     - 1.03 mS
     - 59.1 dB
     - 55.8 dB
     - 0.28 V
   * - slow_cold
     - 1.17 mS
     - 57.4 dB
     - 43.1 dB
     - 0.16 V
   * - slow_hot
     - 0.84 mS
     - 53.1 dB
     - 38.0 dB
     - 0.23 V
   * - fast_hot
     - 0.93 mS
     - 60.4 dB
     - 58.3 dB
     - 0.40 V

gm meets the 0.67 mS budget at every corner, but the DC gain misses the 64 dB budget everywhere,
badly at the edge of the swing at slow_hot. Three causes show in the device characterisation: the
intrinsic gain of sg13_lv NMOS stays at 25 to 35 even at L = 2u; the input pair's output
conductance loads the folding node; and at 85 C each PMOS needs about 0.2 V before its output
resistance flattens, so source and cascode do not fit between 0.8 V and 1.08 V. That was the first
attempt on the gain row (see Gain error below). A lower output common mode was ruled out, because
in reset the OTA's input common mode equals its output common mode and the tail would starve, so
the second attempt boosted the cascodes, as described above.

CMFB and precharge
------------------

``menca_cmfb`` senses the output CM on cmc through two 150 fF caps and refreshes it from two 40 fF
caps that hold vcm - vbcm. Cs is Cc/4, so only a fifth of a CM error leaves each frame, and the
precharge must be right at every corner: cm_pre ties cmc to vbcm in menca_cmfb and both outputs to
vcm through two menca_tg cells in menca_network, while phi1 holds each Cs across output and cmc.
vbcm comes from its own replica of the vbn sink, pulled to vss in power-down. The cmc switch is a
0.3u NMOS with a half-size dummy on the inverted phase; the Cs switches are plain gates, because
their RC with Cs is under a nanosecond even at 17 kOhm.

The output switches were plain gates too (N 2u + P 4u) in the first circuit, on the same argument.
That missed the OTA: it wakes with cmc held at vbcm, which is not quite the level its CM sinks need,
so it pushes a current into the outputs that the switch must carry. At slow_cold a plain gate at
0.6 V is 17 kOhm, and the outputs sat 25 mV below vcm when cm_pre fell and were still moving; the
current they drew through Cc also lifted vbcm by 7 mV through the cmc switch. Cc thus started 32
mV short, and the output CM took about 20 frames to recover at 0.8 to 0.85 a frame. The first held
sample of the wake bench was 3.96 mV from the settled value (the row allows 4 mV), and the gain bench,
which reads its samples in the first six frames after the release, read the gain error 0.8 to 0.9
points low at slow_cold (2.2 to 2.5% against 3.0 to 3.3% since). With switch cells the outputs stand at vcm within 2 mV when cm_pre falls,
and vbcm has settled (a hand-run 3 us wake deck at slow_cold, outside CI). In the signoff run of the
README the first held sample lies within 1 mV of the settled value at every corner (``doc/wake.png``).

Bias
----

``menca_bias`` mirrors ibias into a 2.5 uA diode stack for each line. In this kit an NMOS finger's
current per um depends strongly on its width (a 5u finger carries 1.14 to 1.57 times the current per
um of a 1u finger, moving with the corner), so the NMOS replicas are made of 5u fingers at the OTA's
lengths, put in series to keep the current low. The cascode lines take their wide-swing margins from
rppd resistors (0.25 V below the NMOS cascode, 0.20 V below vdd for the PMOS one). The vbnc loop has
a zero-current state, so a start-up leg, enabled by pd, kicks it. The leg watches the ibias pin
itself: the input cascode M1c only takes ibias once vbnc is up, and until then the pin rises far
above the V_GS of M1. A 0.15u/10u NMOS on the pin pulls down a node held up by a 0.15u/5u PMOS,
and an inverter drives the kick devices that pull pmirror and vbpc low. Once running, the pin sits
at 0.35 to 0.47 V, the detector node at 1.02 to 1.26 V, and the kick below 1 uV at every corner.

Under this bias the OTA's PMOS sources and vbn sinks sit within 2% of plan at all four corners. The
block draws 16.9 uA plus ibias, 32.2 uW at typical (operating point of the block alone with
10 uA of ibias; 16.7 to 17.2 uA over the four corners).

A first start-up leg, a weak pull-up that a device on vbnc switched off, left a second state at
slow_cold: the operating point found the lines at 1.2 uA, and the AC benches of that corner read a
1 MHz crossing and 59 uV of noise from it. The pin detector removed it: at slow_cold the operating
point lands on the running state even from a nodeset placed on the dead one (vbnc 0.2 V, vbpc and
pmirror 1.0 V), and a transient started with vbnc at 0.1 V recovers (decks run by hand outside
CI). The bias_start bench gives 383 ns at slow_cold.

For the boosted OTA the bias gained two lines, vrefn (2.5 uA into an 80 kOhm rppd, about 0.22 V)
and vrefp (vdd less about 0.14 V across 52 kOhm), each pulled to its off rail in power-down. The
OTA's larger PMOS sources load vbp with 2.5 times the old gate area, and the wider tail runs at a
quarter of the old current density, so with the old feeds the bias took 550 to 705 ns to start
(signoff run on the extracted core). vbp is now fed with 5 uA and vbt with 1.17 uA into a stack
twice as wide, and every branch settles within 347 to 438 ns (signoff run of the README).

Layout
------

The core is drawn in Magic from the kit's device generators by the scripts in ``layout/``, and
``make layout`` runs ``layout/menca_core.tcl``. Each block has its own script of procedures that draw
it as a cell: ``menca_caparray.tcl`` the array, ``menca_cmfb.tcl`` the CMFB, ``menca_bank.tcl`` the
switch units (menca_tg, menca_rst) and the bank, and ``menca_amp.tcl`` the amplifier. ``draw.tcl``
holds the helpers that they share (shapes, vias, wires, pins, placing and clearing cells, the 5 nm
grid). ``menca_core.tcl`` sources them from its own folder, draws and saves the leaf cells, and then
places and wires them. The capacitor array sits on top, a switch bank under each half of it, the
amplifier (OTA and boosters) under the banks and the CMFB under the amplifier, with every port on
the bottom edge. The plus half is the minus half mirrored about the array's centre line, and each
line that crosses the signal pair (the bias lines, the phase buses, the supply straps and the
array's dummy tie) is drawn on both halves.

.. image:: layout.png

The array has 18 active units in three rows of six inside a ring of 22 dummies. Each row alternates
the minus and plus sides, so each unit's mirror image is its twin on the other side, and every
group's centroid (and that of the two C2 units) lies on the array's centre:

.. list-table:: Unit map, bottom row first (m/p side, group 0 to 3, f for C2)
   :header-rows: 0

   * - m3
     - p2
     - m3
     - p3
     - m2
     - p3
   * - m0
     - p1
     - mf
     - pf
     - m1
     - p0
   * - p3
     - m2
     - p3
     - m3
     - p2
     - m3

The virtual grounds run on TopMetal2 above the rows, one line per side, and leave on the outer
edges; the bottom plates drop through Metal4 tracks in the channels between rows to Metal3
collectors that run straight down into the switch banks. The virtual-ground wire reaches the
amplifier on Metal3 some 5 um from the output wire, and never beside it. The extracted coupling
from each output to its own virtual ground, both pieces of the output counted, is 0.12 fF (row
coupling of ``signoff/menca_core.toml``, read by ``bench/coupling.py`` from the extraction of the
split core), well under the 1 fF that would add 0.23% of gain error.

The loop benches break every loop inside the drawn core, so each break is a gap in the amplifier
with a label on each side, and menca_analog joins the two ports one level up. The gaps sit in the
channel under the PMOS cascodes, in the track of the net that the break splits: each OTA output
(ota_outp, with the drains) from the riser that takes outp to the banks and the CMFB, and each
cascode gate (ncas_p, pcas_p) from the riser of its booster's output (boostn_p, boostp_p, with the
booster's drains and cap). The two pieces share one track with a gap of about 0.4 um, so no piece
makes a detour. We label top_m, top_p and cmc as well, so that the AC benches can give them their
DC paths. For example, the stab bench feeds a voltage probe between ota_outp and outp, and the
transient benches see one outp net through menca_analog.

The drawn core passes the kit's DRC with no violation and matches its schematic in LVS (281
devices, 38 ports), and ``layout/rules.py`` finds no LU.b or wide-line spacing violation (the
farthest N+ lies 2.9 um from a substrate tie). Each block was checked the same way on its own before
it was placed.

The split of the single script into one script a block moved nothing. ``make layout_xor
REF=9aa6da5`` draws the core of 9aa6da5, the last commit with every block in ``menca_core.tcl``,
with that commit's own script in ``build/layout_ref/9aa6da5``, and ``layout/xor.py`` compares it
with ``build/layout/menca_core.gds``, both flattened from menca_core. The XOR is empty on all 35
layer/datatype pairs (35398 shapes in each file, 0 differing), and the 1836 labels match in text,
layer and position. On the split core DRC finds no violation and LVS matches 281 devices and 38
ports (``signoff run signoff/menca_core.toml --only drc,lvs``). The planted fault
c2_unit_wrong_side, now a patch of ``menca_caparray.tcl``, still fails LVS: top_m lacks one
cap_cmim top plate and top_p has one too many.

Bias layout
~~~~~~~~~~~

``layout/menca_bias.tcl`` draws menca_bias in Magic from the kit's device generators, and ``make
layout`` writes ``build/layout/menca_bias.gds``. Magic writes rppd without its EXTBlock, so
``layout/extblock.py`` adds it afterwards, 0.18 um around each resistor's poly (Rppd.d). The cell
is 114.85 x 89.70 um (10,302 um2).

A band on the left holds the pins, the Metal4 risers of the ports, the vss strap (Metal4), the vdd
strap (Metal5) and between them a column of the eight 100 fF MIM kickback caps, each with its
bottom plate on the rail that its line is clamped to in power-down. The device rows run to the
right of the band, with Metal3 routing channels between them. From the top they are the PMOS clamps, the pd inverter and the
start-up PMOS; the NMOS clamps and the start-up NMOS; the PMOS mirror copies; their cascodes; the
NMOS cascodes; the NMOS mirror copies; the line stacks with M5; and the four rppd strings.

Two sets of devices must match, and each is one row of single-finger units in common centroid
with a dummy at each end:

- The NMOS copies of M1 (M1, M2, M7, M19, M23), nine 1u/2u fingers. Every line current is a
  ratio to M1, and M2 sets pmirror, so M2 sits in the middle. M1's four fingers and M19's two are
  placed symmetrically about it, and M7 and M23 mirror each other. The order is D M1 M19 M7 M1 M2
  M1 M23 M19 M1 D, and the rings abut, so the fingers are 3.4 um apart.
- The PMOS copies of M3 (M3, M4, M10, M13, M16, M22), 21 fingers at L = 2u, which set the current
  of every line. Each device's fingers are symmetric about the centre, where the odd fifth finger
  of M10 sits. The order of the left half is D M22 M4 M10 M3 M13 M16 M3 M10 M4 M22, and the right
  half mirrors it around the centre's M10.

Each cascode row repeats its mirror row column by column, so every cascode finger stands over or
under its own copy and keeps the same neighbours, and the mid nets stay short. The trimmed
fingers of M10, M13 and M16 (0.97, 0.94 and 0.95 um) are narrower than the others, so in the P
rows the units stand on a common gate bar and each ring gets its own piece of rail. The line
stacks (M11 and M12, M14 and M15, M17 and M18) copy OTA devices that sit in another cell, so they
have no partner here, and neither have M5, the clamps and the start-up leg.

The rppd resistors are strings of equal straight segments jumpered on Metal1, and the schematic
holds the same strings: R1 has ten 19.4u segments, R2 and R3 eight 19.375u segments, and R4 four
25u segments. Each added segment brings two contact heads (140 Ohm at w = 0.5u), so R1 rises by
1.3%, R2 and R3 by 1.2% and R4 by 0.8%. With the segmented resistors the schematic's netlist
matched the old one in netgen (75 devices and 44 nets, once netgen had merged the 26 extra series
segments) and, device by device, in sizes and nets.

Ports are on the top edge, where the core's bias pins can be reached by straight wires. Positions
are given from the vrefp pin, and the core has vrefp to vbt at the same pitch on its bottom edge.

.. list-table:: Ports of menca_bias on the top edge
   :header-rows: 1

   * - Port
     - Layer
     - x from vrefp (um)
   * - ibias, pd, vbnc, vbpc
     - Metal3
     - -5, -4, -3, -2
   * - vrefp, vrefn, vbn, vbp, vbt
     - Metal3
     - 0, 1, 2, 3, 4
   * - vbcm
     - Metal3
     - 29.4
   * - vss
     - Metal4, 2 um wide
     - 6.5
   * - vdd
     - Metal5, 3 um wide
     - 23.5

Nets that stay inside the block get their Metal4 risers among the devices, next to the elements
they join. The start-up leg and the pd inverter face each other across the first channel, so fed,
kick and pdb never leave it, and pd only runs out to its pin. MK6 stands under MK5, and MK2 turns
its drain to the left, so fed's track is 8.4 um long and sits in the channel's top slot, away from
the pd and pdb tracks. Note that fed is the slowest node of the detector, because MK1 charges it
with well under a microamp.

The cell passes the kit's DRC with no violation and matches its schematic in LVS (101 devices, 12
ports), and ``layout/rules.py`` finds no LU.b or wide-line spacing violation (the farthest N+ lies
1.74 um from a substrate tie). ``signoff/menca_bias.toml`` runs startup_bias on the extracted
bias, with the OTA and its boosters as schematic loads, because they are drawn only inside the
core's amplifier.

.. list-table:: startup_bias on the extracted bias (signoff run of signoff/menca_bias.toml)
   :header-rows: 1

   * - Corner
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Start-up (ns, at most 500)
     - 372
     - 342
     - 417
     - 414

Most of the start-up is not the kick itself but what it leaves behind. At fast_hot the kick is on
from about 45 to 70 ns after release, and the lines are running by 100 ns. A strong kick, though,
overdrives every PMOS copy while pmirror is held low, so vbt and vbnc overshoot and then creep back
through their diode stacks for some 250 ns. Until vbt is back, the OTA's tail takes too much of the
source current, the folding nodes ramp up slowly, and the boosters only engage at 350 to 400 ns,
which kicks vbp, vbn and vbcm once more. MK3 is therefore a weak 0.3u/1u stack. It pulls pmirror
to 0.46 V instead of 0.10 V at fast_hot, the overshoot is smaller, and the boosters engage 37 ns
earlier. MK4 keeps its size, because vbpc's overshoot hardly matters.

The start-up work went through these attempts (startup_bias on the extracted bias, ns):

.. list-table::
   :header-rows: 1

   * - Attempt
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Before: MK3 2u/0.5u stack, fed 6.0 fF of wiring
     - 401
     - 366
     - 451
     - 455
   * - 1: MK6 and MK2 moved under MK1 and MK5, fed 5.6 fF
     - 401
     -
     -
     - 454
   * - 2: as 1, and MK3 a 0.3u/1u stack (fed 5.5 fF)
     - 372
     - 342
     - 417
     - 414

The layout alone gained almost nothing, because most of fed's load is the devices on it. Dropping
every wiring capacitor on fed from the extracted netlist only gave 445 ns at fast_hot. Narrowing
MK3 also lowers its leakage from pmirror in power-down, and the pd bench at fast_hot reads 0.794 uA
on vdda (0.800 uA before). The running supply current is unchanged to within 2 nA at typical.

Failures met on the bias layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - KLayout DRC found V1.c1 and M2.c1 at gate exits, rail vias and rppd heads
     - Vias drawn as 0.26 um squares on 0.16 um Metal1, and Metal2 leaving a rail via on one side,
       so no pair of opposite sides had the 0.05 um endcap over the whole via edge
     - Vias with 0.05 um on two opposite sides: 0.3 x 0.26 um at rails and bar exits, 0.46 x 0.21
       um on rppd heads and narrow strips
   * - M1.b on the 0.15u devices (MK1, MK2, MK6)
     - Under 0.3u of width the generator sets the contacts 30 nm further from the gate and the gate
       pads 10 nm further out than the script assumed
     - Unit geometry by width class, and the strip's Via1 on a pad beside the strip
   * - M1.d on the Via1 pads of the 0.3u strips and on the dummies' 0.46 um gate pads, M2.d and
       M3.d at the rails' via stacks
     - Pads below the minimum area
     - Wider pads, the dummies' pads grown to 0.6 um, 0.4 um stack vias
   * - startup_bias read 480 ns at typical on the first extraction (388 ns on the schematic)
     - Every riser stood in the band, so pmirror carried 128 fF of wiring and fed 52 fF
     - Risers of inner nets among the devices, then the start-up leg moved across the first channel
       (fed 6 fF); 401 ns at typical
   * - KLayout DRC found M1.b at MK6 when its gate left through the ring's side
     - On a 0.15u unit the strip's Via1 pad sits outside the strip, where the side exit's gate bar
       runs
     - MK6 keeps its pad exit, and S6 stands left of it, so no pdb element lands above MK6's gate

Macro
-----

The macro menca is one layout of the drawn core, the drawn bias and the sequencer's routed block,
drawn by ``layout/menca.tcl`` and built by ``make macro`` into ``build/layout/menca.gds`` with
Magic's LEF abstract ``build/layout/menca.lef``. The script reads the three GDS files with ``gds
readonly true``, so each block goes out exactly as its own build wrote it, and it reads their pins
from the Tcl that ``layout/pins.py`` writes from the core's and the bias's labels and from the PINS
of the flow's DEF. Nothing in it is routed by a tool: every wire is a straight piece that the
script places.

The core keeps its own coordinates, and a channel of 24 Metal2 tracks (0.8 um pitch) runs under
its bottom edge. The bias hangs under the channel from its own pins, which sit at the core's pitch,
so vrefp, vrefn, vbn, vbp, vbt and vbcm drop straight down on Metal3. The sequencer stands left of
the bias, turned a quarter turn anticlockwise so that the flow's outputs face the core, inside a
1 um ring of p+ substrate ties on vssa. Each of its outputs rises on Metal3 to its own track and
climbs into the core's pin. Where a riser would pass within a space of another net's column, the
script gives the riser the lower track, so no two Metal3 pieces of different nets meet. The core's
sin0 and phi2 pins each go to their own pin of the routed block, which holds them as one net. vdda
(Metal5) and vssa (Metal4) run as straps under the channel from the core's pins to the bias and to
a strip left of the ring, and down that strip to the bottom edge. The sequencer's ground leaves its
TopMetal2 ring under the block and joins the vssa rail there, and its vddd ring drops on TopMetal1
to the edge. The analog part, the standard cells and the ring tap one p-substrate, so vssd is
joined to vssa inside the macro and the macro has one ground pin (``spice/menca.spice``, which
places menca_core and menca_bias itself, because menca_analog's typed wire loads are drawn wires
here).

The macro is 294.9 um wide and 445.1 um tall (0.131 mm2, height 1.51 times the width), against
245.5 by 297.7 um for the core alone. The sequencer's block (114 um square) pushes the left edge
49 um past the core's. Every port lies on the bottom or the left edge:

.. list-table:: Ports of the macro, from its lower left corner
   :header-rows: 1

   * - Port
     - Edge
     - Layer
     - Position (um)
   * - vdda, inn, vcm, vssa
     - bottom
     - Metal5, Metal3, Metal3, Metal4
     - x = 1.5, 3.6, 4.4, 6.5
   * - vddd
     - bottom
     - TopMetal1
     - x = 32.0
   * - gain0, gain1
     - bottom
     - Metal3
     - x = 52.5, 57.5
   * - outp
     - bottom
     - Metal3
     - x = 130.5
   * - ibias, outn, inp
     - bottom
     - Metal3
     - x = 248.3, 250.8, 279.6
   * - clk, pd, ready, sample
     - left
     - Metal2
     - y = 139.5, 138.7, 137.9, 137.1

The supply pins are 3 um wide and the others as wide as their wire (0.3 um, gain 0.2 um). The
LEF gives each pin its direction, vdda and vddd USE POWER, vssa USE GROUND and the analog signals
USE ANALOG, and with ``lef write -hide`` one obstruction a layer covers the rest.

``signoff run signoff/menca_macro.toml`` checks the macro together with the core and the bias. The
macro passes the kit's DRC with no violation, LVS matches 1596 devices (1214 in the standard cells,
281 in the core, 101 in the bias) and its 15 ports against ``spice/menca.spice``, whose sequencer is
the routed cells with their transistors from the kit, and the LEF check finds every pin on its own
net's metal and no metal outside a PIN or OBS. The planted fault vddd_strapped_to_vdda, a TopMetal1
strap from vddd's ring to the vdda rail, fails LVS with the ports vdda and vddd shorted, because the
sequencer's n-wells are apart from the analog part's.

pd_macro runs ``bench/pd_macro.sp`` on the macro's extraction: two copies asleep with ibias
stopped, the clock parked low in one and high in the other, and each supply's current averaged
from 50 to 60 us.

.. list-table:: pd_macro, extracted macro, worse clock level (CI run of the README, after the bias generator's start-up change)
   :header-rows: 1

   * - Corner
     - Total (uA)
     - vdda (uA)
     - vddd (uA)
   * - typical
     - 0.050
     - 0.023
     - 0.028
   * - slow_cold
     - 0.013
     - 0.003
     - 0.010
   * - slow_hot
     - 0.083
     - 0.061
     - 0.022
   * - fast_hot
     - 1.667
     - 0.794
     - 0.873

The event netlist's stand-ins drive the core's pins, so the wire between a flip-flop and the core
was missing from every transient bench. ``bench/seq_wires.py`` takes every capacitor on each output
net in the macro's extraction, less those on the same net in the extractions of the core and the
bias, which the benches simulate already, and writes them to ground in
``build/events/menca_seq_wires.spice``. It finds each block's port on the macro's net through the
block's instance in ``spice/menca.spice``, so the bias's pd counts as bias_pd and the core's sin0 as
phi2. ``bench/seq_events.py`` includes that file in menca_seq_events, and ``make events`` extracts
the three with ``signoff extract signoff/menca_macro.toml``, so the event netlist now needs the
macro's LVS to pass. The loads run from 8.7 fF (sin1) to 29.4 fF (bias_pd), 26.7 fF on phi1, and
23 fF on each of sample and ready up to the macro's edge. With these loads the whole bench at
typical gives the same held samples as without them, 239.69 to 239.71 mV.

The whole run of ``signoff/menca_macro.toml`` takes 3.8 minutes of CPU (1 m 57 s on two workers).
pd_macro costs most of it, 30 to 40 s of ngspice at each corner on the extraction of 1596
transistors and its wiring, then DRC of the three layouts (31 s), LVS and the extraction (11 s
each) and the fault, whose LVS alone runs again (10 s). ``make macro`` adds 5 s of Magic and ``make
events`` 10 s of extraction.

Failures met on the macro
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - LVS refused a SPICE level built on menca_analog
     - menca_analog's typed wire capacitors are ideal elements, which LVS takes as undrawable
     - ``spice/menca.spice`` places menca_core and menca_bias itself
   * - LVS refused the routed cells of ``build/netlist/menca_seq.spice``
     - Its 0 V source that keeps sin0 apart from phi2 for the benches is an ideal element too
     - ``make macro_netlist`` writes a copy without the source, and menca.spice ties both ports
       to phi2
   * - M3.b (0.21 um) between phi1a's riser and its own column, 0.13 um apart
     - The track order keeps risers from other nets' columns only
     - A Metal3 bar fills the gap on the shared track
   * - The first floorplan kept a 60 um place for the bias right of the sequencer, 50 um from the
       core's bias pins
     - The drawn bias is 115 by 90 um, with its pins at the core's pitch
     - The bias hangs under its pins and the sequencer moved left, past the core's edge
   * - pd_macro without the bias took 136 s at typical and failed every stepping of its operating
       point, and a supply ramp from 0 V with uic stopped on a 1.25e-18 s step
     - The core's bias lines floated
     - With the bias in place, dynamic gmin stepping converges and a corner takes
       31 to 35 s

Stability
---------

``bench/stab.sp`` breaks each loop with Tian's probe (a voltage and a current injection at the
same point, in two copies of the circuit) and holds the switches in each phase with plain levels.
The main loops are broken between the OTA outputs and outp, outn, in the reset phase (unity feedback
through the reset switch) and in the amplification phase at 18 dB, differentially and in common
mode. Each booster loop is broken between the outp side's booster output and its cascode gate, in
amplification. Every copy places the drawn core (``bench/loop.spice``), so the extracted capacitance
of the outputs, the virtual grounds and the booster nodes is in every loop. The bias generator
stays a schematic. The virtual grounds get 10 MOhm from the load side of the break, and cmc a servo
to the level the switched CMFB settles to, through 10 MOhm.

.. list-table:: Loop margins on the extracted core with MZ (``signoff sim`` of stab at each corner on the core of commit 29676eb)
   :header-rows: 1

   * - Corner
     - DM, reset / amplification
     - CM, reset / amplification
     - boostn
     - boostp
   * - typical
     - 72.8 deg at 37.4 MHz / 91.2 deg
     - 100.6 / 93.1 deg
     - 65.4 deg at 27.4 MHz
     - 75.3 deg at 42.0 MHz
   * - slow_cold
     - 75.7 deg at 41.2 MHz / 93.4 deg
     - 111.6 / 93.4 deg
     - 67.7 deg at 29.5 MHz
     - 74.9 deg at 50.9 MHz
   * - slow_hot
     - 73.2 deg at 27.4 MHz / 90.0 deg
     - 101.9 / 92.7 deg
     - 68.7 deg at 21.2 MHz
     - 81.2 deg at 29.1 MHz
   * - fast_hot
     - 67.8 deg at 35.2 MHz / 88.6 deg
     - 99.3 / 94.2 deg
     - 62.9 deg at 26.3 MHz
     - 75.8 deg at 35.1 MHz

The row stability_boost of ``signoff/menca.toml`` holds the worse booster at 60 deg at every corner.
boostn at slow_hot crosses at 21.2 MHz, just above three times the closed-loop bandwidth; on the
schematic it crossed at 24.3 MHz, and the extracted wiring on its output takes the rest.

Until this bench placed the drawn core, it built the loop from the leaf schematics and
``menca_network``, so no extracted capacitance reached the nodes where the loops close. On the
extracted core, before MZ, the reset loop lost 0.6 to 0.8 deg (69.8 deg at typical, 63.2 at
fast_hot) and the booster crossings fell by 2 to 4 MHz. The boostp loop at ff, -40 C, 1.32 V
(bcs) read 54.3 deg at 59.1 MHz, against 54.7 deg on the schematic, short of its 60 deg budget: its
mirror poles sit close above the crossing when the devices are fast and cold, and a larger cap would
have pushed the crossing at slow_hot under the floor. The fix is a lead zero. The options were
compared in a copy of the stab deck on the extracted netlist, cut down to the booster probes, outside
CI. Cutting it dropped the corner's parameters that signoff appends, so it ran at 1.2 V and the
input common mode of 0.6 V, and its figures only rank the options against its own baseline of
56.1 deg at ff, -40 C. An ideal 10 or 20 kOhm in series with the cap gave 63.0 and 66.4 deg. Shorter
NMOS mirrors (2u/1u, 1.5u/0.75u) gave 59.2 and 60.5 deg, and 8u PMOS mirrors 58.9 deg. The zero is
an NMOS channel rather than a poly resistor, because the drawn amplifier's generator and router
place it like every other device, and because its channel sits at the cascode gate's level, which
follows vdd as its gate does, so its V_GS changes little with the supply. MZ of 0.5u/1u gave 67.3 deg in that deck (78.4 deg
at ss, 85 C against 64.7 deg without it). The stab bench on the drawn core then gave 67.3 deg at
64.5 MHz at ff, -40 C, 1.32 V and the table above. The zero also lifts the reset loop by 3 to 5 deg, because the boostp doublet sat near its crossing.
On the core with MZ the settle and gain benches (one run each at typical and slow_hot, 18 dB)
give a settling error of 0.0005% and 0.0098% and a gain error of 0.106% and 0.158%. The CI run of
the README, without MZ, gave 0.0005% and 0.011% of settling there, and 0.106% and 0.158% as the
worst gain error over the four codes, so the doublet left in the phase is no larger.

Noise
-----

``bench/noise.sp`` runs .noise on the drawn core in the amplification phase at 18 dB, weights the
output density with the CDS transfer 4 sin^2(pi f T) over the 260 ns between the two samples,
integrates it and refers it to the input through the ideal gain of 8. The kT/C of the virtual
ground is added, doubled in power for the two samples. Its capacitance comes from an AC run on a
second copy of the drawn core in the deck (``bench_vg`` in ``bench/loop.spice``), with the reset
switch open, C1 on the held inputs, C2's free plate on vcm and the outputs held at vcm. The deck
drives the two virtual grounds in antiphase at 1 MHz and reads the whole capacitance of each
(c_total) and C1 from the input (c_input) from the currents, so a capacitance across the two sides
counts twice, as it does for a differential charge. The figure is an estimate, because ngspice has
no periodic noise analysis.

.. list-table:: Noise estimate on the extracted core (``signoff sim`` of noise at each corner on the core of commit 29676eb)
   :header-rows: 1

   * - Corner
     - c_total / c_input
     - Circuit
     - kT/C doubled
     - Total
   * - typical
     - 3.898 / 3.219 pF
     - 72.0 uVrms
     - 55.8 uVrms
     - 91.1 uVrms
   * - slow_cold
     - 4.259 / 3.537 pF
     - 59.1 uVrms
     - 46.8 uVrms
     - 75.4 uVrms
   * - slow_hot
     - 4.257 / 3.538 pF
     - 83.2 uVrms
     - 58.0 uVrms
     - 101.4 uVrms
   * - fast_hot
     - 3.540 / 2.900 pF
     - 93.0 uVrms
     - 64.5 uVrms
     - 113.1 uVrms

The first deck typed the capacitances in: 9 units of 401 fF, 132 fF of extracted wiring, 20 fF of
the open reset switch and 25 fF of OTA gate, 3.786 pF at every corner. The measured c_total is
3.898 pF at typical and follows the MIM corner (3.54 to 4.26 pF), so the kT/C share now moves with
the corner as well.

Crossings
---------

Before the corners were taken as closed, each block's shortest bench ran once, outside CI, at the
crossings that the specification's ranges allow beyond the four locked corners: ff at -40 C and
1.32 V (stability), ff at 85 C and 1.08 V (headroom and gain), and the passives against the
transistors (ff with res and cap at wcs, ss with them at bcs, cold and hot). ``bench/crossings.toml``
carries these corners on top of ``signoff/menca.toml``, with the input common mode at 0.65 V at ff
with 1.32 V and 0.55 V elsewhere. The table comes from its ``signoff sim`` runs of stab, settle,
bias_start and ota_dc, and of gain at 18 dB, on the drawn core with MZ (stab, settle and gain on the
extraction, ota_dc and bias_start on the schematics, the bias generator a schematic throughout).

.. list-table:: Crossing runs (``signoff sim bench/crossings.toml``, core of commit 29676eb)
   :header-rows: 1

   * - Corner
     - ota_gain
     - stab DM / CM
     - boostn / boostp loop
     - startup
     - settling
     - gain error, 18 dB
   * - ff, -40 C, 1.32 V, bcs
     - 93.4 dB
     - 71.6 / 93.8 deg
     - 61.1 / 67.3 deg
     - 357 ns
     - 0.0017%
     - 0.094%
   * - ff, 85 C, 1.08 V, bcs
     - 76.9 dB
     - 65.3 / 94.0 deg
     - 64.5 / 78.2 deg
     - 417 ns
     - 0.0036%
     - 0.162%
   * - ff, 85 C, 1.32 V, wcs
     - 89.6 dB
     - 75.0 / 94.2 deg
     - 65.5 / 76.4 deg
     - 436 ns
     - 0.0037%
     - 0.103%
   * - ss, -40 C, 1.08 V, bcs
     - 82.6 dB
     - 68.5 / 93.2 deg
     - 65.1 / 73.4 deg
     - 349 ns
     - 0.0009%
     - 0.128%
   * - ss, 85 C, 1.08 V, bcs
     - 73.5 dB
     - 65.4 / 92.5 deg
     - 66.3 / 80.7 deg
     - 418 ns
     - 0.0030%
     - 0.199%

Every row of the specification and every loop budget holds at every crossing. The ff, 85 C, 1.08 V
case that gave 3.0 to 3.4% of gain error with the plain folded cascode gives 0.16%. Two things are
worth keeping from the earlier runs:

- The first crossing runs, with stab still on the leaf schematics and without MZ, found the boostp
  loop at ff, -40 C, 1.32 V crossing at 64 MHz with 54.7 deg, short of the 60 deg budget of the
  booster loops. On the extracted core it read 54.3 deg at 59 MHz. The lead zero of MZ (see
  Stability) gives 67.3 deg at 64.5 MHz there, and lifts the reset loop from 68.1 to 71.6 deg.
  The lowest booster margin at the crossings is now boostn's 61.1 deg at ff, -40 C.
- The OTA's DC bench found no operating point at the two ss corners with bcs passives with 100 Gohm
  node shunts in the first runs, and converged with 1 Tohm. In the runs above it converged with
  100 Gohm at both and gave the same figures (82.6 and 73.5 dB).

Bench timing
------------

The schematics leave AS, AD, PS and PD at 0, which makes the kit's sg13_lv subcircuits compute them
from the width. One printed operating point of a 2u/0.13u NMOS at 0.6 V gives AS = AD = 0.68 um^2,
C_jd = 0.66 fF and C_js = 0.81 fF, so the junctions are simulated.

A 1 us slice of the whole circuit, from the release, took 41 s with ngspice's default step limit
(equal to the 0.2 ns print step), 14 s with 1 ns and 7 s with 5 ns. With a 5 ns limit the held
samples of three frames agree with the 0.2 ns run within 10 uV, so the transient benches first ran
with a 5 ns limit. Runs longer than four frames then stopped now and then at a frame start on a
6e-21 s step ("timestep too small", blamed on the ADC switch or on vdda), at slow_cold and typical
alike. ngspice's sw model for the ADC switch, with a hysteresis of 0.1 V or none, failed in this way;
so did a smooth conductance on 200 ps control edges and on the buffered sample, trapezoidal
integration, abstol 1e-10, reltol 1e-3 and itl4 = 50. A 2 ns limit, or chgtol 1e-16, ran the same
deck through. Every transient bench now runs with a 2 ns limit and the ADC model is a smooth
conductance on sample with about 1 ns edges (the raw edge of the bench frame then, the ADC's own
input now), which the signoff run of the README ran through,
each 2.8 us gain run (35 to 42 s). The power-down bench, which has no edges, runs with 1 us.

Every deck's run log holds ngspice's analysis time, which the README's bench-time table takes,
and ``.ci/run`` prints its own CPU time (user plus system) when it ends. The CI runs on clean clones
went from 40 minutes (commit 29d83e0, on the six of eight cores left to it) to 34 minutes (b8fcc5d,
eight free cores; caparray_group_short then reran the model's 16 gain runs two at a time, 12 of the
34 minutes), 25 minutes (06d8ad6, the fault aimed at model_error) and 14 minutes with 86
core-minutes of CPU (7f02c53). With the sequencer as events in every transient bench, its
transistor run in power, pd at two clock levels and the loop benches on the extraction, the run of
7917e1f took 139.5 core-minutes, against the 150 that let CI land within 120 minutes on two cores.
The drawn bias, its configuration and the macro's (DRC, LVS, its LEF, pd_macro and the fault)
brought the run of 4bf9481 to 143.3 core-minutes in 23 minutes of wall time, and the same tree
took 153.9 core-minutes in a second clean run (2e2a117, docs only), so the time of a run varies by
7% on this machine. Two runs were shortened without touching what they measure: the gain deck
takes one zero-input sample instead of two (both read the same to within a microvolt), which also
shortens the model bench's 16 transistor runs of the same deck, and the wake bench takes ten held
samples instead of sixteen, because after the first they move by microvolts at every corner (at
typical 399.522, then 399.538 to 399.554 mV over the other fifteen). The model bench's 16 gain
runs still repeat the gain bench's, because benches share no results. With both cuts the run of
7499765 took 142.8 core-minutes in 23 minutes, although ngspice's own time in most benches ran
higher than in the run of 4bf9481 (offset 1167 s against 1072 s, whole 381 s against 333 s), while
gain fell from 1414 to 1250 s and wake from 847 to 649 s.

The clean run of 653835d, whose tree differs from 7499765 in documents alone, passed but took 290.4
core-minutes in 48 minutes of wall time. bias_start at typical, run alone on the otherwise idle
machine after it, took 44 s of ngspice time against 19 to 20 s in the run of 7499765, so the decks
ran about 2.2 times slower on the machine of that run. At that speed CI would need about 145
minutes on two cores, past its 120, and the 150 core-minutes are met only on a machine as fast as
the one that ran 7499765.

Sequencer
---------

menca_seq (``rtl/menca_seq.sv``) is one 5-bit counter with the phase registers as the rest of its
state. The release of pd passes one flop and then bias_pd, which is the second synchroniser flop, so
bias_pd falls on the second clock edge. bias_pd holds the counter in reset, so the counter starts on
edge 3 and always holds the frame cycle that has just begun. It starts at 8, so it passes 7 once
during the bias wait, where cm_pre falls on edge 27, and reads 13 on edge 32, where the first frame
starts at its reset phase. The first sample rises on edge 44 and is held on edge 55.

We do not decode ranges of the count. Each phase edge is one compare of the count and the phases
follow each other, so the next-state logic stays small:

.. list-table:: Phase edges, by the count before the edge
   :header-rows: 1

   * - Edge
     - Condition
   * - phi1 and phi1a rise (cycle 13), the code may load
     - count = 12
   * - phi1a falls (cycle 23)
     - count = 22 and cm_pre low
   * - phi1 falls (cycle 24)
     - one cycle after phi1a
   * - sample, phi2 and ready rise (cycle 0)
     - count = 24 and phi1 low
   * - sample falls (cycle 11)
     - count = 10
   * - phi2 falls (cycle 12)
     - one cycle after sample

phi1 stays high all through the wake, so the first frame is the first time that phi1 is low when the
count reaches 24. Every output is a flop, and sin and sri are registered from the next cycle's
phase and the loaded code, so no decode glitch reaches a switch. Group 0 is enabled at every code.
sin0 is the same net as phi2 (the netlist joins the two ports with a 0 V source), and its flop is
sized up to a dfrbpq_2 for both loads. sri0 has its own flop, because no flop that resets to 1 may
drive two ports' loads (see Power-down leakage), and ``flow/netlist.py`` fails if any output is
driven by anything other than the Q or Q_N pin of a flop.

The gain bits pass two flops each and a third register holds the previous value. The code is loaded
at the edge that starts cycle 13 only when the last two synchronised values agree, and all through
the wake wait, so the first frame starts with the latest stable code. The self-checking bench
(``bench/seq_bench.sv``) expects each code change on exactly the fourth rising edge after its last
bit moves. Icarus has no metastability, so a sequencer with one synchroniser flop missing passed an
old-or-new check and was only caught by that exact latency.

The stock OpenROAD flow (``flow/run.sh``, about 60 s on 2 cores) runs with the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty and a 5% derate. pd and gain are asynchronous, so the SDC
takes them as false paths. seq_flow reads 0 route violations, 3.228 ns of setup slack (slow) and
0.130 ns of hold slack (fast), and no decap cell among 94 placed cells and 1119 fill cells
(``signoff sim signoff/menca.toml seq_bench seq_reset seq_flow``, which also gave 0 failures and 0
unknown outputs). ``flow/netlist.py`` writes the routed cells as a subcircuit on vddd and vssd (1214
transistors) and checks every instance's pins against the kit's own pin order.

Power-down leakage
~~~~~~~~~~~~~~~~~~

The sequencer stays powered in power-down, and at fast_hot (ff, 1.32 V, 85 C) it and the analog part
each draw about half of the power-down current. The pd bench runs two copies of the rig, one with the
clock stopped low and one with it stopped high, and reports the worse total. Clock low is the worse
one by about 30 nA, all of it in the sequencer.

``bench/pd_table.py`` splits that current. It takes the deck of a pd run, gives every cell of the
routed sequencer and every block of the analog part its own 0 V meter in the supply, runs it and
sums the meters by cell type and by block (the clock-low copy; run pd with ``--schematic`` so that
the core's blocks are there to split). The meters add up to the bench's own vddd and vdda figures
within 2 nA. The two tables come from such runs at fast_hot on the schematic core, with the
routed sequencer on its transistors.

.. list-table:: Sequencer leakage at fast_hot, clock stopped low (nA)
   :header-rows: 1

   * - Cells
     - Routed netlist of commit 7f02c53 (143 cells)
     - Routed netlist now (94 cells)
   * - flip-flops, held in reset
     - 588.5 (29)
     - 601.9 (28)
   * - clock tree buffers (buf_1)
     - 53.6 (9)
     - 29.8 (5)
   * - buffers on the reset nets
     - 17.9 (3)
     - 11.9 (2)
   * - inverters
     - 107.9 (25)
     - 48.8 (13)
   * - other gates and tie cells
     - 326.0 (77)
     - 187.4 (46)
   * - total
     - 1093.9
     - 879.8

.. list-table:: Analog leakage at fast_hot, schematic core (nA)
   :header-rows: 1

   * - Block
     - Before
     - Now
   * - PMOS cascode boosters (2)
     - 385.1
     - 385.1
   * - reference switches (16 units)
     - 122.6
     - 122.6
   * - NMOS cascode boosters (2)
     - 96.4
     - 96.4
   * - bias generator
     - 55.8
     - 38.6
   * - OTA
     - 45.8
     - 45.8
   * - input switches (16 units)
     - 36.7
     - 36.7
   * - virtual-ground reset (2)
     - 30.9
     - 30.9
   * - C2 switches (4 units)
     - 19.9
     - 19.9
   * - output precharge switches (2 units)
     - 15.3
     - 15.3
   * - CMFB
     - 9.6
     - 9.6
   * - total
     - 818.1
     - 800.8

A flop leaks about 20 nA held in reset (dfrbpq_1) and a dfrbp_1 about 24 nA, against 1 to 10 nA for a
gate, depending on its input state (an inv_1 1.4 nA with its input low and 4.7 nA with it high).
The cuts made on the sequencer:

1. One counter runs the bias wait, the CM wait and the frame, and the phases are their own state
   (Sequencer, above). The two state bits went, and the gates and inverters fell from 102 to
   59.
2. ``flow/dff_map.v`` maps each register that resets to 1 to a dfrbp_1 with its output on Q_N,
   and the others to dfrbpq_1. The flow had put an inverter behind each of those flops.
3. Only the smallest drive of each gate may be used (DONT_USE_CELLS in ``flow/config.mk``). The
   first netlist had inv_4, nand2_2 and nor3_2 cells that leaked 6 to 9 nA each.
4. The counter register holds the count XOR its reset value, so it resets to 0, and the release
   flop stores the inverted level, so neither needs a dfrbp_1.
5. The ports are not buffered and the clock tree is of buf_1, as before. The tree has 5 buffers in
   the last run and had 9 in some earlier ones (8 leaves of 3 or 4 sinks). A sink cluster larger
   than 8 is capped by the Liberty fanout of 8, and -sink_clustering_levels changed nothing.
6. The gain synchroniser is reset by bias_pd and the other registers by pd, so the 27 reset pins
   are split over two nets that need four drivers in all, one buffer fewer than before.

Two ideas made it worse and were undone. A gain synchroniser without a reset leaked 24 nA more,
because a flop out of reset sits in a leakier state. A sri0 merged with phi1 made the flow buffer
phi1, because a dfrbp_1 may drive 0.3 pF and the SDC loads each port with 0.2 pF.

The bias generator leaked most through its pd clamps, which are on through the whole sleep. An on
device's gate leaks about 6 nA/um^2 at fast_hot (taken from the change when the seven NMOS clamps
shrank). The single start-up pull-downs MK3 and MK4 leaked as well, with the full supply across
them.
The clamps are now 0.3u/0.13u, MK3 and MK4 are stacks of two, the pd inverter has L = 0.5u and the
kick pull-down MK6 is 0.15u wide. bias_start is unchanged within 2 ns (438.6 ns at fast_hot,
349.6 ns at slow_cold) and wake still reads 1.1 us at both corners (signoff sim at fast_hot and
slow_cold, schematic bias, extracted core). The NMOS clamps are driven by bias_pd, so their smaller
gates also took 9 nA off vddd.

The PMOS cascode boosters are the largest block. In power-down their tail device (8u/1u, gate on
vbt at 0 V) sits with about 1.1 V across it, because the input on vrefp (at vdd) stays on. Pulling
vrefp to vss and vrefn to vdd in power-down instead, tried on the bench deck, raised the analog
part to 896 nA, because the booster input on the OTA's fold node then stays on. The drawn boosters
are not changed here. On a copy of the bench deck with the boostp tail as two 8u/0.5u devices in
series the boostp pair fell from 385 to 182 nA and the analog part from 818 to 615 nA; that run
measured the leakage only, and the booster's gain and loop were not checked.

pd_current at fast_hot is now 1.679 uA against the 2 uA limit: 0.799 uA analog and 0.880 uA from
the sequencer (``signoff sim signoff/menca.toml pd -j 2``, extracted core, schematic bias, routed
sequencer on transistors; clock stopped high 1.646 uA). The other corners read 0.050 uA (typical),
0.013 uA (slow_cold) and 0.083 uA (slow_hot). The whole run took 2 minutes of CPU. The budget of
1.5 uA in all and 0.7 uA for the sequencer is missed after the three recorded attempts, which gave:

.. list-table:: pd_current at fast_hot through the attempts
   :header-rows: 1

   * - Attempt
     - Sequencer
     - Analog
     - Total
   * - Start (commit 7f02c53)
     - 1.092 uA
     - 0.816 uA
     - 1.908 uA
   * - 1. Counter and phases as state, flop map, smallest drives (cuts 1 to 3; schematic core)
     - 0.920 uA
     - 0.817 uA
     - 1.737 uA
   * - 2. Counter offset, sin0 on one dfrbpq_2 with phi2 (cut 4; schematic core)
     - 0.892 uA
     - 0.817 uA
     - 1.710 uA
   * - 3. Bias generator off-state paths, shared reset fanout (cut 6)
     - 0.880 uA
     - 0.799 uA
     - 1.679 uA

The analog share now holds its 0.8 uA. The sequencer cannot reach 0.7 uA with 28 flops at 20 to 25
nA each (0.60 uA), which leaves less than 0.1 uA for the clock tree, the reset net and the logic.
A total of 1.5 uA would need the boostp tail change above in the drawn core (about 0.2 uA) as well.

Power-down entry
~~~~~~~~~~~~~~~~

pd is asynchronous and may rise in any cycle of the frame. If it cuts an amplification phase short,
the ADC must never take the truncated sample as valid, so ready has to fall before sample can. In
the first routed sequencer both flops were cleared by pd at once, and the order of the two edges
came down to which reset-to-Q path was faster. Now sample's asynchronous clear is pd and not
ready, so sample can only fall once ready has fallen. ready is high whenever sample is, so the same
clear holds sample low through the whole sleep, and both are still flops.

seq_bench enters power-down in every cycle of the frame at three points of the cycle (37 of its
107 entries fall in an amplification phase) and keeps its checks on sample's falling edge while pd
rises. Two registers cleared together fall in the same time step of a zero-delay simulation, so the
bench watches both orders: it fails if sample falls while ready is still high, and if ready falls
after sample has already gone low. The RTL with both flops cleared by pd fails 37 times, once for
every entry in an amplification phase, and so does a sequencer whose sample is cleared by pd alone.
An entry on the very edge that ends a phase cuts nothing short, and the bench then takes the phase
as whole.

On the routed cells, ``make pd_entry`` runs the transistor netlist of the sequencer alone
(``bench/pd_entry.sp``: 0.2 pF on every output, as in the SDC) from a release into the first frame
and raises pd 7 ns after edge 49, in the middle of the first amplification phase:

.. list-table:: make pd_entry (signoff sim bench/pd_entry.toml), routed sequencer on transistors
   :header-rows: 1

   * - Corner
     - ready falls after pd
     - sample falls after pd
     - ready ahead of sample
     - ngspice time
   * - fast_hot
     - 0.64 ns
     - 1.29 ns
     - 0.65 ns
     - 213 s
   * - slow_cold
     - 1.32 ns
     - 2.88 ns
     - 1.56 ns
     - 241 s

The run was made once on the final netlist and is not part of CI.

Simulation time with the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed sequencer on its transistors makes the whole circuit about sixteen times slower to
simulate. Its flip-flops switch on every clock edge, so the step shrinks 100 times a microsecond,
and every PSP device is evaluated at every step. A 1.27 us slice from the release (release, wake
and one frame) took 780 s with a synthesised sequencer of 1300 transistors, against about 38 s a
microsecond for the analog part with the bench frame. The sequencer alone took 315 s a
microsecond (8917 Newton iterations for 1726 accepted steps in 0.4 us, 16.5 ms an iteration). With
the sequencer in every transient bench, the 246 us of simulated time in a CI run (faults left out)
would need more than 40 hours of one core. We tried three ways to speed it up:

1. reltol 1e-3 (3 times fewer steps on the sequencer alone).
2. trtol 50 (2.2 times faster on the sequencer alone).
3. Trapezoidal integration gave 1.6 times on the sequencer alone, and ngspice's bypass option
   changed nothing, because the OSDI devices are evaluated at every iteration. Even the best of
   these leaves about 20 hours.

On the whole circuit with the routed sequencer at typical, 0.1 to 0.4 us after the release (the
bias start and 15 clock cycles, six runs sharing eight cores), the Sparse solver took 184 s, KLU
156 s, KLU with trtol 20 121 s and KLU with reltol 1e-3 81 s. The benches with the sequencer use
KLU, which changes no tolerance; the looser tolerances would change every figure against the
benches of CI, so they are not used. In make seq_check below, the whole bench with the sequencer
(3.78 us) took 2532 to 2764 s at the four corners, 11 to 12 minutes a microsecond, so the 246 us of
a CI run would still take about 47 hours of one core.

Why the runs stopped
~~~~~~~~~~~~~~~~~~~~

The first runs with the routed sequencer stopped nearly every time on a 2.5e-21 s step with vdda
named as the trouble node, at the release or at a later clock edge, with gear integration and the
default tolerances, with chgtol 1e-16 and with trapezoidal integration (the first make seq_check,
all eight runs, and the power bench in CI at 1.0 us after 31 minutes). The cause was the bench's
clock, not the circuit. We cut the deck of the whole bench at slow_cold down in steps (scratch runs
on that deck, 0.52 us each):

- With the analog part cut off from the sequencer (bias_pd from a source, the phases held), the
  whole circuit still stopped at 500 ns, on a rising clock edge. vdda is only the first node that
  ngspice checks.
- The sequencer and the bench rig alone, with no analog part, stopped at 160 ns, the third rising
  edge, naming vddd; at typical at 0.96 us and at slow_hot at 0.98 us. reltol 1e-3, vntol 10 uV,
  itl4 200, gmin 1e-10 and abstol 1e-10 each stopped it at the same 160 ns edge, and a 100 pF
  capacitor on each supply or a 1 aF shunt on every node (cshunt) did not help.
- Shifting the clock by 13.7 ps moved the stop with the edge (160.014 ns).
- The same clock written out as a PWL with its corners listed ran the sequencer alone through
  0.52 us, and the whole circuit with KLU past 140 ns, where it had stopped with KLU, and past
  500 ns, where it had stopped with Sparse.

The clock was a periodic PULSE, whose corners ngspice works out from the period at each edge; at
some rising edges it could not take the step after the corner. We did not trace this in ngspice's
source. ``bench/clock.py`` writes the clock as one PWL of 300 listed cycles shifted to the
release (``bench/clock.spice``, 6 us, longer than every deck that uses it). The bench frame's phi2
and sample are periodic PULSE sources too, with a 500 ns period; the stops at a frame start in
Bench timing may have had the same cause, which is not tested.

Runs with the sequencer on its transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the routed sequencer on its transistors a microsecond of the whole circuit takes 7 to 12
minutes of one core, so CI runs it that way only where its own current is the figure: in pd at
every corner, and for the vddd share of power at typical (below). Every other transient bench runs
its logic as events. Before the events, the transient benches took their phases from a hand-typed
bench frame, and ``make -j3 seq_check`` ran the whole circuit, its wake-up and power with the
sequencer on its transistors outside CI:

.. list-table:: make -j3 seq_check of 2026-12-26 (commit cc4adb6): extracted core, bias schematic, routed sequencer on transistors, KLU
   :header-rows: 1

   * - Corner
     - whole_seq: six held samples at 18 dB, vid 30 mV
     - wake_seq: first held sample after the release
     - power_seq: 2 MS/s, 18 dB, full-scale sine
   * - typical
     - 239.69 to 239.71 mV, 6 good (2674 s)
     - 1.1 us; held samples 399.52 to 399.55 mV (3519 s)
     - 324.2 uW: 266.8 uW analog and ibias, 57.3 uW from vddd (2197 s)
   * - slow_cold
     - 239.32 to 239.33 mV, 6 good (2764 s)
     - 1.1 us; 399.15 to 399.16 mV (3615 s)
     - typical only
   * - slow_hot
     - 239.19 to 239.23 mV, 6 good (2618 s)
     - 1.1 us; 398.91 to 398.95 mV (3422 s)
     - typical only
   * - fast_hot
     - 240.02 to 240.08 mV, 6 good (2532 s)
     - 1.1 us; 399.84 to 399.88 mV (3368 s)
     - typical only

The nine runs shared eight cores and took 61 minutes in all; the times in brackets are ngspice's
own. Every held sample of whole_seq is within 7 uV of the same sample of the whole bench on the bench
frame in the CI run of the README (commit 29d83e0; typical 239.689 and 239.715 mV for the first and
sixth),
so the bench frame followed the sequencer as far as the held samples show. function (at least 6
good samples) and wakeup (at most 2 us) hold with the routed sequencer at every corner, and power
with its share is 324.2 uW against the 400 uW limit. The sequencer draws 57.3 uW from vddd, inside
its 60 uW budget share; ``make seq_spice`` gave 65.0 uW with its outputs unloaded on the earlier,
larger netlist.

The sequencer as events
~~~~~~~~~~~~~~~~~~~~~~~

Every transient bench of CI (gain, settle, offset, wake, whole, whole_codes and the analog part of
power) runs the routed sequencer as events. ``make events`` compiles the flow's final Verilog
(``6_final.v``) with Icarus on the kit's cell models, inside the wrapper ``bench/seq_events.sv``, and
ngspice runs it through d_cosim (``ivlng``) with one input vector (run, pd, gain) and one output vector.
Icarus 13 refuses the kit's ``sg13g2_stdcell.v`` (an ``ifnone`` on an edge-sensitive path), so the
build makes a copy without the ``ifnone`` lines, whose paths then hold unconditioned, and compiles it
with ``-gspecify`` and ``sg13g2_udp.v``. Every path delay in the kit's models is 0, and the 28
flip-flops all sit two buf_1 stages from clk, so no register sees its neighbour's new data on the same
edge. The first sample is held 1.1 us after the release, and the held samples of whole at typical and
slow_cold (and at slow_hot and fast_hot) match those of whole_seq on transistors (above) to the
0.01 mV given there. The RTL is not used anywhere in these benches.

The 50 MHz clock is made inside the wrapper while the deck holds run high, so the analog matrix only
sees the sequencer's output changes. A deck sets the release of pd, when the clock runs and the gain
pins. Settle stops the clock in cycle 10 of two frames for 1780 ns to stretch their amplification
phases to 2 us. d_cosim passes each output change on 3 ns after the clock edge, so the clock starts
3 ns early and the phases keep the old frame's grid (first amplification phase at trel + 880 ns).

``bench/seq_events.py`` reads ``6_final.v`` at build time and places, for each output net, kit cells on
their transistor netlists on vddd that stand in for the last stages of its routed driver, fed by
the events through a 100 ps ramp. The gates inside the sequencer that the net also feeds hang on it as
kit cells too, and the nets that the flow merged stay one net (sin0 is phi2). A driver or a pin that
the table below does not know stops the build, and ``flow/netlist.py`` already fails on any output
that is not a flop's Q or Q_N.

.. list-table:: Stand-ins for the routed drivers (the flow's netlist of this commit)
   :header-rows: 1

   * - Routed driver
     - Outputs
     - Stand-in
     - Why
   * - Q of sg13g2_dfrbpq_1
     - sin1 to sin3, sample, ready
     - inv_1, then inv_1
     - the flop ends in two inverters of 0.74/1.12 um
   * - Q of sg13g2_dfrbpq_2
     - phi2 (and sin0)
     - buf_2
     - the flop ends in 0.64/1.0 um, then 1.48/2.24 um, exactly buf_2's two stages
   * - Q_N of sg13g2_dfrbp_1
     - bias_pd, cm_pre, phi1, phi1a, sri0 to sri3
     - inv_1
     - Q_N is one inverter of 0.74/1.12 um from the flop's inner node
   * - Q of sg13g2_dfrbp_1
     - none in this netlist
     - inv_1, then inv_1
     - as for dfrbpq_1

d_cosim starts every output at 0 and ngspice takes its operating point there, so the outputs that are
high in the sleep state (bias_pd, cm_pre, phi1, phi1a, sri) leave the wrapper inverted. The bridge
of each output gives its stand-in the sense that it needs: behind two inverters a sleep-high output
is inverted back, and behind the single inverter of a Q_N it is not. The operating point is then
the sleep state, as it was with the bench frame.
Before this, every phase was low at the operating point and reached the sleep state 3 ns later, which
cost the whole bench 150 time points (6244 against 6094) and left the wake bench starting away from
the sleep's DC state.

The gain bench at typical and code 3 took 74.9 s of ngspice's time on the bench frame and 93.3 s with
the events, 1.25 times as long, each run alone on an idle core (4035 and 6202 time points). Its held
samples moved by at most 5 uV and the gain error read 0.1058% against 0.1059%. The extra time points
gather at the phase changes.

The edges that a switch sees were compared at slow_cold by the two runs and the comparison that
``make seq_edges`` makes. It runs the wake and the first amplification phase with the sequencer on
its transistors (``bench/edges_seq.sp``, 1.17 us) and with the events (``bench/edges.sp``), and
fails where an edge differs by more than 20%. The table is from the run on the final netlist, where
phi1a comes from Q_N of a dfrbp_1 (``make seq_edges``, 2026-12-26); on the earlier netlist, with
phi1a behind an inv_1, the edges agreed within 0.6%.

.. list-table:: 10-90% edges at slow_cold, ``make seq_edges`` (extracted core, bias schematic)
   :header-rows: 1

   * - Edge
     - Sequencer on transistors
     - Events and stand-ins
     - Difference
   * - sin3 rising (cycle 0)
     - 2008 ps
     - 2007 ps
     - -0.03%
   * - sin3 falling (after cycle 11)
     - 1470 ps
     - 1467 ps
     - -0.2%
   * - phi1a falling (cycle 23)
     - 1476 ps
     - 1460 ps
     - -1.1%
   * - phi1a rising (cycle 13)
     - 1623 ps
     - 1613 ps
     - -0.6%

The edges are set by the routed driver's last stage and the core's load on the net (four switch units
on sin3), which the stand-ins share, so the ramp that feeds them hardly shows.

The offset spread grew with the events: 3 sigma about the mean read -0.19 to +0.15 mV (sigma
0.058 mV) on the first event netlist, where the bench frame gave -0.10 to +0.09 mV, and -0.12 to
+0.12 mV on the final netlist (the CI run of the README), still far inside +-2 mV. The switches now
see the routed drivers' edges, which are slower than the bench frame's buf_2 edges; we have not
traced how much of the change that explains.

The circuit fault booster_refs_swapped, planted by hand in a copy of this commit, left 0 good samples
in whole at typical (``signoff sim``), so function still catches it.

The wake bench now sleeps 2 us before the release instead of 20 us. It starts from the sleep's DC
state, and the 18 us more took 9,000 steps at the 2 ns limit. Its held samples at typical, 399.52 to
399.55 mV, are those of wake_seq with the sequencer on its transistors after 20 us of sleep.

Power counts every supply. The power bench is a command (``bench/power.py``) that runs
``bench/power.sp`` with the events for vdda and ibias (priced at vdd, which makes it), averaged over
four frames after ready, and then ``bench/power_seq.sp`` with the sequencer on its transistors,
driving the whole circuit (extracted core, bias schematic), for vddd over the first frame after ready.
The stand-ins' own vddd in the analog run (4.5 uW) is printed and not added. ``signoff sim`` at
typical gave 332.3 uW on the first event netlist: 262.8 uW from vdda, 12.0 uW from ibias and 57.5
uW from vddd. On the final netlist, with 94 cells, the CI run of the README gave 325.2 uW, of which
50.4 uW from vddd; the analog run took 62 s of CPU and the sequencer's 447 s. The earlier power
row read 266.7 uW, with ibias priced at its pin and no vddd.

.. list-table:: Event benches, ``signoff sim`` on the first event netlist, before the leakage cuts (extracted core, bias schematic), one run at a time on an otherwise idle core, ngspice's own time
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Seconds a run
   * - gain
     - typical, code 3
     - gain error 0.1058%
     - 93
   * - gain
     - slow_hot, codes 0 to 3
     - gain error 0.109 to 0.158%
     - 67 to 74
   * - gain
     - slow_cold and fast_hot, code 3
     - gain error 0.106% and 0.127%
     - 78 and 85
   * - settle
     - typical
     - 0.00065%
     - 79
   * - settle
     - slow_hot
     - 0.0108%
     - 59
   * - settle
     - slow_cold and fast_hot
     - 0.0014% and 0.0020%
     - 72 and 68
   * - offset
     - typical, 30 samples
     - 3 sigma -0.19 to +0.15 mV
     - 30 to 47
   * - wake
     - typical
     - 1.1 us
     - 203
   * - wake
     - slow_hot
     - 1.1 us
     - 180
   * - wake
     - slow_cold and fast_hot
     - 1.1 us
     - 207 and 216
   * - whole
     - typical
     - 6 good, 239.69 to 239.71 mV
     - 85
   * - whole
     - slow_cold
     - 6 good, 239.32 to 239.33 mV
     - 75
   * - whole
     - slow_hot and fast_hot
     - 6 good, 239.19 to 239.23 and 240.02 to 240.08 mV
     - 75 and 75
   * - whole_codes
     - typical
     - 16 good
     - 177
   * - power
     - typical
     - 332.3 uW
     - 74 and 548
   * - model
     - typical, code 3
     - 0.00068 dB
     - 78 (its gain run)

Model
-----

The real-number model (``model/menca_amp.sv`` behind the sequencer in ``model/menca.sv``) runs in
Icarus. The charge on each virtual ground is stored when phi1a opens, which is where CDS takes the
OTA's offset out. In the amplification phase the output solves the charge balance of the enabled
and parked C1 groups, C2, the output-to-virtual-ground coupling and the summing-node parasitic
against the OTA's finite gain. 1/A is a parabola through the centre gain and the gains at the two
ends of the 0.8 V differential swing, so the gain falls where the boosters run out of headroom. The
output moves towards that value in 0.5 ns steps with the closed-loop time constant
C_Leff/(beta gm), limited to the slew rate I_tail/C_Leff. Nothing happens until T_BIAS after
bias_pd falls and T_CM after cm_pre falls, and the outputs sit at vcm while cm_pre is high.

Every run of the command benches model and model_hd3 takes the parameters from its own block runs
at its corner: the OTA's DC sweep (``bench/ota_dc.sp``, read as it is, with the tail current and
the input and output capacitances added after its operating point), an AC run of the array's
groups and C2 from the array's schematic (``bench/model_caps.sp``), the bias start-up
(``bench/model_bias.sp``) and the CM loop's crossover (``bench/model_loop.sp``, T_CM is seven of
its time constants). The wiring on the virtual grounds and outputs is read from the extracted core.
The transistor gain is a run of ``bench/gain.sp`` itself, read at run time, so model and gain
bench can never drift apart.

.. list-table:: Model parameters from the block runs (model_hd3 runs)
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - C1 groups (fF)
     - 402.5, 402.3, 804.7, 1609.5
     - 442.3, 442.0, 884.2, 1768.5
     - 442.5, 442.2, 884.6, 1769.3
     - 362.8, 362.5, 725.2, 1450.4
   * - C2 (fF)
     - 402.5
     - 442.2
     - 442.4
     - 362.7
   * - summing-node parasitic (fF)
     - 240.8
     - 243.2
     - 240.2
     - 242.2
   * - A at the centre, at +-0.4 V (dB)
     - 88.0, 86.8
     - 87.2, 83.4
     - 82.0, 73.7
     - 88.6, 87.9
   * - gm (mS)
     - 1.086
     - 1.224
     - 0.874
     - 1.000
   * - tail current (uA)
     - 109.3
     - 96.6
     - 102.7
     - 121.1
   * - time constant (ns)
     - 15.1
     - 14.4
     - 20.3
     - 15.1
   * - T_BIAS, T_CM (ns)
     - 383, 188
     - 346, 139
     - 415, 228
     - 437, 228

The model's gain matches the transistors within 0.0026 dB at every code and corner (slow_hot and
fast_hot are the worst, 0.0021 to 0.0026 dB). At code 0 the model first read 0.04% low, because
the extracted wiring from each virtual ground to the other side's plates was counted as grounded.
Such a capacitance now takes from the matching capacitor and counts twice on the summing node. The
model's typical time constant, 15.1 ns, agrees with the 14.7 ns of the amplification loop's 10.9
MHz crossover (one run outside CI).

model_error runs the same block runs and the model alone, with no gain run of the whole circuit, and
prints the model's own gain error against C1/C2, the largest magnitude over both signs. It gives
0.060 to 0.098% at typical and 0.171% at worst (slow_hot, 18 dB; CI run of commit 06d8ad6),
close to the transistors' gain_error. A run takes about 15 s against about 100 s for model, so the
planted slip in the array's script (caparray_group_short, 12.5% at 18 dB) is aimed at it.

The model's HD3 comes only from the curvature of the OTA's gain, so it is optimistic about the
switches and pessimistic inside the swing, where the parabola overstates the fall. model_hd3 gives
-106.2 dBc at typical, -94.6 at slow_cold, -79.9 at slow_hot and -111.5 at fast_hot, 64 samples of a
0.8 Vppd sine at 18 dB. Two records on the model's typical defaults are too long for CI.
``make model_linearity`` gives gain errors of -0.069% (code 0), -0.094% (code 1) and -0.100% (codes 2
and 3) and an end-point INL of 0.00075% of 0.4 V. ``make model_spectrum`` takes 2048 samples of a
100.6 kHz sine at 0.799 Vppd and gives HD3 -106.2 dBc, THD -106.2 dB and SINAD 106.2 dB.

Failures met
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The output common mode sat at 0.36 V in reset and the gain error was 2.9% at typical
     - The bias still had the first unit table while the OTA had moved to longer sinks, so the vbn
       half of each sink took more than the PMOS sources gave
     - The bias was rebuilt to the OTA's table; gain error 1.45% at typical
   * - Replicas drawn at the table's unit widths gave the OTA's NMOS 13 to 48% more current
     - Current per um depends on the finger width
     - Replicas of 5u fingers in series, PMOS replicas width-trimmed
   * - No bias start-up at the slow corners after both generator feeds were cascoded
     - vbnc waited on vbpc and vbpc on vbnc
     - Start-up leg enabled by pd, and one device pulls vbpc low until vbnc rises
   * - A second, nearly dead bias state at slow_cold, which the AC benches of that corner took
     - The start-up leg sensed vbnc, which a slightly running loop lifts far enough to switch the
       leg off
     - The leg senses the ibias pin, which stays high until the input cascode takes all of ibias
   * - The output CM started 25 to 30 mV off after a wake at slow_cold and took about 20 frames
       to recover
     - Plain-gate output precharge switches (17 kOhm) against the waking OTA's CM current
     - The output precharge uses two switch cells (bootstrapped then, transmission-gate units
       since)
   * - The wake measurement took the eighth held sample as settled while the slow corners still
       moved 0.25 mV a frame
     - Eight samples were too few, and nothing checked that the last ones had stopped moving
     - Sixteen samples; the settled value is the last sample plus the geometric remainder of the
       last two steps, which must be under 0.4 mV or the run fails
   * - Transient runs stopped at a frame start on a 6e-21 s step
     - The 5 ns step limit (see Bench timing)
     - 2 ns limit; a smooth ADC switch conductance on 1 ns control edges
   * - A first boost cap leaked 46 mV/us at fast_hot
     - The recharge PMOS at L = 0.13u and a single pull-down device
     - Recharge PMOS at L = 0.5u and a stacked pull-down, 7.5 mV/us
   * - The amplification loop gain read 0.7 at 1 kHz in the stab bench
     - cmc sees only capacitors, so the AC operating point of the CM loop was undefined, and the OTA
       sat far from its output CM
     - A bench servo gives cmc the level the SC CMFB settles to, through 10 MOhm
   * - A 1 TOhm DC path for the virtual ground in the AC benches lost the operating point, and
       1 GOhm still left the virtual ground 0.3 V below the output at slow_cold (noise read 272 uV)
     - The path formed a divider with ngspice's gmin, then with about 0.3 nA of leakage on the node
     - 10 MOhm, whose corner near 4 kHz is far below every crossing and where the CDS transfer is
       under 1e-4
   * - The reset loop read 36 deg of margin at 175 MHz at slow_hot, where typical gave 88 deg
     - The AC operating point holds every closed switch in its leaked state, so the C1 bottoms and
       the reset short barely conducted and the virtual ground no longer loaded the OTA
     - The AC benches fed the switch cells from the level of a fresh bootstrap (vdds); the
       transmission gates need no such feed
   * - With 10 MOhm the amplification loop gain rose with frequency below 30 kHz and stayed under 1
     - The DC path returned from the OTA side of the break, so it closed a loop that the probe did not
       break
     - The DC path returns from the load side
   * - The noise run stopped on a shorted voltage source
     - The deck tied both ends of a loop-breaking probe to one node
     - The probe ends are separate nodes
   * - The wake runs at slow_cold, then at typical, stopped with "timestep too small" at the ADC
       switch
     - The ngspice switch followed the buffered sample net, whose edge it could not resolve
     - The switch follows the raw sample edge, 0.1 V of hysteresis; XSPICE's aswitch also ran, but
       three times slower and with 0.2 mV of jitter on the held samples
   * - The slow_cold transients failed their operating point
     - Powered down at -40 C, many nodes are held only by junctions
     - 1 TOhm from every node to ground (ngspice rshunt), under 1 nA in all
   * - Transient benches ran five times slower than needed
     - ngspice limits the step to the print step unless told otherwise
     - A 5 ns limit, checked against 0.2 ns on the held samples; later 2 ns (see below)
   * - A reset PM of 47 deg in the OTA's first cut
     - PMOS cascodes at L = 1u lowered the folding pole
     - L = 0.7u
   * - PMOS sources in triode with 73 uS of output conductance
     - V_SD of 0.166 V
     - V_SD of 0.2 V and longer sinks and cascodes
   * - A cross-coupled pair on the folding nodes latched at slow_cold
     - The negative conductance is not robust over corners
     - Dropped
   * - The DC sweep of the OTA with ideal boosters hung or gave false points
     - Clamped and unbounded ideal boosters have several DC solutions
     - The OTA was characterised with the real boosters only
   * - 55 dB at the edge of the swing at slow_hot with the first boosters
     - vrefp at vdd - 0.22 V left the PMOS cascode 0.06 V at 0.8 V out
     - vrefp at vdd - 0.14 V (52 kOhm)
   * - The boostn loop had 36 deg at 88 MHz
     - The NMOS cascode gate alone loaded the booster, so it crossed above its own mirror poles
     - A MIM cap on the booster output, 85 fF in the end
   * - The boostp loop crossed at 17.5 MHz at slow_hot
     - 175 fF of gate on 80u PMOS cascodes
     - Cascodes of 40u/0.5u
   * - Then 64.7 dB at the edge of the swing, with the boostp input pair at 0.05 V
     - The PMOS diode loads of boostp took 0.51 V
     - 12u/0.5u loads and a longer NMOS mirror; 75 dB at the edge
   * - Then boostp crossed at 63 MHz with 38 deg
     - The crossing moved above the booster's mirror pole
     - 100 fF on its output and a 3u/1.5u mirror; 61 to 68 deg
   * - bias_start took 550 to 705 ns
     - vbp drove 2.5 times the gate load from 2.5 uA, and vbt had a quarter of its old current
     - vbp fed with 5 uA and vbt with 1.17 uA into a stack twice as wide; 347 to 438 ns on the schematic
   * - The OTA DC bench found no operating point at slow_cold
     - reltol 1e-6 in the deck
     - vntol 1e-10 and abstol 1e-15 instead
   * - pSD.i and pSD.j at the switch and CMFB devices
     - Without the gate contact on the ring side the generator brings the ring's implant too close to the gate ends
     - Both gate contacts stay; the spare ones are joined into a bar large enough for the Metal1 minimum area
   * - Bank LVS found 104 nets against 44
     - Magic's getcell aligns a cell's bounding box, which for the switch unit starts 0.12 um below its origin
     - Cells are placed by their boxes, read before placing
   * - LU.d at the 12 um fingers of the amplifier's PMOS
     - Ring contacts on one side only leave more than 6 um of NWell tie without a contact
     - The PMOS rings are contacted top and bottom, the widest on every side but the gate's
   * - M4.b in the amplifier after the boostn cap grew from 65 to 85 fF
     - The two caps' via stacks moved to 0.6 um apart
     - The boostp cap moves right to keep its stack 1.6 um from the other
   * - The circuit fault c2_return_swapped was no longer caught
     - It patched the schematic of the core, which the benches no longer simulate once the core is extracted
     - The circuit fault now swaps the booster references on the core's instance in menca_analog, which stays a schematic
   * - The sequencer bench found 93,043 failures on the first RTL, the first being bias_pd still
       high on the second edge after the release
     - bias_pd was a third register behind the two-flop release synchroniser, so the first sample
       was held on edge 56
     - bias_pd is the second synchroniser flop and the bias wait counts from 1; first sample on
       edge 55
   * - A sequencer with one gain synchroniser flop left out passed the bench
     - Icarus has no metastability, and the bench accepted the old or the new code at any load
     - The bench expects each change on exactly the fourth rising edge after the last bit moves
       (120 failures for the same slip)
   * - The model's own copy of the OTA's DC deck lost its operating point at slow_cold
     - The copy lacked the tail replica devices of the deck, so its convergence path differed
     - The model reads ``bench/ota_dc.sp`` at run time and adds its reads after the operating point
   * - The model read 0.04% low at code 0 only
     - The extracted wiring from each virtual ground to the other side's plates was counted as
       grounded
     - Such a capacitance takes from the matching capacitor and counts twice on the summing node
   * - The routed netlist could not be written to SPICE (an inverter with no output)
     - The clock tree's dummy load cells have their output open
     - An open output gets a net of its own; the tree is now built without dummy loads
   * - pd_current 2.21 uA at fast_hot once the routed sequencer was in the bench
     - The sequencer leaked 1.39 uA, with port buffers and a buf_4 clock tree
     - No port buffers, a buf_1 tree, area mapping and a two-bit state register (1.09 uA, 1.91 uA in
       all)
   * - Every whole-circuit run with the routed sequencer stopped on a 2.5e-21 s step at the release
       or at a later clock edge, with vdda named as the trouble node, whatever the integration
       method or tolerances
     - The bench's clock, a periodic PULSE: ngspice could not step past some of its rising edges,
       with the sequencer alone too (Why the runs stopped)
     - The clock as one PWL of listed corners, written by ``bench/clock.py``
   * - The first event runs stopped with "time reversal in Icarus Shim VPI" at cycle 13 of every
       frame
     - d_cosim passed outputs on 100 ps after the clock, inside a step that ngspice had already taken;
       d_cosim then cut the step, and where ngspice cut it further back than the change, Icarus
       could not go back in time
     - A 3 ns delay, longer than every deck's 2 ns step limit, so no output falls inside a taken
       step; the clock starts 3 ns early to keep the phases on the frame's grid
   * - With the events, the operating point had every phase low instead of the sleep state
     - d_cosim starts every output at 0
     - The outputs that are high in the sleep state leave the wrapper inverted, and each bridge gives
       its stand-in the sense it needs
   * - ``make -j3 seq_check`` stopped in the OpenROAD flow on a missing floorplan SDC
     - The flow's make inherited the parallel make's job server, so its steps raced
     - ``flow/run.sh`` runs the flow's make without the parent's make flags
   * - stab and noise saw none of the extracted capacitance where the loops close, and noise typed
       132 fF of wiring by hand
     - Both built the loop from the leaf schematics and menca_network, because the drawn core
       offered no point to break a loop
     - Each break is a gap inside the drawn core with a port on each side, joined in menca_analog;
       both benches place the drawn core, and noise measures its virtual ground's capacitance
   * - The boostp loop had 54.3 deg at ff, -40 C, 1.32 V (bcs) on the extracted core
     - Its mirror poles sit close above the crossing when the devices are fast and cold
     - A lead zero: MZ, a 0.5u/1u NMOS with its gate on vdd, in series with the 100 fF (67.3 deg)
   * - The pcas_p gap did not fit in its track
     - MP3's gate column came up 0.08 um from the riser of boostp's cap
     - The booster output has a riser of its own, 1.5 um beside the cap's
   * - With MZ drawn, LVS found outp open and DRC found V3.b under the amplifier
     - MZ added two tracks, so the amplifier grew 1.2 um, while the core's output wire and straps
       stood at typed heights
     - The core reads the output pin's height from the amplifier, and everything under the amplifier
       hangs from its bottom edge
   * - With the output split at the break, the coupling row would have read only the network's piece
     - bench/coupling.py summed the capacitance of the net outp alone
     - It sums both pieces of each output (0.12 fF)
   * - phi1 came from an inv_2 and every other output that sleeps high from an inv_1 behind its
       flop
     - The flow maps a flop that resets to 1 as a dfrbpq_1 with inverters around it
     - Our own flop map (``flow/dff_map.v``) takes those outputs from Q_N of a dfrbp_1, and
       ``flow/netlist.py`` fails on any output not driven by a flop
   * - Synthesis stopped with the flop map ("dffs with async set or reset are not supported"),
       then on unmapped $not cells
     - The flow finds the cells that dfflegalize may use with a pattern that reads only a plain
       module name, and ``~`` in a map makes a word-level gate after logic mapping has run
     - Module names without the backslash, and generic $_NOT_ gates
   * - A buf_8 drove sin0 from phi2 (43 nA in power-down), later a buffer drove phi1
     - Synthesis puts a buffer between two ports on one net, and the flow upsized it for both
       loads; a dfrbp_1 may drive 0.3 pF and the flow does not use dfrbp_2
     - No port buffer from synthesis (SYNTH_INSBUF = 0), phi2 and sin0 on one dfrbpq_2, and sri0
       on a flop of its own
   * - The gain synchroniser without a reset raised the sequencer's leakage by 24 nA
     - A flop out of reset sits in a leakier state than one held in reset
     - The synchroniser keeps its reset
   * - seq_bench failed once after sample's clear was taken from ready
     - pd rose on the very edge that ends an amplification phase, and the bench counted that
       whole phase as cut short
     - On a clock edge the bench takes the phase that the edge begins
   * - vrefp pulled to vss and vrefn to vdd in power-down (tried on the bench deck) raised the
       analog leakage from 818 to 896 nA
     - The booster tail leaks through whichever input stays on, so turning one input off did not
       starve it
     - Not adopted (Power-down leakage)
   * - With the drawn bias, ota_dc at slow_hot and fast_hot ran for more than ten minutes a run
       and stalled CI in the model's block runs too
     - The bench's ideal CM servo was unbounded, so ngspice also found a false operating point
       with both outputs near 0.06 V and the CM sinks' gates at -10.6 V (the schematic bias had
       printed the OTA's current from that point as well). The sweep's first point then found no
       convergence and fell back on a transient
     - The servo is held between the rails. The operating point now has the outputs at 0.593 V
       and cmc at 0.12 V at fast_hot, and the run takes 5 s

Gain error
----------

The gain error row (1.5%) was met only at typical and fast_hot by the first circuit, with the OTA's
DC gain as the main share of the error (see Amplifier). The attempts are recorded here.

1. Folded cascode as above, bias rescaled: typical 1.42 to 1.45% over the four codes, fast_hot
   1.39 to 1.42%, slow_cold 3.0 to 3.3% and slow_hot 6.7 to 7.4% (signoff run of the first circuit, schematic). The
   slow corners were read 0.8 points lower before the output precharge used switch cells, because
   the gain bench then took its samples while the output CM was still recovering (CMFB and
   precharge, above).
2. Gain-boosted cascodes (Amplifier, above), transmission-gate switches, the drawn core: 0.067 to
   0.158% over every code and corner on the extracted core (signoff run of the README), slow_hot at
   18 dB the worst. The row is met with a margin of nearly ten times; what is left is the booster's
   finite loop gain at the edge of the swing and the parasitic capacitance of the virtual ground.
