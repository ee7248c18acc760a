MENCA datasheet
===============

MENCA is a fully differential switched-capacitor programmable-gain amplifier with correlated double
sampling for IHP SG13G2, placed between the mixer and the 2 MS/s baseband ADC of a duty-cycled
receiver. Its gain is 0, 6, 12 or 18 dB, set by the number of C1 units that sample the input, and
each sample is held by the ADC at the end of a 220 ns amplification phase. The OTA's offset and
flicker noise are stored in the reset phase and cancel in the amplification phase. A small
sequencer makes every phase from a 50 MHz clock and wakes the amplifier from power-down, with the
first valid sample 1.1 us after the release.

Block diagram
-------------

::

                 +------------------------------ menca_analog -------------------------------+
   inp, inn ---->| sin/sri switches --> C1 array (1,1,2,4 units) --> OTA with boosted   ----->|--> outp, outn
                 |                       C2 and reset switches <--    cascodes, SC CMFB     |    (to the ADC)
   vcm --------->| reference of the array, the resets and the CMFB                          |
   ibias ------->| menca_bias: vbt, vbn, vbp, vbcm, vrefn, vrefp                            |
                 +----------------------------------------------------------------------------+
                        ^ phi1, phi1a, phi2, sin0-3, sri0-3, cm_pre, bias_pd
                 +------+------ menca_seq (vddd) ------+
   clk, pd ----->| release synchroniser, wake counter, |----> sample, ready
   gain[1:0] --->| 25-cycle frame, gain synchroniser   |
                 +-------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.08 to 1.32 V; vssa is the macro's one ground
   * - vddd
     - supply
     - sequencer supply, the same voltage, joined to vdda outside the macro
   * - inp, inn
     - in
     - mixer output, common mode vcm +- 50 mV. The figures hold with each input driven from 500 ohm.
   * - outp, outn
     - out
     - to the ADC, common mode vcm, 0.8 Vppd full scale. The figures hold with the ADC input of the
       benches, a 200 ohm switch onto 1 pF per side, closed while sample is high.
   * - vcm
     - in
     - common-mode reference, 0.6 V, kept on in power-down
   * - ibias
     - in
     - 10 uA into the pin, stopped in power-down
   * - clk
     - in
     - 50 MHz, may stop in power-down
   * - pd
     - in
     - power-down, active high, asynchronous
   * - gain[1:0]
     - in
     - gain code 0 to 3 (0, 6, 12, 18 dB), asynchronous
   * - sample
     - out
     - high for the 220 ns amplification phase; the ADC holds on its falling edge
   * - ready
     - out
     - rises with sample at the first valid amplification phase after a release

The analog part, the standard cells and the guard ring sit on one p-substrate, so the sequencer's
ground (vssd) is joined to vssa inside the macro and has no pin of its own.

Normal operation
----------------

A frame is 25 cycles of clk (500 ns). Each row below is a register of the sequencer, so every edge
comes from a flip-flop on a rising clock edge.

.. list-table::
   :header-rows: 1

   * - Output
     - High in cycles
     - Length
   * - sample
     - 0 to 10
     - 220 ns
   * - phi2, sin of the enabled groups
     - 0 to 11
     - 240 ns
   * - phi1, sri
     - 13 to 23
     - 220 ns
   * - phi1a
     - 13 to 22
     - 200 ns

The ADC holds on the falling edge of sample while C2 still closes the loop, and phi1a opens 20 ns
before phi1 so that only the virtual-ground reset's charge is sampled. A group that the code leaves
out keeps its sri high, so its plate stays at vcm in both phases and the feedback factor is the
same at every code.

Gain codes. Code g enables groups 0001, 0011, 0111 or 1111 (1, 2, 4 or 8 units against one unit
of C2). Each gain bit passes a two-flop synchroniser, and the code is taken at the edge that starts
cycle 13 only when it has held for two cycles, so a code that changes across that edge gives the
old gain or the new one, never a mix. A new code is taken at the first cycle 13 that comes four
or more clock edges after it settles at the pins, and holds from the sample of that frame on.

Wake-up. While pd is high the sequencer holds the sleep state: phi2, sin, sample and ready low,
phi1, phi1a, sri, cm_pre and bias_pd high. Every plate of the capacitor network is then held by vcm
or a bias line, and ibias and clk may stop. After pd falls, bias_pd falls on the second clock edge,
cm_pre 25 cycles later, and the frame starts at cycle 13 five cycles after that, so the first
sample is held 55 cycles (1.1 us) after the release, with ready high.

Power-down. pd is asynchronous and enters the sleep state at once from any cycle, with no overlap of
phi1 or phi1a with phi2. If pd rises during an amplification phase, ready falls before sample does
(0.65 ns earlier on the routed cells at fast_hot, 1.56 ns at slow_cold), so the ADC may still hold
on sample's falling edge, but the truncated sample never comes with ready high and is to be
dropped. The power-down current is the same within 2% with the clock stopped high or low.

Performance
-----------

Figures from ``.ci/run`` on a clean clone of commit 7499765 (2026-12-26), which ran ``signoff run``
on ``signoff/menca.toml``, ``signoff/menca_core.toml``, ``signoff/menca_bias.toml`` and
``signoff/menca_macro.toml``. The source column says what was simulated: the core and the bias
generator extracted from their layouts (Magic, capacitance), the whole macro extracted, the leaves
as schematics, or the real-number model. "Events" means that the phases came from the routed
sequencer's gate netlist run as events, through kit cells on their transistor netlists that stand in
for its output drivers, each output loaded by its wire from the macro's extraction. The worst
corner is the worst of typical, slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and
fast_hot (ff, 1.32 V, 85 C). Every figure holds for each input driven from 500 ohm and an ADC input
of a 200 ohm switch onto 1 pF per side, closed while sample is high, and a source of 5 kohm per side
or an ADC input of 2 pF per side fails the settling row at slow_hot.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical
     - Worst corner
     - Limit
     - Source
   * - Gain error against C1/C2, magnitude
     - 0 to 18 dB, both signs
     - 0.11%
     - 0.16% (slow_hot, 18 dB)
     - 1.5%
     - extracted, events
   * - Settling error at the ADC's hold
     - 18 dB, full-scale step
     - 0.0007%
     - 0.0099% (slow_hot)
     - 0.2%
     - extracted, events
   * - Output to own virtual ground coupling
     - both pieces of each output
     - 0.12 fF
     - same at every corner
     - 1 fF (design budget)
     - extracted
   * - Input-referred offset, 3 sigma
     - 30 mismatch samples
     - -0.14 / +0.10 mV
     - typical only
     - +-2 mV
     - extracted, events
   * - Input-referred noise per sample
     - 18 dB, with the sampled kT/C (estimate)
     - 91 uVrms
     - 113 uVrms (fast_hot)
     - 150 uVrms
     - extracted, .noise estimate
   * - Wake-up to 0.5% of full scale
     - from the DC state of the sleep
     - 1.1 us
     - 1.1 us
     - 2 us
     - extracted, events
   * - Supply current in power-down
     - ibias and clk stopped (low or high), sequencer included
     - 0.051 uA
     - 1.67 uA (fast_hot, 0.88 uA of it the sequencer)
     - 2 uA
     - extracted, routed sequencer on transistors
   * - Supply current in power-down, whole macro
     - as above
     - 0.050 uA
     - 1.67 uA (fast_hot)
     - 2 uA
     - macro extracted
   * - Power
     - 2 MS/s, 18 dB, full-scale sine, every supply
     - 325 uW: vdda 263, ibias 12, vddd 50 uW
     - typical only
     - 400 uW
     - vdda and ibias: extracted, events; vddd: routed sequencer on transistors
   * - Phase margin, differential / common mode
     - reset and amplification loops, ADC open in reset
     - 72.9 / 92.9 deg
     - 68.0 deg (fast_hot) / 92.5 deg (slow_hot)
     - 60 / 45 deg
     - extracted
   * - Phase margin of the booster loops
     - amplification, each booster broken at its output
     - 65.5 deg
     - 63.0 deg (fast_hot)
     - 60 deg (own row)
     - extracted
   * - Bias start-up, every branch to 5%
     - from bias_pd falling
     - 372 ns
     - 417 ns (slow_hot)
     - 500 ns
     - extracted
   * - OTA DC gain, lowest over +-0.2 V a side
     - OTA and boosters alone
     - 86.9 dB
     - 73.6 dB (slow_hot)
     - 66 dB (own row)
     - OTA schematic, bias extracted
   * - Model gain against the transistors
     - each code, both signs
     - 0.0006 dB
     - 0.0025 dB (slow_hot)
     - 0.05 dB
     - model against extracted, events
   * - Model gain error against C1/C2
     - each code, both signs
     - 0.098%
     - 0.170% (slow_hot, 18 dB)
     - 1.5% (own row)
     - model, block runs
   * - HD3 at 0.8 Vppd, 18 dB
     - 64 held samples
     - -106 dBc
     - -80 dBc (slow_hot)
     - -60 dBc (stretch)
     - model
   * - Sequencer slack, setup / hold
     - slow and fast Liberty, 5% derate
     - 3.23 / 0.13 ns
     -
     - 0 ns
     - routed sequencer (OpenROAD)

The sequencer's bench (seq_bench, 0 failures), reset test (seq_reset, 0 unknown outputs), routing
(0 violations) and fill (0 decap cells) are met. Outside CI, the edges that the switches see with
the events were compared at slow_cold with the sequencer on its transistors (within 1.1% at sin3 and
phi1a, ``make seq_edges``). The power-down current at fast_hot misses the design's own 1.5 uA
budget (25% inside the limit); the design notes (Power-down leakage) give the leakage of every cell
and block.

.. image:: gain_error.png

.. image:: settling.png

.. image:: wake.png

.. image:: layout.png


Layout
------

MENCA is delivered as one macro, ``menca``. ``make macro`` draws the core and the bias generator
with Magic, takes the sequencer's routed layout from the OpenROAD flow, places the three blocks and
joins them with straight wires, and writes ``build/layout/menca.gds`` with its LEF abstract
``build/layout/menca.lef`` (Magic's ``lef write -hide``, each pin with its direction and use). The
core sits on top, the bias generator under its bias pins, and the sequencer to the left of the bias
inside a ring of substrate ties on vssa. The macro is 294.9 um wide and 445.1 um tall (0.131 mm2, its height 1.51 times its width).

.. list-table:: Pin placement, from the macro's lower left corner
   :header-rows: 1

   * - Edge
     - Pins (position in um, Metal3 unless noted)
   * - bottom
     - vdda (Metal5) 1.5, inn 3.6, vcm 4.4, vssa (Metal4) 6.5, vddd (TopMetal1) 32.0, gain0 52.5,
       gain1 57.5, outp 130.5, ibias 248.3, outn 250.8, inp 279.6
   * - left
     - sample 137.1, ready 137.9, pd 138.7, clk 139.5 (y, Metal2)

The macro passes the kit's DRC with no violation and matches its SPICE level in LVS (1596 devices,
1214 of them in the sequencer's standard cells, and 15 ports), and signoff checks its LEF against
the layout (size, pins and cover). Its power-down current on its own extraction is 1.67 uA at
fast_hot, the same as that of the separate netlists.

.. image:: layout_macro.png

The bias generator (114.85 by 89.70 um) keeps its current mirrors matched. The NMOS copies of the
ibias diode and the PMOS mirror copies each stand in one row in common centroid with a dummy at each
end, and each cascode row repeats its mirror row column by column, so a gradient moves every branch
current alike.

.. image:: layout_bias.png

What differs from the textbook stage
------------------------------------

The stage is the fully differential CDS amplifier of "Fully differential circuits: system-level
view" (section 1.2, Fig. 1.16 to 1.19), with V_RI = V_RO = vcm. Three things differ, each because of
the 1.2 V process.

Swing at 1.2 V. The textbook assumes an op-amp with enough gain and swing. At 1.08 V a folded
cascode leaves about 0.28 V for each pair of stacked devices, so the full scale is 0.8 Vppd
(vcm +- 0.2 V a side), and a plain folded cascode gives only 53 to 60 dB at the centre and under
40 dB at the edge of the swing at 85 C. The OTA's four cascodes are therefore gain-boosted, which
raises the lowest DC gain over the swing to 73.6 dB or more at every corner (ota_dc, OTA schematic on the extracted bias). The parked C1 groups
keep the feedback factor at 1/9.3 at every code, so the remaining finite-gain error is the same at
every gain.

CMOS switches. Every switch is a transmission gate with its own clock inverter, sized per fF of gate
(NMOS at 0.35 um, PMOS at 0.18 um). At ss, 1.08 V and -40 C the two thresholds nearly add up to the
supply, so a gate at vcm has a dead zone where both devices are weak: the unit reaches 2.2 kOhm
there, against a few hundred ohms at the edges of the range. The sampling and reference positions
use one unit per unit capacitor, so every group has the same R.C. The reset of the OTA inputs is a
T-switch whose middle node is tied to vcm while it is open, so its output side couples less than
1 fF to the virtual ground, which would otherwise add to C2.

Clocked CMFB. The textbook treats the CMFB as a continuous block. Here it is switched-capacitor: two
150 fF caps sense the output common mode and two 40 fF caps refresh it from vcm - vbcm each frame.
Because only a fifth of a CM error leaves each frame, the caps are precharged in power-down to the
charge they hold in operation (outputs at vcm, control side at vbcm, which settles during the
25-cycle wait), so the first held sample is already within 1 mV of the settled value. The outputs
are held at vcm by switch units, because the waking OTA pushes current into them.

Further work
------------

A second, gain-matched channel for I/Q.
