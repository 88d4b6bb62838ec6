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
       (project rows settle_* and ref_error); the model's cold start
     - Runs in CI, settle_vctrl and ref_error missed with the real load (listed)
   * - DR3
     - A one-sided count of half a band step a count ended up to 127 MHz from the target against
       95 MHz of reach.
     - Serious
     - Count both edges of fvco/64 (21 MHz a count, target 192) and set a bit only above 194.
     - Logic bench over 40 reference frequencies with 4 counter phases, 125.78 and 123.25 MHz
       named
     - Runs in CI
   * - DR4
     - The static phase budget used 250 ps of pump overlap, while the real overlap is 0.55 to
       1.3 ns, which gave 115 to 135 ps at ss.
     - Serious
     - About 100 ps of added reset delay, up and down held within 4% over the window by a replica
       leg and amplifier.
     - pfd_cp bench prints overlap width and up/down mismatch at 0.45 and 1.25 V, every corner
       (project rows pfd_overlap, pump_mismatch_*), static phase and spur
     - Runs in CI
   * - DR5
     - Icp mirrored from the constant-gm reference moved the bandwidth to 8 to 9.6 MHz at ss.
     - Serious
     - The pump's reference current is a fraction of vdd across a resistor of R1's type, so Icp
       times R1 holds over corners.
     - pfd_cp bench prints Icp times R1 at each corner, and the model's bandwidth rows
     - Runs in CI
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
     - Superseded by RV5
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
     - Runs in CI
   * - DR12
     - At 7.8 MHz sclk the synchroniser and output register make miso late.
     - Margin
     - sclk up to 4 MHz.
     - Logic bench reads every register back at 4 MHz with the reference at 121.9 MHz
     - Runs in CI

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
     - Runs in CI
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

3. Review of the first transistor loop
======================================

The first loop, every block on first-cut transistors and locking at tt, ss and ff from a preset
band and vctrl, was read with its netlists, benches and waveforms, and its measured figures were
worked by hand. Nothing was simulated for the reading itself. The table lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - RV1
     - The typical loop swung from +1 ns to -3 ns of phase error and drove vctrl to 1.45 V before
       settling. A stray fb edge left the PFD a cycle out of step, and the pump's source half was
       off for 200 to 300 ns after enable.
     - Serious
     - The PFD's flip-flops are held clear while cp_en is low. The pump's enable switches sit in
       the output legs above the cascodes, with its bias running.
     - loop bench at every corner, settling and overshoot from the release; model_agreement
     - Fixed. The loop settles from the 1 ns start without a slip at every corner (README section 3)
   * - RV2
     - The window-average Kvco hid a local slope up to 40% steeper, which with the measured C2 gave
       48.6 degrees at tt in band 2 with the 121.9 MHz reference.
     - Serious
     - The model uses the local slope at each lock point and C2 measured with the pump attached.
       A per-band trim table holds Icp x R1 x Kvco within 20%.
     - phase_margin and bandwidth rows at every corner over every band the search can choose
     - Fixed. Model rows run in CI at every corner
   * - RV3
     - Band 0 at ss reaches 4.172 GHz on the schematic, which leaves about 70 fF per side for the
       drawn core's wiring.
     - Serious
     - The drawn core pays for its wiring from the fixed tank capacitor and is re-centred on its
       extracted netlist.
     - Range rows of the vco_core configuration on the extracted core
     - Fixed. The fixed capacitor's halves were cut from 10.8 to 9.6 um on the extracted core, which
       puts the top at ss 97 MHz and the bottom at ff 98 MHz inside the limits (vco_range, README section 3; failures 6.5)
   * - RV4
     - The tail mirror's gate filter had its pole at 5.2 MHz, so its noise reached the tail at
       1 MHz, about -108 dBc/Hz by estimate.
     - Margin
     - The tail mirror's gate is filtered below 100 kHz and bypassed while fast is high.
     - phase_noise at every corner with its table by source
     - Fixed, tail filter near 15 kHz (failures 2.9). phase_noise runs in CI
   * - RV5
     - The loop bench took 32.6 to 34.9 CPU minutes a corner, 3.4 of them on a repeat of the whole
       tuning sweep.
     - Serious
     - The lock point comes from the 8 bands at mid window and a finer sweep of the nearest two.
       The run lasts the settling time plus ten cycles, and fails when the last ten cycles begin
       before settling.
     - Bench times printed by CI
     - Lock point and run length fixed. The bench now takes the two-run form at every corner,
       17 to 23 CPU minutes a corner in single runs (failures 5.5)
   * - RV6
     - vco_bias_start loaded vco_bias with a stand-in, and the divider bench drove 0.45 V per side
       where the tank gives 0.33 V at ss in band 7.
     - Margin
     - vco_bias_start is loaded by the vco level, and the divider is driven at the least tank
       amplitude.
     - settle_* and divider rows at every corner
     - Benches changed. settle_vctrl and ref_error missed with the real load, listed
   * - RV7
     - A fixed tail swings 0.33 V per side at ss in band 7 and 0.615 V at ff in band 0.
     - Margin
     - The tail is stepped with the band code.
     - vco_amplitude_* and bank_switch_* rows
     - Tail stepped. Every code stays under 0.6 V at ff and the switch rows hold, but the least
       amplitude is 0.43 V at tt and 0.35 V at ss, since the ff to ss ratio exceeds the window's
       (failures 1.7), listed
   * - RV8
     - The bank-switch stress test passed for any pairing of pin and node, settling counted from
       the start of the run, and the simulator wrapper's error pattern had no test.
     - Margin
     - Unequal levels per band pin, settling from the release, a canned log with a simulator
       error.
     - Unit tests
     - Fixed, unit tests run in CI
   * - RV9
     - At ff the loop deck's operating point failed and the transient fallback dropped the .ic, so
       the run began at vctrl 0.27 V, a frequency acquisition rather than the reported phase step.
     - Serious
     - The operating point is mended at its cause, and the bench fails when vctrl at the release
       is more than 10 mV from its preset or the first compared phase error is off its aim.
     - loop bench at every corner; model_agreement
     - Fixed in cml_to_cmos (failures 3.5), and the bench checks its start

4. Review of the changed plan
=============================

The plan as changed by section 3 was read once more with the requirements and the measured figures.
Four findings held, each worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - CR1
     - A repeated search starting with vctrl near 1.45 V keeps 12 to 21% of the preset error after
       4 cycles of fast, and reads the band 10 to 30 MHz slow.
     - Serious
     - Every search starts with 64 cycles of preset and fast, and fast stays high through each
       decision's band change and wait.
     - Logic bench searches from C1 at each rail; the model's cold start
     - Logic bench case passes at tt, ss and ff parameter sets
   * - CR2
     - With the reference stopped, pll_ctrl freezes with lock high while dn drives vctrl past the
       window.
     - Serious
     - A watchdog clocked by fb_count clears lock and cp_en after 8 missed clk periods.
     - Logic bench case with the reference stopped for 50 cycles
     - Logic bench case passes at tt, ss and ff parameter sets
   * - CR3
     - With C2 of 1.3 to 1.56 pF and 1 ns of divider delay, 50 degrees at 121.9 MHz holds only for
       crossovers of about 1.9 to 5.5 MHz.
     - Serious
     - The trim table centres the crossover near 4 MHz within 20%.
     - phase_margin and bandwidth rows over every band the search can choose, both reference ends
     - Trim table fitted over the corners, and C1 raised to 23 units (failures 5.4). Model rows run in CI
   * - CR4
     - cp_en rising about 1 ns after a ref edge reads an fb lag over 1 ns as a lead of nearly a
       period, RV1's start again in about three releases of four.
     - Moderate
     - en is retimed by a kit flip-flop on ref's falling edge inside pfd.
     - The model's cold start over counter phases; the loop bench's start
     - Fixed in pfd. The loop bench checks its first compared error, and the model sweeps 4 counter phases

5. Review of the calibrating loop and the drawn core
====================================================

The calibrating loop and the drawn core were reviewed against the clean-clone CI runs, and the
crossings were run once outside CI. The table lists the findings, with the cover of each and its
status on main. A finding that a later part of the plan covers stays open with that part named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - CL1
     - The analysis and the trim fit visited only the reference ends, with four tuning points a
       band, and missed band 4 at tt near 124 MHz, which crosses at about 2.3 MHz.
     - Serious
     - The analysis and the fit run over 121.9 to 128.1 MHz in 0.05 MHz steps, at every band and
       last count that the search can end on, on a tuning table of nine points a band.
     - phase_margin, bandwidth_low and bandwidth_high at every corner; analysis_bands (every
       band of the model's cold starts visited by the analysis); unit tests of the search's
       outcomes and of a trim table that leaves a point under 3 MHz
     - Met at every corner. Margins of 51.2, 54.8 and 50.8 degrees and crossovers of 4.18 to 6.17,
       3.21 to 4.71 and 3.54 to 6.79 MHz at tt, ss and ff (model bench, clean-clone CI run of
       3effeb3, model view). analysis_bands reads 0 at every corner and crossing
   * - CL2
     - The locked run's correction check passed with a dead pump.
     - Serious
     - The locked run is twinned by the same ten cycles with the pump held off.
     - pump_at_work at every corner (loop bench, the twin with cp_en low), and a unit test in
       which a dead pump fails
     - Runs in CI
   * - CL3
     - The first cycle after cp_en lifted mean vctrl by 35 mV at ss and 18 mV at tt while fb lagged.
     - Serious
     - Cancel at its cause the charge that the enable and the first pulse leave on vctrl. Measured
       at tt, the enable edge leaves 10.7 fC and the first pulse about 78 fC more source charge
       than a settled pulse
     - first_step row at every corner (loop bench)
     - Open in part. The enable edge and the sink half's first pulse are cancelled in the pump
       (M67 to M70), the source half's first pulse is not. Three attempts on the source half are
       recorded (failures, notes 8.7 and 8.12), and first_step is listed
   * - CL4
     - Lock was asserted with no sense of frequency, and a false lock never ended in cal_fail.
     - Serious
     - Lock needs 48 samples with outside low and vctrl inside 0.5 to 1.2 V from vctrl_window, and
       a lock lost soon after the release counts as a failed attempt.
     - Logic bench cases with shifted tuning tables
     - Open. Built with the lock rules of the next part of the plan (vctrl_window is listed in
       signoff/pending)
   * - CL5
     - A restart on the last cycle of a count kept the aborted search.
     - Serious
     - A new search takes priority over the decision update.
     - Logic bench restarts on every cycle of one search
     - Open, with CL4
   * - CL6
     - The coil's loss did not move with process or temperature.
     - Serious
     - The coil's series resistance becomes the kit's met5 resistor.
     - Every oscillator, noise and loop row with that coil
     - Open, with the amplitude calibration
   * - CL7
     - The core is centred on an extraction that places met3 to met4 capacitance over each MIM.
     - Serious
     - The range rows also run with that capacitance taken out of each MIM.
     - Own range rows on the second reading in signoff/vco_core.toml
     - Open (mim_plates in signoff/pending)
   * - CL8
     - Pump trims 5 to 7 lost the source cascode's headroom at ss, up to 9.3% mismatch at trim 7.
     - Margin
     - Bias the cascodes so that each keeps its saturation voltage plus 50 mV at 0.45 and 1.25 V
       and 1.71 V
     - pump_mismatch_low and pump_mismatch_high, worst over every trim code at every corner
     - Open. Three changes of the output stack did not hold every corner (failures, note 8.3).
       pump_mismatch_low and pump_mismatch_high are listed
   * - CL9
     - Tail steps alone cannot hold the tank amplitude within 0.45 to 0.6 V.
     - Serious
     - A digital amplitude calibration with a peak detector and a tail code.
     - Amplitude rows after calibration at every corner and band
     - Open (vco_amplitude_low in signoff/pending)
   * - CL10
     - Bench figures that were not the design's own: the model's start, Icp x R1, the vco bench's
       worst-picks, the settling run's divider delay and top level, vco_bias_start's sequence, the
       mismatch samples at tt alone, and pfd_cp's static phase, samples and spur at trim 4, which
       the table never sets.
     - Margin
     - Each figure is taken from the design and the run that it names.
     - Unit tests of each worst-pick in both orders, a changed R1 moving pump_icp_r1, the
       settling run on the top level's own core subcircuit, vco_bias_start with pll_ctrl's
       sequence, the mismatch samples at every corner, pfd_cp's search at every trim of the table
       and its ripple at the lock band's trim
     - Fixed in the benches. settle_vctrl and ref_error are met with the sequencer's timing, and
       the settling run instantiates the top level's core. At the table's trims the static phase
       error reaches 108.3 ps at ff and the worst mismatch samples 118.9 to 161.5 ps, at trim 1
       and 1.25 V (clean-clone CI run of 70cbd82), so static_phase and static_phase_mismatch are
       listed (failures, note 8.11)
   * - CL11
     - At the crossings (ss, 1.71 V, -40 C and ff, 1.71 V, 125 C) the tank swings 0.26 V and
       0.79 V a side, the pump differs by 4.27%, the static phase error reaches 84 and 93 ps
       without mismatch, the locked run starts 56 ps behind zero while the static phase is near
       -70 ps, and the loop crosses at 2.38 MHz at ff and 125 C.
     - Serious
     - The loop, model and pfd_cp benches also run at both crossings, the trim table is fitted
       over the corners and the crossings, and the locked run starts 50 ps behind the static
       phase error of its own settling run.
     - make crossings (doc/crossings.rst); misses as rows or in signoff/pending
     - Open. The locked run starts from its settling run's static phase and the trim table is
       fitted over the crossings. The crossing results are recorded (doc/crossings.rst, every
       bench at af59f0e, pfd_cp at the table's trims), and each miss is listed as crossing_* in
       signoff/pending. The pump and PFD do not hold the static phase error there (123 to 231 ps
       at trim 1 and 1.25 V at ss_cold, ff_hot and tt_rc_high), which stays open with
       static_phase
   * - CL12
     - The oscillator's pushing is read 0.6 to 2.3 ns after a tail step, 18.0 against 23.4
       MHz/mA settled, which puts the tail term 2.3 dB low.
     - Margin
     - Pushing read settled against an unstepped run, and the pump's flicker at the square of its
       duty.
     - vco_noise and jitter at every corner
     - Open. Not changed in this version; the jitter row holds with 0.6 ps of margin at ss

6. Review of the plan changed by section 5
==========================================

The plan as changed for CL1 to CL10 was read once more by hand arithmetic. The table lists the four
findings that held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - CP1
     - A count of fb_count cannot see the false locks of CL4, since one count of a 96-cycle
       window is 21 MHz.
     - Serious
     - 48 clk samples in a row with outside low, and vctrl inside 0.5 to 1.2 V from a clocked
       window comparator.
     - The shifted-table cases of CL4, and the lock time at 121.9 MHz within 9.5 us
     - Open, with CL4
   * - CP2
     - One amplitude calibration does not hold over the temperature range, because a
       constant-gm tail rises 2.2 times from -40 to 125 C while the coil's parallel resistance
       falls 1.75 times.
     - Serious
     - A tail whose hot-to-cold ratio is near 1.7, or a second comparator threshold near 0.55 V.
     - The amplitude drift case
     - Open, with the amplitude calibration
   * - CP3
     - The coil's loss moves a band by 39 MHz at ss over the temperature range, against 20 MHz of
       drift budget.
     - Serious
     - The reach left after the search error covers the measured drift, or the search error is
       narrowed.
     - The band drift case at every process corner
     - Open, with the range on both extraction readings
   * - CP4
     - A split varactor flattens the slope only by giving up fine range.
     - Margin
     - The trim is chosen from the band and the last count before a split varactor is tried.
     - The dense-grid rows of CL1
     - The trim from the band and the last count was fitted and gave no gain (failures, note
       8.2), so one trim a band stands. The split varactor was not tried

7. Review of the loop held over the reference range
===================================================

The loop held over the reference range was reviewed against the clean-clone CI runs and the
crossing runs. The table lists the findings, with the cover of each and its status on main.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - HT1
     - The vco, vco_range, model and loop benches copied each other's runs from a run store,
       keyed without the kit libraries or the simulator, so a figure could come from another
       bench's simulation or from an older kit.
     - Serious
     - No store and no cache. Every bench runs its own decks in its own run folder. The model
       bench measures every block, and the loop bench the mid-window frequency of each band, the
       fine sweep of the nearest two and the blocks that its settling run and the model's step
       response read.
     - The clean-clone CI run, with no run store in the project, and the bench times that
       .ci/run prints
     - Fixed. benches/spicerun.py runs each deck in the calling bench's folder and keeps
       nothing. In the clean-clone CI run of 9ca2c02 every row's figure equals that of b77bbb7's
       run with the store, but ref_error, which now comes from its own deck (1.546 and 1.613 mV
       at tt and ss, against 1.545 and 1.627)
   * - HT2
     - The static phase error misses at the trims that the table sets, 89.8 to 108.3 ps, because
       the pump's error charge is fixed while its current scales.
     - Serious
     - The pump's error charge scales with its current, and the current scale is re-centred with
       the loop filter.
     - static_phase and static_phase_mismatch at every corner at the table's trims, first_step,
       pump_mismatch at every code, the crossings
     - Built (notes 8.13, 9.1 to 9.5 and 10.1). With the flat reference the pump of source-switched
       legs gave 9.7 to 29.9 ps and a worst sample of 66.3 ps (clean-clone CI run of ba7e70f). With
       the PTAT reference it gives 16.6, 42.2 and 44.5 ps at tt, ss and ff at the table's codes 2
       to 6 and a worst sample of 84.5 ps at ss, over the 80 ps budget of RP4 (clean-clone CI run
       of fa24402); the error grows with the code at ff and -40 C
   * - HT3
     - The loop cannot lock at ss, -40 C and 1.71 V, where the varactors' C-V step leaves the
       window's bottom flat.
     - Serious
     - vvar from a pfet replica that tracks the varactors' threshold.
     - The model's cold start and dense analysis at both crossings as rows, and the drift bench
     - Open, with the loop locking at both crossings
   * - HT4
     - The clean-clone CI took 45.2 minutes with the run store, against an aim of 30 and a
       ceiling of 45.
     - Margin
     - Each bench runs only what its rows read. The bias start-up is judged on two short decks
       in place of the whole sequence, whose deck stays a make target.
     - The bench times that .ci/run prints, the whole run near 30 and under 45 minutes on 8 cores
     - Met on this machine. The clean-clone CI run of ba7e70f took 25.6 minutes and 161 CPU
       minutes on 8 cores (spec 20.8, faults 4.3), with the loop benches the last runs of the spec
       check (README, section 8); the run of 93c154e had taken 19.9 minutes. The runs of 9ca2c02
       and 181a32d took 42.6 and 47.6 minutes with the same benches on machines of this kind where
       each bench took about twice the CPU time. No bench was cut: the loop's whole-loop runs, the
       model's tuning tables and charge table and the 30 mismatch samples that hold most of the
       demand are each what a row reads

8. Review of the plan changed by section 7
==========================================

The plan as changed for HT1 to HT4 was read once more by hand arithmetic through the measured
tuning tables. The table lists the five findings that held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - PR1
     - With Icp x R1 flat over temperature, a loop locked cold at 4.4 MHz crosses at 2.7 MHz once
       the die warms, because the varactors' peak slope falls about as 1/T.
     - Serious
     - Icp x R1 rises about 1.65 times from -40 to 125 C.
     - The drift case with its crossover and margin, the dense analysis at the corners and
       crossings
     - Built (Design failures, section 10). pump_reference makes the unit current the difference of two
       pnp base-emitter voltages across a res_xhigh_po of R1's type, so Icp x R1 rises 1.73 times
       from -40 to 125 C and holds within 0.5% over process; pump_icp_r1, referred to 27 C, reads
       3.55 V at tt, ss and ff (clean-clone CI run of fa24402). The model bench reads the warm-up at
       ss and ff as project rows, and the trim fit counts it: the loop analysis of the committed
       sets gives 3.03 to 5.81 MHz at ss and 3.41 to 5.43 MHz at ff with 54.6 degrees or more (make
       trim-table). Lock points whose band cannot reach at the other end are counted apart
       (signoff/pending, drift_reach)
   * - PR2
     - The top code cannot give 3 MHz at ff, 125 C and 1.71 V, which needs 1.40 times the middle
       code against the 1.36 of the code ratios.
     - Serious
     - Codes from about 0.5 to 1.6 times the middle one.
     - The model's dense analysis at both crossings in CI
     - Built: codes 0 to 7 give 396 to 1188 uA at tt and 27 C, 0.47 to 1.40 times code 4, the PTAT
       reference adds about 1.33 times at 125 C, and the table keeps codes 2 to 6 (make trim-table);
       the crossings are not yet in CI
   * - PR3
     - The re-centred codes lie where the pump loses its cascode's saturation.
     - Serious
     - Both stacks budgeted at the top code at 1.71 V, -40 and 125 C, with every device at its
       saturation voltage plus 50 mV.
     - pump_mismatch at every code and corner, pfd_cp at both crossings
     - Open (note 10.2, signoff/pending, pump_headroom). With the PTAT current the top code at 125 C
       and 1.71 V leaves the source cascode 76 to 80 mV under its saturation voltage at 1.25 V
       (scratch operating points); up and down stay within 1.6% there, and pump_mismatch reads
       0.04, 0.11 and 0.07% at 1.25 V at tt, ss and ff (clean-clone CI run of fa24402). A lower
       current scale that kept the stack raised the static phase error at ff past what the locked
       run allows (note 10.1)
   * - PR4
     - Every crossing case as a CI row adds 45 to 48 minutes on 8 cores.
     - Serious
     - At the crossings CI holds the model's rows alone. The vco, pfd_cp and loop cases run in make
       crossings, and what misses there is listed.
     - The bench times that .ci/run prints
     - Budgeted. CI holds no crossing row yet. The two model runs at the crossings come to about
       19 CPU minutes, and make crossings runs the vco, pfd_cp and loop benches there
   * - PR5
     - The logic bench and the trim fit read committed parameter sets that nothing keeps current.
     - Serious
     - The model bench compares its own fit with the committed set of its corner and prints the
       largest relative difference.
     - committed_set at every corner, with unit tests of the comparison
     - Met at every corner. committed_set reads 1.7e-7, 2.5e-7 and 2.6e-7 % at tt, ss and ff
       (clean-clone CI run of 9ca2c02, model view), the rounding of the files' nine digits, against
       0.001 %

9. Review of the pump of steered legs
=====================================

The design with the pump of steered legs was reviewed by running the whole CI on a clean clone, by
reading the pump's netlist device by device, the settling run's vctrl and step record against the
model at ss, and the locked run's figures at every corner. The table lists the four findings that
held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - RP1
     - The pump is not the specified single-ended cascoded pump with its switches at the
       current-source sources. Each leg's source device drives transmission gates at its drain,
       which steer it to out or to a rest node.
     - Serious
     - Each leg with its own source switch and a cascode biased from a replica, the PFD drivers
       inside the pump, en gating the drivers, and the replica amplifier setting the source half
       against out. The steered legs stay, listed, only after three recorded attempts.
     - xschem/charge_pump.sch, and every row that the steered legs meet
     - Built (xschem/charge_pump.sch and its leaf xschem/pump_leg.sch; Design failures, notes 9.1
       to 9.5). Each leg switches its own current at its current devices' sources, with short
       cascodes to out. In the clean-clone CI run of ba7e70f static_phase reads 9.7, 29.9 and 27.3
       ps at tt, ss and ff, the worst mismatch sample 66.3 ps (ss), the spur -50.1, -48.4 and -55.6
       dBc, up and down within 0.08%, jitter 0.39 to 0.59 ps and Icp x R1 3.35 to 3.73 V
   * - RP2
     - model_agreement read 23.1% of the step at ss against 20%, and stood in the pending list.
     - Serious
     - The model's pump costs what the transistors cost over the 1 ns start.
     - model_agreement at every corner
     - Met at every corner with the pump of source-switched legs and the model's charge table
       (SP4): 4.8, 5.8 and 7.6% of the step at tt, ss and ff (clean-clone CI run of ba7e70f). With
       the steered legs it had been met again at 6.9, 15.9 and 15.8% from a charge slope (note
       8.16)
   * - RP3
     - first_step reads the proportional path's answer to the locked run's 50 ps start, about
       Icp x R1 x 50 ps / 8 ns, and not the first pulse's error.
     - Serious
     - Each cycle's charge from C1 V(C1) + C2 V(vctrl) less the pump-off twin's, the first against
       pfd_cp's settled charge-against-phase line, within 10% (section 10, SP3).
     - first_step
     - Built as SP3 gives it. The row reads 8.5, 7.4 and 15.0% at tt, ss and ff (clean-clone CI
       run of ba7e70f) and stays listed with three recorded attempts (Design failures, note 9.8)
   * - RP4
     - The worst mismatch sample of the static phase error lies 4.7 ps under its limit at ss, and
       the crossings have not been run with this pump.
     - Margin
     - The worst sample budgeted at 80 ps at every corner, the crossings run with the pump that
       lands, and the rising Icp x R1 and the tracking varactor bias built before the crossing rows.
     - static_phase_mismatch, make crossings
     - Built in part. With the flat reference the worst of the 30 mismatch samples was 66.3 ps at
       ss (clean-clone CI run of ba7e70f), and make crossings on c2f350f gave 22.6, 32.2 and
       11.2 ps at ss_cold, ff_hot and tt_rc_high with worst samples of 62.8, 62.8 and 41.8 ps
       (doc/crossings.rst). With the PTAT reference the worst sample is 84.5 ps at ss (clean-clone
       CI run of fa24402), over the 80 ps budget, and make crossings has not been run with it
       (signoff/pending, crossings_pump)

10. Review of the plan changed by section 9
===========================================

The plan as changed for RP1 to RP4 was read by hand arithmetic and a small behavioural model of one
source-switched leg. Nothing was run in ngspice for it. The table lists the four findings that held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - SP1
     - A pfet unit at L = 1 um and 0.15 V overdrive gives a 1.8 ns switch node at ss and 125 C
       against 0.46 ns for the nfet, so the halves' pulses would need to lie about 410 ps apart.
     - Serious
     - Both halves with equal L2/mu, overdrive and switch drop, so their switch nodes settle alike
       and fast against the 0.31 to 0.53 ns overlap.
     - pfd_cp's charge per cycle of each half against pulse width at both temperature ends
     - Built otherwise. The nfet current device is at L = 0.5 um and the pfet at L = 0.18 um, with
       cascodes at L = 0.15 um, because with longer devices the cascodes' source nodes delayed each
       half and the spur read -28 dBc; the widths match the two halves' tails (note 9.3). The
       model bench's charge table gives each half's charge against pulse width at every code, at
       each corner's own temperature; pfd_cp prints no such table at the temperature ends
   * - SP2
     - An off switch node falls about 100 mV a decade of time, so after 1 us of preset the first
       source pulse moves 63% of a settled one.
     - Serious
     - The legs kept in their periodic state through preset, or each switch node clamped near
       pinch-off while off.
     - The locked run's first-cycle charge of each half
     - Built. The PFD pulses up alone while en is low and the drivers give it to both halves
       (note 9.6); in the model bench's table a 0.5 ns pulse 1 us after the last moves 75 to 83%
       of a running one at tt, so the first pulse after a long preset would fall short. The first cycle's charge of the two halves together is read (first_step);
       the halves' own charges are not separable on out. The pulses' net charge flows into vmid
       during the search, which no bench runs yet (signoff/pending, preset_charge)
   * - SP3
     - The charge per picosecond of RP3's first fix fails an ideal pump, since C1 takes only 71 to
       79% of a pulse's charge within its cycle and the raw phase error crosses zero.
     - Serious
     - Each cycle's charge from C1 V(C1) + C2 V(vctrl) between matching instants, less the
       twin's, against pfd_cp's settled line at the same phase error.
     - first_step, with tests on known charge records
     - Built, with RP3; listed (note 9.8)
   * - SP4
     - The 1 ns start drives the stack out of its range, and a model pump of DC current misses
       what the pulses cost.
     - Serious
     - The model's pump fitted from pulsed runs of each half at its corner and trim, and the loop
       gain taken from the fit's charge slope at the lock point.
     - model_agreement, and the dense analysis with the fitted slope
     - Built. The model bench measures each half's charge per pulse at every code over widths of 0
       to 1.5 ns, output levels of 0 V to vdd and gaps of 8 ns and 1 us, the model's pump reads it
       at each pulse, and the loop analysis takes the table's slope at the lock point.
       model_agreement reads 4.8, 5.8 and 7.6% (clean-clone CI run of ba7e70f)

11. Review of the pump of source-switched legs with its PTAT reference
======================================================================

The design with the pump of source-switched legs and its PTAT reference was reviewed by running the
whole CI on a clean clone of 6df248e, by reading the pump, its legs and its reference device by
device and the locked run's charges cycle by cycle at every corner, and by rerunning the held-out
PVT grid of the model bench and the held-out logic cases. The table lists the five findings that
held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - PT1
     - At any supply other than its corner's the model bench stops on "the charge grids differ at
       pump_level_6" before it prints a margin, crossover, lock time or jitter, so four of six
       held-out points inside the box gave no figure.
     - Serious
     - committed_set is judged only where a committed set exists for that corner, temperature and
       supply. Elsewhere that figure alone reads as not comparable and fails its own row, and every
       other figure is printed.
     - A test of the comparison at a supply other than the committed one, and the box grid, whose
       points must all give figures
     - Closed: every point of the box gave every figure (make box on d938ea9), tests of the comparison in tests/test_model_bench.py
   * - PT2
     - The loop is still short at the cold end of the box, where tt at -40 C and 1.71 V never locks
       (37.9 degrees, 0.90 to 9.35 MHz, 10 lock points unreached) because the lock points of least
       gain sit where the tuning curve flattens at the bottom of the window.
     - Serious
     - The search's level follows the varactors' C-V step, in place of HT3's fix, before the other
       open work. The model bench runs over a grid of the box (tt, ss and ff at -40, 27 and 125 C
       and at 1.71 and 1.89 V) as a recorded make target, whose document gives every point's
       margin, crossover, unreached lock points and lock time, and every miss is listed.
     - The box grid, and the crossing rows of PR4
     - Recorded: 8 of 18 points meet every limit and the 10 misses are listed (box_* in signoff/pending, doc/box.rst); the search's level at the step is open
   * - PT3
     - A band chosen at one end of the temperature range cannot reach its frequency at the other at
       285 of 289 lock points at ff and 135 of 369 at ss, so warmup_bandwidth_low at ff is read on
       4 points and a part calibrated cold loses lock as it warms.
     - Serious
     - The search's level follows the step, and where the fine range still cannot cover the drift,
       pll_ctrl re-centres the band while locked and the warm-up analysis does what the logic does.
     - The drift work of the range on both readings of the extraction (CP3, CL7): the warm-up rows
       at ss and ff over every lock point, and a logic case of a temperature ramp around the model
     - Open (drift_reach in signoff/pending)
   * - PT4
     - README section 3 and the datasheet give the run of ba7e70f with the flat reference, while the
       design carries the PTAT reference, and the README's CI time names an earlier run.
     - Margin
     - README, the datasheet and its table of characteristics are taken from a clean-clone CI run
       of the commit that carries the design.
     - The run named in each
     - Open
   * - PT5
     - The loop analysis reads each half's charge slope at the overlap (0.375, 0.520 and 0.285 ns
       at tt, ss and ff) from widths of 0, 0.25, 0.5, 1.0 and 1.5 ns, across the source half's
       turn-on, so at the locked runs' points the model's slope of 1.049, 0.701 and 0.866 mA lies
       21% over and 8% and 15% under the 0.870, 0.760 and 1.018 mA of pfd_cp's settled line, which
       model_agreement does not see.
     - Serious
     - As GL1 to GL5 correct it, the loop gain is the forward slope of the half that moves at the
       lock point, read from a table dense where it is read and held against a two-sided line of
       the transistors.
     - The gain row, pfd_cp printing each half's charge against width near the overlap, and the box
       grid
     - Closed by GL1 to GL5: the moving half's slope lies 2.1 and 7.1% from the line at ss and ff and 14.3% at tt, listed (gain_at_lock)

12. Review of the change for PT5
================================

The change for PT5 (a dense charge table at the overlap, the mean of both halves' slopes there, a
row against pfd_cp's settled line, and each half within 20% of its current) was read with the
model's charge tables, the loop analysis, the loop bench's line and locked-run decks and waveforms,
pfd_cp's search runs and the bench times of the CI run of 6df248e, and worked through with small
scripts on the project's own functions. Nothing was simulated for it. The table lists the five
findings that held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - GL1
     - The mean of both halves at the overlap is not the loop's gain at lock, because near lock
       only one half moves (the sink at tt and ff, the source at ss), and at ff the sink's slope
       alone puts 12 of 276 lock points under 3 MHz.
     - Serious
     - At each lock point the analysis finds the model's own zero-charge phase from the table and
       takes the forward slope of the half that moves there, at its own width. Within a few
       picoseconds of equal widths both halves are judged and the worse kept.
     - A test on a synthetic table (sink 0.75 mA, source 1.05 mA, +45 fC at equal widths) that must
       give 0.75 mA, and 1.05 mA with the sign swapped, and the margin and bandwidth rows at every
       corner
     - Closed: the synthetic table gives 0.75 and 1.05 mA (tests/test_loop_analysis.py); the sink moves at tt and ff and the source at ss, as in the locked runs; bandwidth_low at ff reads 2.77 MHz, listed
   * - GL2
     - fb drives the settled line's deck directly while ref passes the reference buffer, so both
       offsets land as leads at the PFD's pins and the line measures the source half 66 to 190 ps
       past the overlap, which also explains first_step's 36.7% at ff.
     - Serious
     - The ladder is placed in offsets at the PFD's pins on both sides of the pump's own zero, with
       the lag and lead slopes reported apart and the zero interpolated. The gain row compares the
       model's slope of the moving half with the line's slope on the same side, and first_step is
       read against that line.
     - The gain row at every corner, at ff the lag side within 10% of the locked run's own fit, and
       a test in which a ladder on one side only must fail
     - Built: gain_at_lock met at ss and ff, 14.3% at tt, and first_step 17.4, 11.8 and 15.0%, both listed with their attempts
   * - GL3
     - Each half within 20% of its DC current fails at ff, where the sink's pulsed slope at trim 6
       lies 19 to 26% under its 0.982 mA at every width, a shortfall that neither faster drivers
       nor a longer reset delay reach.
     - Serious
     - Linearity is judged against the half's own slope at its lock width (its slope up to 0.3 ns
       wider within 20% of it), any added reset delay is capped by the static phase row (about
       +60 ps at tt), and the sink's shortfall is recorded as a pump finding of its own.
     - The linearity figure at ff for trims 2 to 6, and static_phase_mismatch at ss after any change
       of the reset delay
     - Built: pump_linearity 13.3, 16.6 and 8.7% at tt, ss and ff; the sink's shortfall is Design failures, note 9.9; no reset delay was added
   * - GL4
     - The dense table as first written takes each pulse deck from 210 to 882 pulses, which would
       bring the spec check to about 36 minutes and CI to about 44.
     - Serious
     - Dense widths only where the gain is read (the running gap, two or three levels inside the
       window, two pulses a width in a stepped train), or the gain taken from the two-sided line
       of GL2.
     - The bench times in the CI log, near 30 minutes in all
     - Built: a train deck of 111 pulses at reltol 1e-4 for each half at codes 2 to 6; bench times in the CI log
   * - GL5
     - A width grid anchored on the overlap changes 2 to 5 of 17 widths on the parameter file's
       round trip of 9 significant digits, so committed_set would fail an unchanged design.
     - Serious
     - The dense widths are snapped to multiples of 25 ps, or grids are compared within 1 fs.
     - A test that writes, reads and compares a grid built from an overlap of 3.7494645712e-10 s
       and expects no difference
     - Closed: widths on whole 25 ps steps, and the round trip of a grid from 3.7494645712e-10 s is tested
   * - DS1
     - Lock window given as 0.5 ns and stress as greatest at ff, while the window follows corner
       and ff at 1.89 V and 125 C exceeds 1.95 V.
     - Minor
     - Both statements corrected.
     - Datasheet sections 2, 3, 5 and 10, README section 4
     - Closed
   * - PF1
     - With the PFD's kit cells extracted, mismatch samples reached 116 ps at ff and 132 ps at ss.
     - Serious
     - Dynamic 2 um PFD, source NAND scaled, vbn kick returned.
     - static_phase_mismatch
     - Closed: 30.4, 66.0 and 33.9 ps (CI of 010bfb6)
