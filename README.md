# Limtank

Limtank is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the sampling clock of a
high-speed ADC. It carries the capacitive-feedback cross-coupled LC oscillator of a published 76 GHz
BiCMOS imaging synthesizer ("A 76GHz PLL for mm-Wave Imaging Applications", Nguyen, Kim and Sodini,
IEEE MTT-S IMS 2010, section III) down to this process. The pair's gates are AC-coupled through MIM
feedback capacitors and biased through resistors, and each varactor is an inversion-mode pfet_01v8
in series with a cap_mim_m3_1 whose middle node is biased through a resistor, so the varactor bias
is set apart from the pump's swing. The reference (121.9 to 128.1 MHz) is multiplied by 32 to 3.90
to 4.10 GHz with a 5 MHz loop bandwidth, and the output is a differential CML clock into the ADC's
clock load.

## 1. Status

Limtank starts itself. From reset, pll_ctrl brings up the bias and the oscillator, searches the band
by counting the divided oscillator against the reference, sets the pump trim of that band from a
table, releases the loop and watches the lock window. Every analog block is a transistor circuit of
kit devices. The oscillator core is drawn in Magic and every bench simulates its extracted netlist,
while the other blocks are simulated from their schematics, with the kit cells inside them taken
from the kit's own layouts extracted by Magic. The PFD is a tri-state PFD of two dynamic stages a
side on 2 um devices. The pump is the specification's cascoded pump with its switches at the
current-source sources and a PTAT reference, its two halves' switch gates driven to keep time over
corners and its sink's gate line guarded against the kick of its devices' channels. The model's
loop gain at lock is the charge slope of the pump half that moves there, read from a running table
in 25 ps steps. The clean-clone CI run of 010bfb6 (30.5 minutes on 8 cores) gives section 3.

The table gives what is met and what stands in `signoff/pending`, which CI prints, with the run that
shows each.

| Item | Figures | Status | Run |
|---|---|---|---|
| Rows of the specification with a bench, tt, ss and ff | Section 3 and `doc/characteristics.rst` | 55 of 58 spec items met, the 3 misses listed; SIGNOFF OPEN | clean-clone CI run of 010bfb6 |
| Drawn core, DRC in KLayout and Magic, LVS, range on the extraction | Section 4 | SIGNOFF PASS | vco_core configuration, same run |
| Planted faults | window_delay, search_sign, pump_trim_leg and varactor_well_tap caught | met | same run |
| Static phase error, worst of 10 mismatch samples, with the PFD's cells extracted | 30.4, 66.0 and 33.9 ps at tt, ss and ff | met; Design failures, section 12 | pfd_cp bench, same run |
| First cycle's charge against the settled line | 11.7, 10.9 and 11.6% | listed (first_step) | loop bench, same run |
| Lock window driven as the top level drives it, at ss | ref and fb 0.75 and 0.85 ns apart read as inside | listed (window_drive) | scratch run of the tree of 1d76e23 |
| Model bench over the box, 18 points | every figure at every point, 8 points meet every limit; not rerun since the PFD and pump changes | 10 points listed (box_*) | `make box` on d938ea9, `doc/box.rst` |
| Least tank amplitude at tt and ss, C2 at 1.25 V | 0.429 and 0.353 V, 1.024 to 1.084 pF | listed (vco_amplitude_low, c2_window_high) | vco bench, same run |
| Source cascode at the top code, 125 C and 1.71 V (Design failures, note 10.2) | short of saturation | listed (pump_headroom) | scratch operating points of the pump |
| Crossing corners with the flat reference | `doc/crossings.rst` | not closed, listed (crossing_*, crossings_pump) | `make crossings` on c2f350f, outside CI |
| Parts not built or not yet simulated, bench and tool questions | `signoff/pending` | listed (vctrl_window, amp_detect, preset_charge, source_op_state, drift_reach, vctrl_load, reltol, mim_plates) | as each key names |

The datasheet, `doc/datasheet.rst`, gives the pins, registers, every row at every corner with the
run that made it, power and area by block, and what changed from the published design.

## 2. Block diagram

```
 ref_in --50R--> ref_buffer --ref--+---------------------> pfd --up,dn--> charge_pump --> loop_filter --vctrl--+
                                   +---------------------> lock_window --> outside       ^ trim, en   ^ preset     |
                                   +--> tspc_div2 --clk--> pll_ctrl --band, trim, en, preset, fast--+          v
                                                              ^       bias_cgm --nbias--> vco_bias --> vco_core <--> vco_coil
                                                     fb_count |                                        |
         fb (125 MHz) <-- tspc_div2 x3 <-- cml_to_cmos <-- cml_div2 <-- cml_div2 <--------------------+
            +--> tspc_div2 --> fb_count (fvco/64)                                                      +--> cml_buffer --> clk_p, clk_n
```

## 3. Results

The table gives the figures of each corner in the `signoff run` of `.ci/run` on a clean clone of
commit 010bfb6. The oscillator core is its extracted layout in every bench, the kit cells are
simulated from their own layouts extracted by Magic, and the other blocks are schematics. Each figure
names its bench in `signoff/limtank.toml` (the range rows also in `signoff/vco_core.toml`), and
model figures come from the real-number model fitted at that corner
in the same bench run. Every row with its limit is in `doc/characteristics.rst`, and the loop
bench's method is in the datasheet, section 9.2.

| Figure | tt | ss | ff | Limit | Bench | Status |
|---|---|---|---|---|---|---|
| Static phase error of the settling run, mean of its last ten cycles (ps) | -6.8 | -27.9 | 5.3 |  | loop, settling run | printed |
| Largest phase error, ten cycles on transistors started 50 ps behind that static phase error (ps) | 35.7 | 25.1 | 49.7 | 100 at most | loop, locked run | met |
| Phase error at the last edge with the pump held off (ps), and the locked run's margin over a quarter of the start offset (ps) | 42.3, 29.8 | 11.7, 19.5 | 53.5, 25.1 | margin 0 at least | loop, locked run and twin | met |
| Settled line at the PFD's pins: zero (ps), lag and lead slopes (mA) | -12.8; 1.074, 1.065 | -34.8; 0.810, 0.786 | -1.9; 0.824, 0.848 |  | loop, line | printed |
| Model's slope of the moving half at the lock point (mA), and its difference from the line's side (%) | 1.041; 3.1 | 0.766; 2.5 | 0.852; 3.3 | 10 at most | loop and model | met |
| First cycle's charge after cp_en against the settled line at the same phase error (%), and the two charges (fC) | 11.7; -54.4, -61.6 | 10.9; -47.2, -53.0 | 11.6; -41.4, -46.8 | 10 at most | loop, locked run and twin | missed, listed |
| Supply power of the locked loop (mW) | 19.09 |  |  | 35 at most, tt | loop, locked run | met |
| Settling to 100 ps and overshoot from a 1 ns start (ns, ps) | 144, 142 | 184, 167 | 296, 256 |  | loop, settling run | printed |
| Model against the settling run, step response error (% of the measured start) | 7.1 | 4.3 | 7.3 | 20 at most | loop, settling run | met |
| Phase margin, least over the reference grid (deg) | 53.9 | 52.2 | 56.0 | 50 at least | model | met |
| Loop bandwidth over the reference grid, least and greatest (MHz) | 3.07, 7.12 | 3.72, 6.78 | 3.11, 4.82 | 3 to 8 | model | met |
| Warm-up crossover, least and greatest (MHz), and margin (deg) |  | 3.29, 6.51; 52.5 | 3.23, 4.82; 53.8 | 3 to 8, 50 at least | model | met where the band reaches (drift_reach listed) |
| Lock from cold start, worst of 160 cases (us) | 7.94 | 7.72 | 7.90 | 10 at most | model | met |
| Integrated jitter, 10 kHz to 40 MHz, estimate (ps rms) | 0.53 | 0.54 | 0.38 | 1.5 at most (stretch 1.2) | model | met |
| Oscillator phase noise at 1 MHz, estimate (dBc/Hz) | -111.2 | -113.3 | -110.0 | -106 at most | vco_noise | met |
| Reference spur, at the lock band's trim (dBc) | -58.3 | -45.9 | -60.2 | -40 at most | pfd_cp | met |
| Static phase error, worst over the window and the table's trims (ps) | 9.3 | 21.6 | 14.8 | 100 at most | pfd_cp | met |
| Static phase error, worst of 10 mismatch samples at the table's trims (ps) | 30.4 | 66.0 | 33.9 | 100 at most | pfd_cp | met |
| Each pump half's slope to 0.3 ns over its lock width against its slope there, worst (%) | 9.9 | 8.9 | 9.6 | 20 at most | pfd_cp | met |
| Lowest and highest frequency covered (GHz) | 3.599, 4.409 | 3.426, 4.197 | 3.802, 4.616 | 3.90 at most, 4.10 at least | vco, vco_range | met |
| Least overlap of adjacent bands (MHz) | 99.1 | 62.2 | 111.5 | 20 at least | vco, vco_range | met |
| Oscillator gain near 4.0 GHz, window average (MHz/V) | -270 | -254 | -237 | -312 to -168 | vco | met |
| Tank amplitude per side, least to greatest (V) | 0.43 to 0.53 | 0.35 to 0.49 | 0.50 to 0.59 | 0.45 to 0.6 | vco | least missed at tt and ss, listed |
| Capacitance on vctrl at 0.45, 0.85, 1.25 V (pF) | 0.69, 0.89, 1.06 | 0.73, 0.99, 1.08 | 0.67, 0.88, 1.02 | 0.6 to 1.0 | vco | 1.25 V missed, listed |
| Reference settling in pll_ctrl's sequence at 121.9 MHz, vgate, vmid, vctrl (ns) | 186, 236, 119 | 250, 313, 116 | 130, 153, 119 | 400 at most | vco_bias_start | met |
| PFD overlap at zero phase error, widest of the table's trims (ns) | 0.38 | 0.50 | 0.30 | 1.3 at most | pfd_cp | met |
| Pump up/down mismatch at 0.45 and 1.25 V, worst of trim codes 0 to 7 (%) | 0.01, 0.04 | 0.04, 0.11 | 0.02, 0.07 | 4 at most | pfd_cp | met |
| Pump current at trim 4 times the filter's own R1, referred to 27 C (V) | 3.55 | 3.55 | 3.55 | 3.1 to 3.9 | pfd_cp | met |
| Divider chain and output buffer power (mW) | 3.41, 6.31 | 3.22, 5.24 | 3.69, 6.97 | 5.4, 7.2 at most | divider | met |
| Logic bench failures, and outputs unknown after reset | 0, 0 |  |  | 0 | logic | met |
| Routing violations, worst setup and hold slack of the stock flow (ns) | 0, 1.18, 0.19 |  |  | 0, 0 at least | flow | met |

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and
C). The logic bench runs once, with the model parameter sets of all three corners, and the flow
bench once, with the slow and fast corners of the standard cells. Phase noise and
jitter are estimates from simulated sensitivities and device noise, because ngspice has no periodic
noise analysis and its devices are silent in transient. The oscillator's figure comes from its
impulse sensitivity, taken from 20 charge kicks in one transient, and `.noise` at six points of the
cycle. The jitter budget adds the pump and R1 from `.noise` at the lock point, and the reference
buffer and dividers from `.noise` and their edge slopes, each shaped by the loop. The pump gives
most of the jitter at every corner. The kit's res_xhigh_po carries no thermal noise in its
body, so both noise benches add it back beside each such resistor.

The datasheet, section 9.2, describes the loop bench's runs and how each of its figures is read.

`doc/lock_transient.png` shows the typical settling run, `doc/tuning_curves.png` the typical tuning
curves and `doc/phase_noise.png` the typical phase noise by source, each drawn from the tt runs of
the run of section 3 with the extracted core.

## 4. Oscillator layout

![vco_core layout](doc/vco_core_layout.png)

vco_core is drawn by `layout/vco_core.tcl`, a Magic batch script that places the kit's device
generators and draws the wiring at fixed coordinates (`make layout`). The cell measures 245.7 by
164.3 um (40,370 um2, `vco_core.area_um2`). It is symmetric about the tank's axis, with the outn
half drawn at positive x and every shape mirrored for outp. The pair and the fixed capacitor sit on
the axis, the series capacitors and varactors beside them, and the bank with its switches and hold
resistors at the outer edges. The tank nodes run on met4 and met5 to the outp and outn pins at the
top edge, where the coil model attaches, and the bias and band lines join both halves along the
bottom edge. The picture is drawn from the GDS with KLayout (`make layout-plot`).

`signoff/vco_core.toml` (kind analog) signs the drawn core off. In the run of section 3 it passes
DRC in the kit's KLayout deck and in Magic's full rules, and LVS. Its vco_range bench drives the
extracted core with the coil model and the bias, band codes and loads of the vco bench, and gives
the range rows of the table above. The core is the only cell that signoff hands that bench. The bias
and the loads are its fixture, netlisted from their schematics by `make fixture`. The planted layout
fault leaves each varactor's n-well tap off its vctrl riser, and LVS catches it.

Magic extracts capacitance only, and extracts every finger as a transistor of its own. `make
extract` merges the parallel fingers of each device into one instance with their count as m, which
keeps every total and runs three times faster, and both configurations simulate that netlist. On
the first drawn core (10.8 um halves of the fixed capacitor), signoff extract put 273 fF on each tank
node beside the devices. Scratch extractions of bare kit MIMs show that about 240 fF of it is a
capacitance of about 0.087 fF/um2 that Magic places between met3 and met4 over the whole footprint
of each MIM, beside the MIM itself, and about 34 fF is wiring. Whether the capm plate shields most of
that plate capacitance is not settled (`signoff/pending`, `mim_plates`), and the core is centred on
the extraction as given. The first core's vco_range run at tt topped out at 4.148 GHz, so the two
halves of the fixed capacitor were cut to 9.6 um on the extracted netlist. In the run of section 3
the top at ss and the bottom at ff lie 97 and 98 MHz inside the range limits.

The tail is stepped with the band code (main leg of 75 units, band legs of 2, 5 and 11 units in
vco_bias), because the bank switches that are on lower the tank's resistance. The legs were sized
at ff so that every code stays under 0.6 V a side there. The stress is greatest at fast, hot
corners, and at ff, 1.89 V and 125 C the cross-coupled pair and the varactors exceed the 1.95 V
rating of the 1.8 V devices (datasheet, section 10). The switches' loss grows from ff to ss, so at one tail current
the ff amplitude is 1.37 to 1.56 times the ss amplitude (vco at ss and ff with the previous legs,
Design failures note 1.7) against the 1.33 that the 0.45 to 0.6 V window allows. The least amplitude is therefore 0.43 V at tt and 0.35 V at ss, which the divider
still counts at 32 (it is tested at 0.33 V a side).

## 5. Logic and registers

pll_ctrl (`rtl/pll_ctrl.sv`) runs on the reference divided by 2 and holds the start-up sequencer,
the band search, the per-band pump trim, lock and loss of lock, a reference watchdog clocked by
fb_count and an SPI register port (mode 0, sclk up to 4 MHz, 24-bit frames). `rtl/README.md` gives
its sequence, timing and frame. Reset enables the PLL, so it locks from cold start without a
register write. The registers are listed below.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CTRL | read/write | 0x0003 | enable (bit 0), auto_recal (1), manual band (2), manual trim (3), restart (4, write 1) |
| 0x01 | BAND | read/write | 0 | Manual band code (2:0) |
| 0x02 | TRIM | read/write | 4 | Manual pump trim (2:0) |
| 0x04 | STATUS | read | 0 | lock (15), cal_fail (14), repeated search (13), state (11:8), trim (6:4), band (2:0) |
| 0x05 | COUNT | read | 0 | Count of the last band decision (8:0), 192 at the target |
| 0x08 to 0x0F | TRIM_TABLE | read/write | fitted | Pump trim of bands 0 to 7 (2:0) |

The trim table's reset values are generated from the committed model parameter sets of tt, ss and
ff and of the four crossings (`make trim-table`). The fit visits the reference range in 0.05 MHz
steps with every band and last count that the search can end on, and holds each band's crossover
within 3 to 8 MHz with 50 degrees at every corner first, then at as many of the crossings' lock
points as one code can serve.

## 6. Use

These commands run on a fresh machine of this kind from the project's root.

| Command | What it does |
|---|---|
| `make` | Netlists the leaves from xschem, runs the typical loop bench (`signoff sim signoff/limtank.toml loop --corner tt`, 4.6 minutes and 10.1 CPU minutes beside a model bench run on 8 cores) and draws `doc/lock_transient.png` |
| `make check` | Runs the unit tests of the measurement code and `signoff run` on every configuration in `signoff/`; this is the test command that `.ci/run` calls |
| `make clean` | Removes `build/`, where every netlist, run folder and report is written |
| `make model-params` | Runs the model bench at tt, ss and ff and at the four crossings of `benches/crossings.toml`, and writes `model/params/CORNER.txt` (`make -j7 model-params` ran all seven side by side in about 6 minutes on 8 cores) |
| `make bias-sequence` | Runs the bias start-up through pll_ctrl's whole sequence in one deck (`benches/vco_bias_sequence.sp`, `SEQUENCE_CORNER`, default tt), outside CI |
| `make trim-table` | Fits the trim table over the seven parameter sets and writes `rtl/pll_ctrl_trim.svh` |
| `make model-sim` | Builds the model simulator in Verilator |
| `make logic-reset` | Runs the Icarus reset test of pll_ctrl |
| `make phase-noise` | Runs vco_noise at tt and draws `doc/phase_noise.png` |
| `make layout` | Draws the oscillator core with Magic from `layout/vco_core.tcl` into `build/layout/vco_core.gds` |
| `make extract` | Extracts the core with `signoff extract` and merges its parallel fingers into `build/extracted/vco_core.merged.spice`, the netlist that every bench simulates |
| `make fixture` | Netlists the bias and load blocks around the core as subcircuits into `build/fixture/`, for the vco_range bench |
| `make layout-plot` | Draws `doc/vco_core_layout.png` from the GDS with KLayout's Python module |
| `make area` | Writes `doc/area.rst`, the area by block: the drawn core measured, the other blocks estimated from their devices |
| `make crossings` | Runs each block's shortest bench and the model and pfd_cp benches at the four crossing corners of `benches/crossings.toml`, and the loop bench at ss_cold and ff_hot, and writes `doc/crossings.rst` (outside CI) |
| `make datasheet-table` | Writes `doc/characteristics.rst`, the datasheet's table of every row, from a whole `signoff run` (`DATASHEET_RUN`, `DATASHEET_COMMIT`) |

The project needs the `signoff` command of this machine, with ngspice, xschem, Magic, Netgen,
KLayout, Verilator, Icarus, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME` and the SKY130 kit
under `$PDK_ROOT`. The flow's own `make lvs` fails as installed, so it is not run. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. A run that ends `SIGNOFF OPEN` has failed nothing that is not listed in
`signoff/pending`. The Python packages (numpy, scipy, matplotlib, pytest) are installed by `.ci/run`.

## 7. Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic and symbol each, sizes explained beside the devices |
| `spice/` | Hand-written levels above the leaves: `vco`, `divider`, `limtank`, and the coil model `vco_coil` |
| `rtl/` | pll_ctrl in SystemVerilog, its generated trim defaults and its datasheet |
| `model/` | Real-number SystemVerilog model around pll_ctrl and its driver, the Python that fits it from the block runs (`model_fit.py`), analyses the loop (`loop_analysis.py`), fits the trim table (`fit_trim.py`) and budgets the jitter (`noise_budget.py`), and the generated parameter sets of the corners and crossings |
| `benches/` | ngspice decks and command benches, the logic testbenches, the crossing corners' configuration, and the measurement code they share |
| `docgen/` | Generators of the datasheet's table of characteristics, the crossing table and the plots in `doc/` |
| `layout/` | Magic Tcl layout of vco_core, the finger merge of its extraction, the layout plot and the area estimate |
| `flow/` | Stock OpenROAD flow of pll_ctrl on sky130hd: its script, configuration, constraints and hooks |
| `signoff/` | Sign-off configuration, locked limits and the list of open items |
| `tests/` | Unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design failures, crossing results and plots |

## 8. Bench run times

Each ngspice run has one thread, and every bench runs its own decks in its own run folder, so no
figure comes from another bench's simulation and nothing is kept between runs. The model and loop
benches both measure the blocks. The model bench measures every block with the whole tuning table.
The loop bench measures the mid-window frequency of each band, the fine sweep of the two nearest
bands, and the blocks that its settling run and the model's step response read, with the tuning
curve of its locked band alone. It then runs its free run beside those measurements and the
settling run, and the locked run and its pump-off twin side by side beside the model's step
response. The vco_range bench reads the window ends of each band. The bias start-up is judged on
two short decks (vco_bias_start and vco_bias_count), and the deck of the whole sequence is the
`make bias-sequence` target.

signoff keeps eight bench runs going and starts them in the order of the rows that first name them,
so the vco, vco_noise and pfd_cp runs (with the 30 mismatch samples) start first, and the model and
loop runs follow once the samples have left them a slot. The table gives the minutes from the first
to the last file of each run folder in the run of section 3, on 8 cores shared by every bench, and
`.ci/run` prints each run's start, end and wall time in seconds.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 14.6 | 14.6 | 14.8 |
| flow (one run, no corner, 2 cores) | 7.6 | | |
| model | 9.2 | 14.8 | 14.0 |
| logic (one run, no corner) | 5.7 | | |
| vco | 1.6 | 1.7 | 1.6 |
| vco_noise | 1.5 | 1.4 | 1.7 |
| pfd_cp | 2.9 | 2.9 | 2.4 |
| pfd_cp, each of 10 mismatch samples | 1.2 to 1.6 | 1.1 to 1.3 | 1.3 to 5.7 |
| vco_bias_start | 1.5 | 1.6 | 1.9 |
| vco_bias_count | 1.8 | 1.5 | 1.8 |
| divider | 1.5 | 1.4 | 1.0 |
| lock_window | 0.6 | 0.5 | 0.3 |
| vco_range (signoff/vco_core.toml) | 0.6 | 0.6 | 0.6 |

The clean-clone `.ci/run` of 010bfb6 took 30.5 minutes on 8 cores and 220 CPU minutes: 22.4 for
the spec check of `signoff/limtank.toml` and 7.1 for its three planted faults, with
`signoff/vco_core.toml` beside it (0.6 for its spec check). The loop benches start 7.3 minutes in
and end by 22.4 minutes, the last runs of the spec check. pfd_cp now runs a second pass at every
trim, in each of its 30 mismatch samples too. The earlier clean-clone run of 394fb1b took 36.0
minutes and 259 CPU minutes, 25.5 for the spec check and 9.3 for the faults, and that of ba7e70f,
before the pump's running train and the loop bench's two-pass line, 25.6 minutes and 161 CPU
minutes. The faults run the model bench at three corners again under pump_trim_leg (the longest of
the three), the lock_window bench under window_delay and the logic bench under search_sign.

The earlier clean-clone runs of 9ca2c02 and 181a32d took 42.6 and 47.6 minutes and 300 and 340 CPU
minutes with the same benches, on machines of this kind where each bench took about twice the CPU
time (the vco bench at tt took 5.9 CPU minutes in a `signoff sim` run of 149faab or 9ca2c02 there, and
3.1 minutes in one of f83f90b here). No bench was cut to reach the time above. The table below gives
the CPU minutes of each bench at tt, each from one `signoff sim` run of f83f90b on this machine
beside other benches' runs, before the model and loop benches gained the pump's charge table.

| Bench | CPU minutes at tt | Runs in one CI |
|---|---|---|
| loop | 10.1 | 3 |
| model | 5.3 | 3, and 3 under pump_trim_leg |
| pfd_cp, with its 10 mismatch samples | 9.5 | 3 and 30 samples |
| vco | 3.1 | 3 |
| vco_bias_start and vco_bias_count | 1.2 and 1.2 | 3 each |
| vco_noise | 1.3 | 3 |
| divider | 1.2 | 3 |
| lock_window | 0.5 | 3, and 3 under window_delay |

Most of the demand lies in the loop bench's runs of the whole loop on transistors (its locked run
and pump-off twin took about 3 CPU minutes each at tt), the model bench's tuning table at nine
points a band (twice, with pump_trim_leg), and the 30 mismatch samples of pfd_cp. Each is what a row
reads. The two model runs at the crossings that the loop locking at both crossings adds come to
about 12 CPU minutes at this machine's speed.
