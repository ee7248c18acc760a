Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of failure through the
whole design: normal operation, limits and mode changes, and the budgets. They worked concrete cases
by hand and reported only faults they could show. A second reading of the plan against the
specification added two more cases (S1 and S2 below). Each finding changed the plan as listed; no
limit was eased. "Not yet covered" means that the test named does not exist yet or has not been run
at the corner that shows the case.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold, 0.55 mS of input gm and 3 kOhm in series with C1 give a time constant near
       37 ns, so 0.2% takes about 233 ns, while the ADC's held opposite sample starts the error
       near 0.67 V.
     - serious
     - The settling budget counts the source and input-switch resistance on C1 at wcs
       capacitance: 500 Ohm source, input switch at most 1 kOhm, gm at least 0.67 mS at
       slow_cold, slow_hot and fast_hot.
     - settle at every corner, with the ADC holding the opposite sample: 0.013% at worst
       (slow_hot; schematic, signoff run of the README)
   * - R2
     - A minimum-length transmission gate at vcm does not conduct at ss, 1.08 V, -40 C, and very
       long devices inject about 1 pC.
     - serious
     - The switch sweep came first. No length met 1 kOhm within 50 fF of gate at slow_cold, so
       every main-path switch is an NMOS with a bootstrapped gate (V_GS about vdd).
     - tg_sweep (design notes, Switches); settle at slow_cold (met) and gain at slow_cold (missed,
       from the OTA's gain, not the switches)
   * - R3
     - The ADC held on the same edge that released C2, so it held an output that had lost its
       feedback and taken switch charge, about 0.4% of gain error.
     - serious
     - phi2 and sin stay high one cycle after sample falls (cycles 0 to 11); phi1 runs 13 to
       23, phi1a 13 to 22.
     - gain and whole read the held ADC value; the bench frame follows these cycles; seq_bench
       (not yet covered, the sequencer is not built)
   * - R4
     - An input common mode of vcm - 50 mV moves the OTA input CM by 0.86 x 50 mV in
       amplification and leaves about 0.11 V for the tail at slow_cold.
     - moderate
     - Tail budget at an OTA input CM of 0.55 V; the corners carry vic and every bench drives
       the inputs at vic.
     - every bench drives vic, and every bench runs at slow_cold and slow_hot
   * - R5
     - A CMFB precharged to 0 V across Cc is right at one corner only; at ss the output CM
       starts 50 mV off and, with Cs = Cc/4, only a fifth of the error leaves each frame.
     - serious
     - cm_pre ties cmc and the control-side plates of Cc and Cs to vbcm, which sits at the off
       rail in sleep and settles during the 25-cycle wait; the outputs are tied to vcm through
       bootstrapped switch cells, since plain gates let the waking OTA pull them 25 mV off at
       slow_cold.
     - wake at every corner: 1.1 us, the first held sample within 1 mV of the settled value
       (schematic, signoff run of the README)
   * - R6
     - With a fixed ibias the saturation voltages grow about 1.5 times from -40 to 85 C, so
       headroom and DC gain are worst hot at low supply, which the fast corner hid.
     - serious
     - A fourth corner, slow_hot; the gain and headroom budgets hold at slow_cold and slow_hot.
     - gain and settle at slow_hot (gain missed, pending); the crossing ff, 85 C, 1.08 V (not yet
       run)
   * - R7
     - gain[1:0] went straight into a register, so bits skewed across the loading edge could
       load 00 or 11 and take a sample at the wrong gain with ready high.
     - moderate
     - A two-flop synchroniser per bit; en loads at cycle 13 only a code stable for two cycles,
       and on entry to the first frame.
     - seq_bench and seq_reset (not yet covered, the sequencer is not built)
   * - R8
     - ready rose on the edge where sample fell, so a receiver qualifying the held sample with
       ready could drop it or go metastable.
     - moderate
     - ready rises with sample at the start of the first valid amplification phase.
     - seq_bench (not yet covered)
   * - R9
     - The stock flow fills with decap cells that leak by gate tunnelling, which the routed
       netlist drops, so pd would read low while silicon draws up to 1.5 uA more.
     - serious
     - FILL_CELLS set to sg13g2_fill_1 and sg13g2_fill_2 only.
     - pd with the routed sequencer and a count of decap cells (not yet covered)
   * - R10
     - The sequencer at 50 MHz costs 50 to 55 uW, not 40 uW.
     - moderate
     - Sequencer budget 60 uW, total 340 uW.
     - power with vddd reported on its own (not yet covered; today's figure has no sequencer)
   * - R11
     - The longest whole-circuit run may take 10 to 20 minutes on one core, and long sleeps at a
       clock-sized step add as much.
     - moderate
     - whole_codes has 4 samples a code; sleeps run without a forced step; a 1 us slice was
       timed first; only sampled nodes are saved.
     - bench times of the signoff run, in the README
   * - R12
     - The noise budget left out the switches' thermal noise, about 40 uV.
     - moderate
     - A budget line for the switches; the bench's source resistors are noiseless.
     - noise at every corner
   * - S1
     - A bootstrapped gate loses its boost in a sleep of milliseconds, and phi1, phi1a, sri and
       cm_pre stay high through the release with no new edge before the first reset ends, so the
       reset switches may not conduct while ready marks the first sample valid.
     - serious
     - phi1, phi1a, cm_pre and sri drop for one cycle as bias_pd falls, and a parked group's sri_g
       drops in cycle 12 of every frame. The bench frame does this today; the sequencer must do the
       same.
     - wake at every corner starts from the sleep's DC state, where the bootstraps have leaked; at
       slow_cold it takes 1.1 us with the renewal (schematic, signoff run of the README) and took
       1.6 us without it (one schematic run outside CI, made before the output precharge and the
       wake measurement were changed, not repeated since);
       seq_bench (not yet covered)
   * - S2
     - The gain error row has only a maximum, and finite OTA gain always makes the error
       negative, so a gain 2.9% low would pass.
     - moderate
     - gain_error, settling and the model's gain difference are magnitudes, the largest over
       the measured signs.
     - tests/test_measure.py, a gain 3% low on either sign
