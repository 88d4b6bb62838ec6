# Limtank real-number model

## 1. Design

The model closes the loop around the pll_ctrl logic with real-number SystemVerilog blocks, one block a file, and runs in Verilator 5 (`--binary --timing`). Every block works in seconds (timeunit 1 s, precision 1 fs) and reads its parameters at run time from the corner's parameter file (`+params=FILE`). A missing file, a missing name or an unparsed line ends the run with a fatal error, and nothing has a default. A file may hold the tuning curves of some bands alone, as the loop bench's file holds its locked band's, and a run that enters another band then ends with a fatal error.

The parameter sets are measured by `model_fit.py`, which runs the block decks in the calling bench's own folder. `loop_analysis.py` gives the crossover and margin at every lock point that the search can end on, `fit_trim.py` fits the trim table over the committed sets (`make trim-table`), and `noise_budget.py` adds up the jitter by source. The model bench compares its own fit with the committed set of its corner (committed_set), so a set that no longer describes the design fails CI until `make model-params` measures it again.

Edges are events at their own times. The reference, fb, fb_count, up and dn change at the instant that their equation gives, to 1 fs, and the PFD, pump and lock window act on those instants. The continuous state advances on a solver step of h = 50 ps. The filter takes the pump's charge on the rising edge of the step clock and the oscillator advances half a step later, so every oscillator step starts from the newest vctrl. The 4 GHz phase is never sampled cycle by cycle. The divider finds each crossing of the count inside a step by linear interpolation of the phase, which is exact because the frequency is held over the step.

## 2. Blocks

The table gives each block's equation and the parameters it reads. F_B is band B's row of the tuning table, φ the oscillator phase in cycles and n0 the divider's count at load.

| Block (file) | Equation | Parameters |
|---|---|---|
| Oscillator (vco.sv) | f = F_B(vctrl), linear between table points and held beyond the ends, so the local slope is the segment's. φ(t + h) = φ(t) + f h. f = 0 until vco_start_s after vco_en, and while bias_en or vco_en is low | vco_points, vco_vctrl_J, vco_freq_B_J, vco_start_s |
| Divider (divider.sv) | fb rises where φ + n0 crosses 32 k and falls at 32 k + 16. fb_count = floor((φ + n0) / 32) mod 2, so it runs at fvco / 64. Each edge comes divider_delay_s after its crossing | divider_delay_s |
| Reference buffer (ref_buffer.sv) | ref(t) = ref_in(t − ref_delay_s) | ref_delay_s |
| PFD (pfd.sv) | ref's rising edge sets up and fb's sets dn, and each edge time is kept. Both clear pfd_reset_s after both are high, and edges are ignored while they clear. Both are held clear while cp_en, set on ref's falling edge and cleared at once, is low. The phase error of each pair is t_fb − t_ref | pfd_reset_s |
| Pump (charge_pump.sv) | Each pulse of a half, while cp_en is high, moves Q_half(trim, gap, vctrl, w) as its width w grows, the charge of the table at the gap since that half's last pulse and vctrl at the pulse's start, interpolated linearly in w and vctrl and in log(gap). Near the rail that a half drives toward its current falls linearly to zero over the last 0.2 V | pump_width_*, pump_level_*, pump_gap_*, pump_charge_HALF_T_G_L_W, vdd |
| Filter (loop_filter.sv) | C2(vctrl) dvctrl/dt = i − (vctrl − v1) / R1 and C1 dv1/dt = (vctrl − v1) / R1 + preset × (vmid_s − v1) / R_vmid. C2 is linear between its three measured points and held beyond them | filter_r1_ohm, filter_c1_f, filter_c2_045_f, filter_c2_085_f, filter_c2_125_f |
| vco_bias (vco_bias.sv) | vmid_s = vmid_v while bias_en is high, else 0. R_vmid = τ / (C1 + C2(0.85 V)), with τ = bias_tau_fast_s while fast is high and bias_tau_slow_s otherwise | vmid_v, bias_tau_fast_s, bias_tau_slow_s |
| Lock window (lock_window.sv) | At fb's rising edge one flop takes ref(t − window_s), and at ref's rising edge the other takes fb(t − window_s). outside is their OR, so it reads 1 once the edges are window_s or more apart | window_s |

Each filter step adds the pump charge of the step, Q(t) − Q(t − h), to C2. The pump keeps Q as an exact integral over its switching instants, so a pulse that starts and ends inside a step still brings its exact on-time. The charge then moves through R1 by the exact exponential of the two-capacitor network (time constant R1 C1 C2 / (C1 + C2), about 10 ns), and the preset gate acts last.

The charge table comes from pulsed transient runs of each half at every trim code, with the pump's inputs driven by bench sources of 50 ps edges and its output held at 0 to 1.5 V and vdd: at each level one pulse of each width (0 to 1.5 ns) 1 us after the last, and a train of five pulses of each width 8 ns apart, whose last gives the running charge. Each pulse's charge is read over 8 ns less the half's off current. The loop analysis takes the mean of the two halves' charge slopes dQ/dw at the PFD's overlap width, the lock point's vctrl and the running gap as the pump's gain. Icp(trim) is still the DC sink current with the output held at 0.85 V, which the register map and the pfd_cp rows use.

The vco_bias time constants were measured with C1 and C2 hung on vmid through the preset gate. The model therefore makes vmid a source behind τ / (C1 + C2), and the filter itself is its load, so a preset from cold or from a rail settles with the measured time constant.

Three parts of the model are not fitted at the corner. The pump's rail guard of 0.2 V only keeps a long pulse from driving vctrl past a rail, since the table holds each pulse's charge at its starting level. The oscillator's own references (vgate, vvar and the tail) are taken as settled at vco_en, which the sequencer's 32 bias cycles give. The frequency has no dependence on supply or amplitude beyond the table.

## 3. Runs

`make model-sim` builds `build/model/limtank_sim` from model/*.sv and rtl/pll_ctrl.sv, with model_run as the top. The table lists its modes.

| Plusargs | Run | Output |
|---|---|---|
| `+params=FILE` | Parameter file, needed by every mode | |
| `+mode=sweep +fref_low=HZ +fref_high=HZ +count=N +phases=P` | Cold start at N reference frequencies, evenly spaced, and P counter phases each (n0 = 64 p / P cycles). The filter and vmid start at 0 V and the logic is released from reset after 4 reference cycles | One line a case, `case fref=HZ phase=P band=B lock=0/1 cal_fail=0/1 lock_time_us=X reach_mhz=R`, then `sweep cases=N failures=F worst_lock_time_us=X` |
| `+mode=step +fref=HZ +band=B +trim=T +vctrl=V +start_error=S +cycles=C +out=FILE` | Logic held in reset and bypassed. Bias settled, oscillator running, vctrl and C1 at V, pump released so that fb lags ref by S at the first compared edge | FILE holds `ref_edge_s phase_error_s vctrl_v` for C reference cycles from the first compared edge, after one `#` header line |

The lock time counts from the release of rst_n to lock. The reach is the smaller margin of the chosen band beyond 32 × fref at the ends of the 0.45 to 1.25 V window. A sweep case fails when it does not lock, raises cal_fail or reaches less than 20 MHz beyond the target. A case that never locks prints its lock time as inf, and so does the worst lock time. In a step file the phase error is the nearest fb edge less the reference edge (positive when fb lags), and vctrl is the mean over the reference cycle that ends at the edge.

A cold start takes about 0.23 s of CPU. A sweep of 40 frequencies from 121.9 to 128.1 MHz with 4 phases each took 37 s for its 160 cases (model_run sweep with model/params/tt.txt, schematic view), with no failure, a worst lock time of 7.89 us and a least reach of 56.0 MHz.

## 4. Assertions

The model checks the conditions below on every run. A failure prints a line beginning `ASSERT` and ends the run with a non-zero exit.

| Check | When |
|---|---|
| vctrl and C1 within 0 V and vdd, to 1 uV | Every solver step |
| band and trim never unknown | Every clk edge out of reset |
| lock low once the PFD's last phase error has been window_s or more for more than 7 clk samples in a row (4 that drop lock, plus the two synchroniser flops and the lock register) | Every clk edge out of reset |

Verilator is a two-state simulator, so the unknown check cannot fire in this model. Unknown outputs are covered by the logic's Icarus reset test.

## 5. Logic bench

`benches/logic.py` builds `benches/logic_bench.sv` around the model with Verilator, runs it with each committed parameter set (`model/params/tt.txt`, `ss.txt` and `ff.txt`), and runs the Icarus reset test (`make logic-reset`). It prints `failures`, `cases`, `worst_lock_time_us` and `reset_unknowns`, and exits non-zero when a build or a run fails or a figure is missing. It builds in its run folder ($SIGNOFF_DIR, or build/logic_bench outside signoff), and parameter files named on its command line replace the committed sets. The bench runs the cases below with each parameter set, and a failed check fails its case without stopping the bench. Every case that expects lock also requires it from the first pump release, with no time-out repeat of the search.

| Case | Checks |
|---|---|
| Cold start at 40 reference frequencies from 121.9 to 128.1 MHz, and at 125.78 and 123.25 MHz, with 4 counter phases each | Lock within 20 us, no cal_fail, the chosen band reaches 20 MHz beyond 32 × fref, lock held for 0.5 us. The worst lock time is printed |
| Oscillator range moved down and up by 1 GHz, so no band reaches | cal_fail after exactly two pump releases, never lock, pump off 2 us later, STATUS reads the failed state. A restart over SPI on the mended range locks |
| Reference at 100 and 150 MHz | cal_fail, never lock, pump off |
| Reference stopped low for 50 cycles while locked | lock and cp_en low by the 8th fb_count period after the last clk edge (fb_count clocks the watchdog), one new search after the reference returns, lock without cal_fail |
| C1 and vctrl held at 0 V (search by auto_recal) and at vdd (search by restart) until the search starts, with the reference that puts 32 × fref on a band's frequency at vmid | The nearest band at vmid, lock without cal_fail |
| rst_n asserted in the band search | Every output at its reset value, one fresh start after release, lock without cal_fail |
| Registers at 4 MHz sclk with a 121.9 MHz reference | CTRL, BAND, TRIM and the eight trim table entries written with two complementary values and read back, STATUS against the pins, COUNT within 12 of 192, manual band and trim reach the band and trim pins |
