Design review
=============

The plan was reviewed before the first circuit by readers who had no part in it and
who worked concrete failing cases through it. Each case below held for the plan. The
table gives the fix that the design carries and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sequencer flops held in reset still switch their clock inverters at 32 MHz,
       about 0.6 to 0.7 uA each, which puts 8 to 10 flops over the 5 uA power-down
       limit, while a d_cosim bench draws nothing for them.
     - high
     - The kit clock-gate cell (dlclkp) at the CLK input, opened by EN and closed by
       READY, at transistor level in moomix_system. The flops' leakage from the
       flow's power report is not added yet.
     - pdown, with the clock running and stopped, printing clock_delta_ua.
   * - R2
     - A power-down bench that starts from an operating point with EN low always finds
       the beta multiplier's zero-current state, so it cannot see a loop that keeps
       running after EN falls.
     - medium
     - pdown wakes the macro fully, then drops EN, and averages over 8 clock periods
       from 0.5 us after EN falls. The power-down switches clamp the multiplier's own
       mirror gates.
     - pdown, whole wake-up and a second run that drops EN in mid wake-up.
   * - R3
     - Verilator sees no reset edge for an EN that is already low at time zero, so the
       fast-charge switches would open at wake-up.
     - medium
     - Every sequencer register resets to 0 and FC is the inverse of a register, so a
       simulator that starts at 0 is in the reset state. The system benches hold EN low
       over several clock edges and fail unless FC is high and READY low by then.
     - startup and system (fc_at_enable, ready_at_enable, fc_release_ns); the
       sequencer bench's no-clock case.
   * - R4
     - DC levels on the LO pins cannot freeze the quad, because the pins are
       AC-coupled, so both frozen states of an .ac or .noise run were the balanced
       quad.
     - medium
     - s11 and noise freeze the quad with DC currents into the GP and GN test ports,
       and a transient S11 with the LO running is printed beside the .ac figure.
     - s11 fails unless one switch of each pair carries 95% of its tail in each state.
   * - R5
     - With 0.6 mA tails the quad's current split between the switches and the
       capacitance at SP and SN gives an IIP3 near the -8 dBm limit at slow_cold.
     - high
     - Tails of about 1.1 mA from a branch that holds within 3% over the corners
       (Vgs over a res_high_po resistor instead of the constant-gm current).
     - iip3 at every corner. The IM3 slope run at -25 dBm is not recorded yet.
   * - R6
     - A 10 MHz grid of IF points needed 12 to 52 windows to find a 120 to 500 MHz
       pole, beyond the time budget.
     - high
     - A geometric ladder of IFs (10 to 640 MHz), a filter MIM that puts the pole near
       250 MHz, and an interpolation on a log axis that fails when no point falls
       3 dB.
     - ifbw and the tests of tools/ifbw.py. The per-bench CPU times come from the
       whole CI run.
   * - R7
     - A fault planted in the core stops acting once the core is extracted, and a load
       resistor fault moves no model figure.
     - high
     - Both circuit faults go into mix_bias, which stays schematic. The faults are not
       built yet and stand in signoff/pending.
     - Not covered yet.
   * - R8
     - 0.6 mA tails into 200 ohm put the IF DC at 0.08 to 0.16 V, and a narrow
       res_high_po load is mostly contact head.
     - medium
     - Loads drawn 5.73 um wide, about 250 ohm, so the IF sits at 0.22 to 0.29 V.
     - power prints if_dc_v at each corner.
