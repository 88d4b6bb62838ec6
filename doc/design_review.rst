=========================
Limtank design review
=========================

1. Findings and their covers
============================

The plan was reviewed before design work by reading and arithmetic against the specification, the
kit's cell tables and device parameters. Each finding below was shown by a failing case worked
through the plan. The fix is in the plan. The cover is the bench or run that must show it, and the
status says how far that cover runs today. A cover that fails stays in as a listed miss in
signoff/pending.

The table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - DR1
     - The lock window sampled the PFD's own reset pulse, so lock was never asserted at tt and ff
       and a locked loop was re-preset.
     - Serious
     - lock_window compares the edges themselves, each kit flip-flop clocked by one input and
       sampling the other delayed by about 0.5 ns of kit delay cells.
     - lock_window bench, phase errors 0, 0.3 and 0.8 ns each way, every corner (project rows
       lock_window_*)
     - Runs in CI
   * - DR2
     - References filtered below 100 kHz were at 40% at the first band decision, so the search
       started on an oscillator that had not started.
     - Serious
     - vco_bias bypasses each filter resistor while fast is high, which also precharges C1 and C2
       through the preset gate.
     - vco_bias_start bench with the sequencer's timing and C1 and C2 on vmid, every corner
       (project rows settle_* and ref_error); the model's cold start later
     - Bench runs in CI, model not built
   * - DR3
     - A one-sided count of half a band step a count ended up to 127 MHz from the target against
       95 MHz of reach.
     - Serious
     - Count both edges of fvco/64 (21 MHz a count, target 192) and set a bit only above 194.
     - Logic bench over 40 reference frequencies with 4 counter phases, 125.78 and 123.25 MHz
       named
     - Not built
   * - DR4
     - The static phase budget used 250 ps of pump overlap, while the real overlap is 0.55 to
       1.3 ns, which gave 115 to 135 ps at ss.
     - Serious
     - About 100 ps of added reset delay, up and down held within 4% over the window by a replica
       leg and amplifier.
     - pfd_cp bench prints overlap width and up/down mismatch at 0.45 and 1.25 V, every corner
       (project rows pfd_overlap, pump_mismatch_*); static phase and spur later
     - Overlap and mismatch run in CI, static phase not built
   * - DR5
     - Icp mirrored from the constant-gm reference moved the bandwidth to 8 to 9.6 MHz at ss.
     - Serious
     - The pump's reference current is a fraction of vdd across a resistor of R1's type, so Icp
       times R1 holds over corners.
     - pfd_cp bench prints Icp times R1 at each corner; the model's bandwidth rows later
     - Printed in CI, model not built
   * - DR6
     - C2 left out the varactors, whose whole capacitance sits on vctrl at loop frequencies.
     - Serious
     - The varactors form most of C2, with about 0.3 pF explicit.
     - vco bench, a charge step on vctrl of the running oscillator at 0.45, 0.85 and 1.25 V
       (project rows c2_window_*)
     - Runs in CI, 1.25 V point over budget at tt and ss (listed)
   * - DR7
     - A 3.6 mA tail gave at most 0.43 V per side, so the noise budget was 3.6 dB optimistic.
     - Margin
     - 4.5 mA tail, amplitude 0.45 to 0.6 V per side.
     - vco bench prints amplitude and drain peak at every corner (project rows vco_amplitude_*,
       vco_drain_peak)
     - Runs in CI, amplitude outside 0.45 to 0.6 V in bands 0 and 7 (listed)
   * - DR8
     - The transistor loop with kit flip-flops takes about 25 minutes at ss, past the default
       30-minute run limit with a full fit.
     - Margin
     - The loop bench fits only the lock point, runs 1 us and sets minutes = 60.
     - CI log of bench times, recorded in README.md
     - Recorded for tt
   * - DR9
     - "About 7%" of range at the corners was ambiguous, and small MIM units carry the kit's edge
       term.
     - Margin
     - The typical range reaches 3.62 to 4.40 GHz and bank units are at least 10 um on a side.
     - Range rows at every corner
     - Runs in CI
   * - DR10
     - A bank switch node with no DC bias swings below ground and turns the off switch on.
     - Margin
     - Each off switch's nodes are held at a DC level through kit resistors.
     - vco bench prints the lowest switch node voltage (project row bank_switch_low)
     - Runs in CI
   * - DR11
     - At 121.9 MHz and an 8 MHz crossover the sampling delay leaves 49.6 degrees.
     - Margin
     - The crossover is held within 3.5 to 7 MHz.
     - Model rows at 121.9 MHz
     - Not built
   * - DR12
     - At 7.8 MHz sclk the synchroniser and output register make miso late.
     - Margin
     - sclk up to 4 MHz.
     - Logic bench reads every register back at 4 MHz with the reference at 121.9 MHz
     - Not built

2. Second review
================

A second reading of the plan and the specification gave three more cases, none simulated when they
were found. Each was checked with the shortest run that shows it, or carried into the part that is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - SR1
     - A repeated search after a loss of lock can start with C1 at a rail. Fast lasts only 4 cycles
       while C1 discharges through R1 with 142 ns, so the first decision sees an oscillator about
       70 MHz slow and a false cal_fail follows.
     - Serious
     - Every search, repeats included, starts with preset and fast high for about 64 cycles before
       the first decision. The preset gate of loop_filter presets C1's plate directly as well as
       vctrl.
     - Logic bench case that starts a search with C1 at each rail
     - Not built (logic)
   * - SR2
     - vco_bias had one enable, so the references could not settle early while the oscillator
       started later, and the first decision could see an unbiased oscillator.
     - Serious
     - vco_bias has two enables: bias_en for the references and vco_en for the tail alone.
     - vco_bias_start bench driven with the sequencer's timing (bias_en and fast at 0, fast low
       at 384 ns, vco_en at 512 ns)
     - Runs in CI
   * - SR3
     - An off bank switch with its drain held at vdd sees about 2.4 V from gate to drain at ff
       with 0.6 V of swing, past the 1.95 V rating of the 1.8 V devices.
     - Serious
     - The off switches' nodes are biased near vdd/2 from a kit resistor divider inside vco_core.
     - vco bench prints the largest gate-drain and drain-source voltage of the bank switches
       (project rows bank_switch_vgd, bank_switch_vds)
     - Runs in CI
