MENCA datasheet
===============

MENCA is a fully differential switched-capacitor programmable-gain amplifier with correlated double
sampling for IHP SG13G2, placed between the mixer and the 2 MS/s baseband ADC of a duty-cycled
receiver. Its gain is 0, 6, 12 or 18 dB, set by the number of C1 units that sample the input, and
each sample is held by the ADC at the end of a 220 ns amplification phase. The OTA's offset and
flicker noise are stored in the reset phase and cancel in the amplification phase.

This issue of the datasheet covers the analog part (menca_analog), with the core extracted from its
layout and the bias generator as a schematic. The sequencer is not built yet, so its pins are the
phases themselves, driven in every bench through the kit's logic cells.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - in
     - mixer output, common mode vcm +- 50 mV
   * - outp, outn
     - out
     - to the ADC, common mode vcm, 0.8 Vppd full scale
   * - vcm
     - in
     - common-mode reference, 0.6 V, kept on in power-down
   * - ibias
     - in
     - 10 uA into the pin, stopped in power-down
   * - bias_pd
     - in
     - bias power-down, active high
   * - cm_pre
     - in
     - CMFB precharge, high in power-down and for 25 cycles after bias_pd falls
   * - phi1, phi1a, phi2
     - in
     - reset, reset of the OTA inputs (opens first), amplification
   * - sin0 to sin3, sri0 to sri3
     - in
     - input and reference switches of the C1 groups of 1, 1, 2 and 4 units

Frame
-----

A frame is 25 cycles of the 50 MHz clock (500 ns). sample is high in cycles 0 to 10, phi2 and sin in
0 to 11, phi1 and sri in 13 to 23 and phi1a in 13 to 22, so the ADC holds while feedback is still
closed and phi1a opens before the bottom plates move. A group that the code leaves out keeps sri
high, so its bottom plate stays at vcm in both phases.
After power-down, bias_pd falls two cycles after the release, cm_pre 25 cycles later, and the first
frame starts at cycle 13, so the first sample is held 1.1 us after the release.

Performance
-----------

Figures from ``signoff run signoff/menca.toml`` and ``signoff run signoff/menca_core.toml`` of
2026-12-25, on the core extracted from its layout (Magic, capacitance) with the bias generator as a
schematic. The worst corner is the worst of typical, slow_cold (ss, 1.08 V, -40 C), slow_hot (ss,
1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical
     - Worst corner
     - Limit
   * - Gain error against C1/C2, magnitude
     - 0 to 18 dB, both signs
     - 0.11%
     - 0.16% (slow_hot, 18 dB)
     - 1.5%
   * - Settling error at the ADC's hold
     - 18 dB, full-scale step
     - 0.0005%
     - 0.011% (slow_hot)
     - 0.2%
   * - Output to own virtual ground coupling
     - extracted
     - 0.12 fF
     - same at every corner
     - 1 fF (design budget)
   * - Input-referred offset, 3 sigma
     - 30 mismatch samples
     - -0.10 / +0.09 mV
     - typical only
     - +-2 mV
   * - Input-referred noise per sample
     - 18 dB, with the sampled kT/C (estimate)
     - 92 uVrms
     - 113 uVrms (fast_hot)
     - 150 uVrms
   * - Wake-up to 0.5% of full scale
     - from the DC state of the sleep
     - 1.1 us
     - 1.1 us
     - 2 us
   * - Supply current in power-down
     - ibias and phases stopped
     - 0.022 uA
     - 0.82 uA (fast_hot)
     - 2 uA
   * - Power
     - 2 MS/s, ibias included
     - 267 uW
     - typical only
     - 400 uW
   * - Phase margin, differential / common mode
     - reset and amplification loops
     - 70.6 / 90.1 deg
     - 63.8 deg (fast_hot) / 89.9 deg (slow_hot)
     - 60 / 45 deg
   * - Bias start-up, every branch to 5%
     - from bias_pd falling
     - 384 ns
     - 438 ns (fast_hot)
     - 500 ns

The power-down current and the power leave out the sequencer, which is not built yet.

.. image:: gain_error.png

.. image:: wake.png

What differs from the textbook stage
------------------------------------

The stage is the fully differential CDS amplifier of "Fully differential circuits: system-level
view" (section 1.2, Fig. 1.16 to 1.19), with V_RI = V_RO = vcm. Three things differ, each because of
the 1.2 V process.

Swing at 1.2 V. The textbook assumes an op-amp with enough gain and swing. At 1.08 V a folded
cascode leaves about 0.28 V for each pair of stacked devices, so the full scale is 0.8 Vppd
(vcm +- 0.2 V a side), and a plain folded cascode gives only 53 to 60 dB at the centre and under
40 dB at the edge of the swing at 85 C. The OTA's four cascodes are therefore gain-boosted, which
raises the lowest DC gain over the swing to 74 dB or more at every corner. The parked C1 groups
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
