Design notes
============

These notes keep the reasons behind the first transistor-level circuit and every failure met while
building it, each with its cause and fix. Figures name the run or deck that made them. Every figure
here comes from schematic netlists (xschem leaves with the estimated wire loads of menca_core); no
layout exists yet.

Switches
--------

The switch sweep came first, because a transmission gate at vcm is the first risk of the plan.
``bench/tg_sweep.sp`` sweeps the on-resistance of an N 2u + P 4u gate from 0.35 to 0.85 V against
its length at typical, slow_cold and slow_hot, and measures the gate capacitance per um. ``make
plots`` redraws ``doc/tg_sweep.png`` from it.

.. image:: tg_sweep.png

At slow_cold the gate peaks at 17 kOhm with L = 0.13u, right at the 0.55 V input common mode of
that corner. The NMOS conducts best per um at L = 0.65 to 0.8 um (reverse short-channel effect) and
the PMOS at 0.18 um, but the best plain switch with 50 fF of gate still reaches only 1.8 kOhm (a lone
PMOS at 0.6 V). No length meets the 1 kOhm budget of the input and C2 switches, so every main-path
switch uses the fallback of the plan: an NMOS whose gate is bootstrapped to V(a) + about 0.87 vdd.
With a boosted gate the shortest length gives the most conductance per fF, so the switch is
2u/0.13u.

``menca_tg`` is one cell for every main-path position. While it is open, its 96 fF boost capacitor
charges to vdd; when it closes, the bottom plate is lifted onto ``a`` and the top plate drives the
gate. ``a`` must face the driven node (the mixer input, vcm or the OTA output), because it sets the
gate level and recharges the bottom plate at every closing (about 58 fC at 0.6 V). Measured on the
xschem netlist of the cell alone:

.. list-table::
   :header-rows: 1

   * - Corner
     - R_on at 0.4 / 0.6 / 0.8 V
     - Gate at a = 0.6 V
     - Charge into 0.4 pF at 0.6 V
     - Droop, clk held high
   * - typical
     - 449 / 483 / 520 Ohm
     - 1.65 V
     - -2.3 fC
     - 0.77 mV/us
   * - slow_cold
     - 602 / 673 / 757 Ohm
     - 1.57 V
     - -2.1 fC
     - 0.23 mV/us
   * - fast_hot
     - 416 / 436 / 457 Ohm
     - 1.72 V
     - -2.5 fC
     - 7.5 mV/us

M1 presents about 4 fF of gate, far inside the 50 fF budget. Between drain, gate and source no
device sees more than 1.58 V at fast_hot. Counted to the substrate, the boosted gate reaches 1.99 V
at fast_hot with ``a`` at 0.85 V (gate to bulk of M1 and M2, drain to bulk of the pull-down cascode,
and the wells of the two PMOS on the boost node). That is inherent in a boost of this size and is
open: it needs the kit's gate-to-bulk rating, or a smaller signal range.

A switch held closed loses its boost by leakage. At fast_hot its on-resistance passes 1 kOhm about
60 us after the clock rises and rests at 1.3 kOhm (0.6 V) and 7.5 kOhm (0.8 V) once the gate has
fallen to vdd. Sleeps last milliseconds and hold phi1, phi1a, cm_pre and every sri high, and a
parked group holds its sri_g high for as long as the code stands. The sequencer therefore has to
give these switches fresh edges: phi1, phi1a, cm_pre and sri drop for one cycle as bias_pd falls,
and a parked group's sri_g drops in cycle 12 of every frame. Until the sequencer exists, ``bench/frame.spice`` does
exactly this. Every bench starts from the DC state of the sleep, which is the state of a fully
leaked boost, so the wake bench shows the renewal working from the worst start.

A DC operating point cannot hold a bootstrap: it finds the leaked state, so the stability and
noise benches, which hold each phase with DC sources, would see the closed switches at tens of
kOhm. Those benches therefore feed the switch cells (menca_network's vdds pin, which menca_core ties
to vdda) and the held phases from vcm + 0.87 vdd, the gate level a fresh bootstrap gives at vcm in
menca_tg's own transients (1.57 to 1.72 V over the corners). The transient benches use the cells as
they are.

Amplifier
---------

``menca_ota`` is a folded cascode with a 40u/0.5u NMOS pair, 100 uA of tail and 75 uA PMOS sources,
so each folded branch carries 25 uA. Each bottom sink is split into a half on vbn and a half on cmc,
which halves the CM loop gain and leaves vbn a fixed floor. On the owner's bench with ideal bias
(decks in the OTA characterisation, corners as locked):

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
resistance flattens, so source and cascode do not fit between 0.8 V and 1.08 V. This is the first
attempt on the gain row (see Gain error below). The next ones are gain-boosted cascodes, and a
lower output common mode that shares the headroom between the PMOS and NMOS stacks.

The tail has no cascode, so its current follows its own V_DS, which the input common mode sets. It
runs 7% low at slow_cold and 9% high at fast_hot, and the folded branch doubles that error.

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
conductance on the raw sample with 1 ns edges, which the signoff run of the README ran through,
each 2.8 us gain run (35 to 42 s). The power-down bench, which has no edges, runs with 1 us.

The AC and start-up decks print ngspice's analysis time (rusage), the transient decks its total
elapsed time; the README's bench-time table takes both from the run logs.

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
     - The output precharge uses two menca_tg cells, and cm_pre drops for one cycle at the release
       to renew their bootstraps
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
     - The AC benches feed the switch cells from the level of a fresh bootstrap (vdds)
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

Gain error
----------

The gain error row (1.5%) is met at typical with little margin, and the OTA's DC gain is the main
share of it (see Amplifier). The attempts are recorded here as they are made.

1. Folded cascode as above, bias rescaled: typical 1.42 to 1.45% over the four codes, fast_hot
   1.39 to 1.42%, slow_cold 3.0 to 3.3% and slow_hot 6.7 to 7.4% (signoff run of the README). The
   slow corners were read 0.8 points lower before the output precharge used switch cells, because
   the gain bench then took its samples while the output CM was still recovering (CMFB and
   precharge, above).
