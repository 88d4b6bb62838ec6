=========================
Limtank datasheet
=========================

1. Design
=========

Limtank is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the sampling clock of a
high-speed ADC. It multiplies a reference of 121.9 to 128.1 MHz by 32 to 3.90 to 4.10 GHz, with a
loop bandwidth of 3 to 8 MHz, and drives a differential CML clock into the ADC's clock load of 150 fF
a side. It carries the capacitive-feedback cross-coupled LC oscillator of a published 76 GHz BiCMOS
imaging synthesizer ("A 76GHz PLL for mm-Wave Imaging Applications", Nguyen, Kim and Sodini, IEEE
MTT-S IMS 2010, section III) down to this process. The pair's gates are AC-coupled to the opposite
drains through MIM feedback capacitors and biased through resistors, and each varactor is an
inversion-mode pfet_01v8 in series with a cap_mim_m3_1 whose middle node is biased through a
resistor, so the varactor bias is set apart from the pump's swing.

The PLL starts itself. From reset the controller pll_ctrl brings up the bias and the oscillator,
searches the 3-bit bank by counting the divided oscillator against the reference, sets the pump trim
of the chosen band from a table, releases the loop and asserts lock. No register write is needed.

2. Block diagram
================

The figure shows the blocks and the signals between them. Every analog block is a transistor circuit
of kit devices, and pll_ctrl is synthesisable SystemVerilog.

::

  ref_in --50R--> ref_buffer --ref--+---------------------> pfd --up,dn--> charge_pump --> loop_filter --vctrl--+
                                    +---------------------> lock_window --> outside       ^ trim, en   ^ preset     |
                                    +--> tspc_div2 --clk--> pll_ctrl --band, trim, en, preset, fast--+          v
                                                               ^       bias_cgm --nbias--> vco_bias --> vco_core <--> vco_coil
                                                      fb_count |                                        |
          fb (125 MHz) <-- tspc_div2 x3 <-- cml_to_cmos <-- cml_div2 <-- cml_div2 <--------------------+
             +--> tspc_div2 --> fb_count (fvco/64)                                                      +--> cml_buffer --> clk_p, clk_n

The blocks are listed below with their function.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - vco_core
     - nfet_01v8 cross-coupled pair with MIM feedback capacitors, two series MOS-MIM varactors on
       vctrl, and a binary MIM bank of three bits. Drawn in Magic
   * - vco_coil
     - Pi model of a 1.5 nH differential coil with its centre tap at vdd, Q of 10 at 4 GHz and 27 C.
       Not drawn
   * - vco_bias
     - Tail mirror with a main leg and legs stepped by the band code, vgate, vvar and vmid references
       filtered below 100 kHz, and bypass switches for fast settling
   * - bias_cgm
     - Constant-gm reference for the oscillator, divider and buffer tails
   * - cml_div2, cml_to_cmos, tspc_div2
     - Divider by 32 for the PFD and by 64 for the band search, two CML stages and three TSPC stages
   * - ref_buffer
     - Inverter chain that squares the reference from its 50 ohm source
   * - pfd
     - Tri-state PFD of two dynamic stages a side on 2 um devices, reset by up and (dn or en low)
       through kit gates. While the pump is disabled the fb stage is held off and up pulses alone
       at the reset width every reference cycle
   * - lock_window
     - Two kit flip-flops that read whether ref and fb lie further apart than the delay of one
       clkdlybuf4s50_1 and one buf_1. The window widens from ff to ss, and at ss an offset of
       0.8 ns reads as inside
   * - charge_pump
     - Single-ended cascoded pump of legs of 56 uA units at 27 C (7 fixed, and 2, 4 and 8 on the
       trim bits), each leg a pump_leg cell that switches its own current at the sources of its
       current devices, with cascodes to out; an eight-unit replica and amplifier match the halves.
       Its reference, pump_reference, is the difference of two pnp base-emitter voltages across a
       res_xhigh_po of R1's type, so Icp x R1 is proportional to absolute temperature (1.73 times
       from -40 to 125 C) and holds over process. While the pump is disabled its drivers give the
       PFD's up pulse to both halves, so the legs stay in their running state through preset.
       The source's switch gates are driven about three times as hard as the sink's, which carry a third
       of the load, so both halves keep time over corners, and a 5 fF MIM from each sink switch
       gate returns to the gate line vbn the charge that the sink device's channel draws from it.
       396 + 113 x trim uA at tt and 27 C (pump_icp_0 to pump_icp_7 of the committed model parameter set
       at tt, make model-params)
   * - loop_filter
     - R1 of 4.2 kohm (res_xhigh_po) with C1 of 36.7 pF (29 MIM squares of 25 um), C2 largely the
       varactors, and a preset gate to vmid; R1 and C1 as the model bench measures them at tt
       (filter_r1_ohm 4183, filter_c1_f 36.7 pF, committed model parameter set at tt, make
       model-params)
   * - cml_buffer
     - CML output stage into 150 fF a side
   * - pll_ctrl
     - Start-up sequencer, band search, per-band pump trim, lock and loss of lock, reference watchdog
       and SPI register port

3. Pins
=======

The IP is the analog macro (spice/limtank.spice with its leaves) and the controller pll_ctrl. The
pins that the chip sees are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - Reference, 121.9 to 128.1 MHz, square wave through a 50 ohm source
   * - clk_p, clk_n
     - out
     - Differential CML clock, 32 times the reference, into 150 fF a side
   * - rst_n
     - in
     - Asynchronous reset of pll_ctrl, active low, released on clk
   * - spi_sclk, spi_csn, spi_mosi
     - in
     - Register port, SPI mode 0, sclk up to 4 MHz
   * - spi_miso
     - out
     - Register port read data, low outside a read
   * - lock
     - out
     - Loop locked
   * - cal_fail
     - out
     - Calibration failed after a repeated search
   * - vdd, vss
     - supply
     - 1.8 V plus or minus 5%, and ground

The macro and the controller are joined by the signals below.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Function
   * - clk
     - tspc_div2 on ref
     - pll_ctrl
     - Reference divided by 2, the controller's clock
   * - fb_count
     - divider
     - pll_ctrl
     - Oscillator divided by 64, counted on both edges by the band search
   * - outside
     - lock_window
     - pll_ctrl
     - ref and fb further apart than one clkdlybuf4s50_1 and one buf_1 delay
   * - bias_en, fast, vco_en
     - pll_ctrl
     - vco_bias, bias_cgm
     - Bias on, filter bypass, oscillator tail on
   * - preset, cp_en
     - pll_ctrl
     - loop_filter, charge_pump, pfd
     - vctrl held at vmid, pump enabled
   * - band[2:0], trim[2:0]
     - pll_ctrl
     - vco_core and vco_bias, charge_pump
     - Bank code (0 fastest, 7 slowest) and pump trim

4. Operation
============

After reset the sequencer settles the bias for 32 clk cycles (fast high for the first 24), starts
the oscillator with vctrl preset to vmid for 16 cycles, and holds preset and fast for 64 cycles
before the search. The search decides the band code from the most significant bit down. Each
decision counts both edges of fb_count over 96 clk cycles, whose target is 192 and whose one count
is about 21 MHz, and sets its bit when the count exceeds 194. The pump trim of the chosen band comes
from the trim table, preset is released, the pump is enabled, and lock is asserted after 16 clk
samples in a row with outside low. Lock is dropped after 4 outside samples within 16 cycles. When no
lock comes within 256 cycles of the release, the search is repeated once, and a second failure
asserts cal_fail with the pump off. A reference watchdog clocked by fb_count clears lock and the
pump when clk stops for 8 of its periods. rtl/README.md gives the sequence, timing and frame in
full.

The registers are listed below. Reset enables the PLL with auto_recal set.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CTRL
     - read/write
     - 0x0003
     - enable (bit 0), auto_recal (1), manual band (2), manual trim (3), restart (4, write 1)
   * - 0x01
     - BAND
     - read/write
     - 0
     - Manual band code (2:0)
   * - 0x02
     - TRIM
     - read/write
     - 4
     - Manual pump trim (2:0)
   * - 0x04
     - STATUS
     - read
     - 0
     - lock (15), cal_fail (14), repeated search (13), state (11:8), trim (6:4), band (2:0)
   * - 0x05
     - COUNT
     - read
     - 0
     - Count of the last band decision (8:0), 192 at the target
   * - 0x08 to 0x0F
     - TRIM_TABLE
     - read/write
     - fitted
     - Pump trim of bands 0 to 7 (2:0), defaults fitted over the reference range at tt, ss, ff and the four crossings

5. Electrical characteristics
=============================

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and
C). The figures come from the whole ``signoff run`` that CI made on a clean clone of commit 010bfb6,
with the PFD of dynamic stages and the kit cells extracted, in which 55 of the spec check's 58 items
are met and the three misses are listed (section 10). The
oscillator core is its extracted layout in every bench, and the other blocks are schematics with
junction areas and estimated wire loads. The kit cells (the PFD's reset gates, the lock window's
flip-flops and delay cells, and the benches' flip-flop loads) are simulated from the kit's own
layouts, extracted by Magic. window_lead_0p8 and window_lag_0p8 are met at ss with the lock_window
bench's drive, kit inverters through 50 ohm. Driven as the top level drives it, ref from ref_buffer
and fb from an inverter of the last divider stage's size with the divider, PFD and wire loads, the
window reads ref and fb 0.75 and 0.85 ns apart as inside at ss (scratch run of the tree of 1d76e23,
listed in signoff/pending as window_drive). Model figures come from the real-number model fitted
at that corner from that corner's own block runs in the same bench run. Phase noise and jitter are
estimates from simulated sensitivities and device noise, because ngspice has no periodic noise
analysis and its devices are silent in transient.

.. include:: characteristics.rst

The rows of signoff/limtank.toml that are not the specification's own are the covers of the design
review (doc/design_review.rst). The closed loop on transistors is judged in the settling run and
the locked run of the loop bench, which section 9.2 describes.

6. Power and area
=================

The table gives the supply power at tt from the benches of the run of section 5. The locked loop's
total comes from the locked run on transistors. The parts come from each block's own bench under
that bench's conditions, so they are an approximate split of the total.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - Bench and condition
   * - Whole locked loop
     - 19.09
     - loop, locked run, band 3 at 4.0 GHz
   * - Oscillator (vco_core, coil and vco_bias)
     - 7.64
     - vco, band 4 at vctrl 0.85 V
   * - Divider chain
     - 3.41
     - divider, tank at 4.6 GHz and 0.33 V a side
   * - Output buffer
     - 6.31
     - divider, into 150 fF a side
   * - Charge pump, both halves off
     - 1.33
     - pfd_cp, enabled at trim 4 with every switch open

The four parts add to 18.69 mW against the whole loop's 19.09 mW. The divider runs at 4.6 GHz in
its bench against 4.0 GHz in the loop, and the oscillator in band 4 against band 3. The pump's
standing power is its references, replica and amplifier, because each leg draws current only while
its switches are closed. The remaining blocks (bias_cgm, reference
buffer, clk divider, PFD and lock window) were not measured on their own, and pll_ctrl's power was
not simulated.

.. include:: area.rst

pll_ctrl, placed and routed by the stock OpenROAD flow on sky130hd (the flow bench of the run of
section 5), has 1477 cells with the tap cells, covering 13,724 um2 of a die of 29,976 um2 at 40%
core utilisation.

7. Plots
========

The plots below are small PNGs drawn from named runs, the first three from the tt runs of the run
of section 5. The tuning curves and the phase noise drawn there equal the files first drawn from
the clean-clone run of e4d700a.

.. list-table::
   :header-rows: 1

   * - Plot
     - Run
   * - Tuning curves (tuning_curves.png)
     - vco bench at tt of the run of section 5, extracted core, drawn by ``make plots``
   * - Lock transient (lock_transient.png)
     - Settling run of the loop bench at tt of the run of section 5, transistors with a
       behavioural oscillator and divider fitted at tt on the extracted core, drawn by
       ``make plots``
   * - Phase noise by source (phase_noise.png)
     - vco_noise bench at tt of the run of section 5, extracted core, estimate from the
       ISF and ``.noise``, drawn by ``plot_phase_noise.py`` as ``make phase-noise`` does
   * - Layout (vco_core_layout.png)
     - GDS of ``make layout`` at commit 8ef04b9 (fixed capacitor halves of 9.6 um), drawn by
       ``make layout-plot``. The layout has not changed since

.. image:: tuning_curves.png
   :width: 600

.. image:: lock_transient.png
   :width: 600

.. image:: phase_noise.png
   :width: 600

.. image:: vco_core_layout.png
   :width: 600

8. Changes from the published design
====================================

The table gives what changed from the published 76 GHz synthesizer and why. The published figures
are those of "A 76GHz PLL for mm-Wave Imaging Applications", sections III to V.

.. list-table::
   :header-rows: 1

   * - Published design
     - Limtank
     - Reason
   * - Bipolar cross-coupled pair with capacitive feedback, 0.13 um SiGe BiCMOS at 2.5 V
     - nfet_01v8 cross-coupled pair with MIM feedback capacitors, SKY130 at 1.8 V
     - SKY130 has no fast bipolar device. The capacitive divider keeps its purpose, a gate swing
       below the drain swing, so the pair stays out of triode at a larger tank swing
   * - 76 GHz output, 72.7 to 76.4 GHz simulated tuning range
     - 4.0 GHz output, 3.90 to 4.10 GHz at every corner
     - The ADC's sampling clock sets the output. 76 GHz lies far beyond the kit's MOS devices, while
       at 4 GHz an LC tank of a 1.5 nH coil and MIM capacitors is practical
   * - Accumulation-mode MOS varactor in series with a MIM capacitor, middle node biased by a
       resistor
     - Inversion-mode pfet_01v8 varactor in series with a cap_mim_m3_1, middle node biased by a
       resistor
     - The technique is kept. The kit's pfet with source, drain and body tied gives the inversion
       varactor
   * - ECL static dividers, seven stages and two CMOS stages
     - Two CML divide-by-2 stages, a CML to CMOS converter and three TSPC stages
     - CML is the MOS form of ECL. At 2 GHz and below the TSPC stages divide at far less power
   * - Divide ratio of 512 from a 148 MHz reference
     - Divide ratio of 32 from a 121.9 to 128.1 MHz reference
     - The output is 25 times lower, and a ratio of 32 keeps the reference near the published one
       with less noise multiplication
   * - Transmission lines as the tank inductance
     - A 1.5 nH coil as a pi model with Q of 10 at 4 GHz, outside the drawn core
     - Lines are short of a quarter wave at 76 GHz but far too long at 4 GHz. The kit has no
       inductor model, so the coil is a model of its own
   * - One band, the varactor alone covering the range
     - A 3-bit switched MIM bank with a binary band search in the logic
     - The range must hold over process corners that move the tank frequency by up to 6%, far wider
       than the varactor's fine range, and the search picks the band in under 6 us
   * - Loop bandwidth of 15 MHz
     - Loop bandwidth of 3 to 8 MHz, per-band pump trim
     - The reference is 125 MHz, so a bandwidth near a tenth of it keeps the PFD's sampling delay
       and the reference spur in bounds. The trim holds the bandwidth over bands of unequal gain

9. Verification
===============

Two configurations sign the design off with the machine's ``signoff`` command, which CI runs whole
on a clean clone (``make check``). signoff/limtank.toml (kind models) holds every row of the
specification and the project's own rows at tt, ss and ff. signoff/vco_core.toml (kind analog) holds
the drawn core alone, with DRC in the kit's KLayout deck and in Magic, LVS against the schematic,
and the range rows on the extracted netlist. The logic's benches run in signoff/limtank.toml:
a self-checking Verilator bench closes pll_ctrl around the model with every corner's parameter set,
an Icarus test fails on any unknown output after reset, and the flow bench takes pll_ctrl through
the stock OpenROAD flow on sky130hd (flow/) with the slow and fast corners and a 5% derate, and
reads its routing violations and slack. The flow's own ``make lvs`` fails as installed, so it is
not run.

Every bench runs its own decks in its own run folder, and nothing is shared between benches or kept
between runs. The model bench measures every block, and the loop bench measures the blocks that its
settling run and the model's step response read, with the tuning curve of its locked band alone.

9.1 Model bench
---------------

The model bench measures each pump half's charge per pulse at every trim code, from pulsed
transient runs with the pump's inputs driven by bench sources and its output held at 0 to 1.5 V
and vdd: pulses of 0 to 1.5 ns, each 1 us after the last and in trains 8 ns apart. The model's pump
reads each pulse's charge from that table at the pulse's width, the output level at its start and
the time since the half's last pulse, so the 1 ns start costs in the model what it costs on
transistors.

Runs of their own add a running table at the codes that the trim table can set (2 to 6): widths of
0.25 to 0.65 ns in 25 ps steps, two pulses a width in a train 8 ns apart, with the output held at
0.6, 0.85 and 1.1 V. They run at a reltol of 1e-4, because at the default the charges of adjacent
widths scattered by up to 12 fC. The span holds the PFD's overlap over the box with the lock offsets beside it, and
the widths are whole multiples of 25 ps, so they read back unchanged from the parameter file. At
each lock point the loop analysis finds the width at which the two halves' charges cancel. Where
the source gives more than the sink at the overlap, up stays on longer and small phase errors move
the sink alone, and the other way round the source. The pump's gain is the forward charge slope of
that half at its own width, the lock point's vctrl and the running gap. Where the lock lies within
3 ps of equal widths, both halves are judged and the worse loop is kept. Outside the running table
(an overlap under 0.25 ns, or a code outside 2 to 6) the charge table stands in, and the model bench
prints the number of such lock points as coarse_gain_points. lock_points.csv in the run folder
gives each lock point's half, offset and slope.

The model bench also compares its fit with the committed parameter set of its corner, which the
logic bench and the trim fit read, and the row committed_set fails when any value of the tuning
table, Icp, either charge table, R1, C1 or C2 moves by more than 0.001%. Each parameter set records
its supply and temperature, and the comparison is made only where a committed set exists for the
run's corner, supply and temperature. At any other point of the box (``signoff sim`` with ``--at``)
the bench prints ``set_difference_pct: not comparable`` with the reason, the row fails on its
missing figure, and every other figure is printed. Two runs of the model bench at tt (the
clean-clone CI run of b77bbb7 and a run of 149faab) and the loop bench's own fit of band 3 gave the
same values to the nine digits of the files, so the spread is that of the files' rounding.

9.2 Loop bench
--------------

A settling run of the whole loop on transistors costs about 4 CPU seconds a nanosecond, over
30 CPU minutes a corner, so the loop bench judges the closed loop in a settling run and a locked
run. It first runs each band at mid window, sweeps the two bands nearest 4.0 GHz finely, and
corrects the preset vctrl by the frequency that the whole loop deck gives with the pump held off.
That free run also gives the divider's fb edge and the offset of vctrl from C1 left by the pump's
pulses through preset.

The settling run keeps the top level's analog core (the limtank_core subcircuit) on transistors and
puts the oscillator and dividers in one behavioural block. The block's tuning curve is the band's
fine sweep, its load on vctrl is the fitted C2 less the filter's own part, and fb follows its phase
by the measured divider delay. The run starts 1 ns off with vctrl held at its preset until the
release, and the mean phase error of its last ten cycles is the static phase error. The model
starts from the same band, trim and measured first phase error, and model_agreement compares its
phase-error record with the settling run's cycle by cycle, as a share of that start.

The locked run releases the pump on the whole loop on transistors with fb 50 ps behind the static
phase error at the first edge that the PFD compares, and runs ten reference cycles. C1 is held at
the preset until the release, as the preset gate holds it. Its twin runs the same cycles from the
same preset and reference delay with cp_en low and C1 held throughout, so the correction is shown to
come from the pump. Each cycle's charge is the change of C1 V(C1) + C2 V(vctrl) between readings
just before successive reference edges, less the twin's. first_step compares the first cycle's
charge with the charge of the pump's settled charge-against-phase line at the same phase error.

The settled line comes from pfd_cp's search deck at the locked trim, run by the loop bench with the
output held at the start level and fb given the divider's edge. Its ladder of offsets is placed at
the PFD's pins, with points on both sides of the pump's own zero, and the lag and lead slopes are
reported apart with the zero interpolated between them. A project row holds the model's charge
slope of the half that moves at lock within 10% of the line's slope on the same side (Design review,
GL1 and GL2). The run of section 5 predates this ladder. Its line was taken from two offsets at the
sources, both of which landed as leads at the PFD's pins, and it held no gain row.

The runs fail on the conditions below.

.. list-table::
   :header-rows: 1

   * - Run
     - Fails on
   * - Every run
     - An operating point that fell back to a transient ramp, vctrl more than 10 mV from its start
       level at the release, or a first compared phase error more than 25 ps (locked run and twin)
       or 100 ps (settling run) off its aim
   * - Settling run
     - A cycle slip, or last ten cycles that begin before the error has settled within 100 ps
   * - Locked run
     - A cycle slip, other than 32 output cycles a feedback cycle, a phase error that does not move
       toward a lead, or an error at the last edge that does not lie nearer the static phase error
       than the twin's by at least a quarter of the start offset (pump_at_work)

9.3 Bias start-up
-----------------

The bias start-up is judged by two decks. vco_bias_start runs pll_ctrl's sequence from bias_en to
24 cycles into the band search (1.18 us) and gives the settling times. vco_bias_count starts from
the operating point of the search state, kicks the tank, and runs 16 cycles of search and the first
24 cycles of the count (0.66 us), which give the reference error. The deck of the whole sequence
(``make bias-sequence``) runs outside CI. The table compares the three at tt (``signoff sim`` on
the decks of 9ca2c02 with the earlier pump, run side by side, extracted core, other blocks
schematic), and gives the two decks' figures at tt in the run of section 5 beside them. The whole
sequence has not been run with the pump of source-switched legs, and the wall times of the run of section 5
were not recorded by deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Whole sequence (9ca2c02)
     - vco_bias_start (9ca2c02)
     - vco_bias_count (9ca2c02)
     - vco_bias_start (ba7e70f)
     - vco_bias_count (ba7e70f)
   * - settle_vgate, settle_vmid, settle_vctrl (ns)
     - 164.4, 202.1, 128.48
     - 164.4, 202.1, 128.48
     -
     - 186.2, 235.9, 118.68
     -
   * - ref_error (mV), from vgate
     - 1.5445
     -
     - 1.5457
     -
     - 1.5446
   * - vmid and preset errors in the count (mV)
     - 0.5535, 0.3582
     -
     - 0.5562, 0.3565
     -
     - 0.5260, 0.2892
   * - vctrl's pull at the core start (mV)
     - 32.52
     - 32.52
     -
     - 23.27
     -
   * - Tail voltage and swing a side in the count (V)
     - 0.5763, 0.5172
     -
     - 0.5764, 0.5190
     -
     - 0.5764, 0.5180
   * - Wall time (s)
     - 321
     - 105
     - 122
     -
     -

9.4 Planted faults
------------------

The planted faults are listed below. Each is a patch that the check applies to a copy, and each must
fail its check.

.. list-table::
   :header-rows: 1

   * - Fault
     - Block
     - Configuration
     - Fails
   * - Lock window delay lines without their delay cells
     - lock_window (circuit)
     - limtank
     - window_lead_0p3
   * - Pump's trim2 leg (8 units, x7) left open
     - charge_pump (circuit, moves a model row)
     - limtank
     - bandwidth_low
   * - Band decision of the wrong sign
     - pll_ctrl (logic)
     - limtank
     - logic_bench
   * - Varactor n-well tap left off its vctrl riser
     - vco_core (layout)
     - vco_core
     - lvs

In the run of section 5 every fault failed its check, and the open trim2 leg brought the least loop
bandwidth to 1.81 MHz at ff.

9.5 Crossing corners
--------------------

Each block's shortest bench and the model and pfd_cp benches were also run once outside CI at the
crossings that the specification's ranges allow, ss at -40 C and 1.71 V, ff at 125 C and 1.71 V,
and tt transistors with high and with low resistors and capacitors, and the loop bench at the first
two. doc/crossings.rst gives the results, failures included.

9.6 PFD and pump bench
----------------------

pfd_cp drives the PFD and the pump from ref and fb through 50 ohm sources with 150 ps edges, each
squared by a ref_buffer, with the pump's output held at 0.45, 0.85 and 1.25 V and at every trim of
the table. A first pass settles at equal source edges and then steps fb 100 ps ahead, which finds
each zero-charge offset roughly. A second pass at each trim places three offsets at the PFD's pins,
30 ps before and 15 and 45 ps after the first pass's zero, and the static phase error is the offset
interpolated between the two points, of either pass, that bracket the zero. A run whose points do
not bracket it exactly once fails. The mismatch run repeats both passes for each of its 10 samples
at tt, ss and ff. The reference spur comes from a ripple run at the lock point on the real loop
filter, with preset held through the first cycle, in which up pulses alone because the PFD enables
fb from ref's first falling edge.

10. Not run or not met
======================

The rows below are missed at tt, ss or ff in the run of section 5, and stand in signoff/pending
with their reasons.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Reason
   * - vco_amplitude_low
     - 0.429 V at tt and 0.353 V at ss, against 0.45 V at least
     - At one tail current the ff amplitude is 1.37 to 1.56 times the ss amplitude, because the bank
       switches' loss grows from ff to ss, while the 0.45 to 0.6 V window allows 1.33. Five tail
       sizings were tried (doc/failures.rst, note 1.7). The divider still divides by 32 at 0.33 V a
       side. A digital amplitude calibration is the planned fix
   * - c2_window_high
     - 1.062, 1.084 and 1.024 pF at tt, ss and ff, against 1.0 pF at most
     - The drawn n-well and vctrl wiring add to the varactors' own capacitance where they are fully
       inverted. The model takes C2 as measured, so the loop rows include it
   * - first_step
     - 11.7, 10.9 and 11.6% at tt, ss and ff, against 10% at most
     - The first cycle's charge after cp_en (-54.4 fC at tt) lies under the charge of the pump's
       settled charge-against-phase line at the same phase error (-61.6 fC). The line is taken
       with the pump's output held by a source, while in the loop the output moves with each
       pulse (doc/failures.rst, notes 9.8 and 11.5)

Each block's shortest bench was run once outside CI at the crossing corners, and the model, pfd_cp
and vco_bias_start benches and the loop bench at ss and -40 C and at ff and 125 C (doc/crossings.rst,
``make crossings``, every bench at commit af59f0e). These runs predate the pump of source-switched
legs and its trim table and have not been rerun, so the pump and loop figures below are those of
the earlier pump. The design is not closed there. At ss, 1.71 V and -40 C the tank swings only 0.26 V a side,
the tuning curve flattens at the lowest lock points, so the loop crosses at 1.03 MHz, and the
model's cold start ends in cal_fail or short reach. The pump's up and down differ by 16.6% at
0.45 V and 22.7% at 1.25 V at trim 7. At the earlier table's lowest trim (trim 1) and 1.25 V the
static phase error is 156.4 ps at ss and -40 C, 231.3 ps at ff and 125 C and 123.2 ps with tt
transistors and high resistors and capacitors, and one ff mismatch sample finds no zero-charge phase
within the offsets tried. At ff, 1.71 V and 125 C the tank swings 0.79 V a side with the drain
0.69 V over vdd, the least loop bandwidth is 2.84 MHz, and the locked run reaches 101.9 ps. At ff,
1.89 V and 125 C, inside the supply and temperature ranges, the tank swings further still, and the
cross-coupled pair's drain-source and gate-drain voltages and the varactors' gate voltage exceed
the 1.95 V rating of the 1.8 V devices. With tt
transistors and high resistors and capacitors the least phase margin is 49.1 degrees. Each
crossing's misses are listed in signoff/pending.

The following were not run or are not part of the design as signed off:

- Only vco_core is drawn. Every other block is simulated from its schematic with junction areas and
  estimated wire loads, and its area is an estimate. The kit cells inside them are simulated from
  the kit's own layouts, extracted by Magic.
- The coil is a pi model with a fixed series resistance, which does not follow the metal corner or
  the temperature.
- The characteristics of section 5 come from the clean-clone CI run of 010bfb6. Its spec check
  misses three rows, each listed in signoff/pending: vco_amplitude_low (0.429 and 0.353 V at tt and
  ss), c2_window_high (1.024 to 1.084 pF) and first_step (11.7, 10.9 and 11.6%). Every planted
  fault was caught. The plots of section 7 are from the same run.
- Driven as the top level drives it, the lock window reads ref and fb 0.75 and 0.85 ns apart as
  inside at ss, and the model bench's threshold run reads it outside from 0.95 ns there
  (signoff/pending, window_drive).
- The model bench over the box (make box on d938ea9, doc/box.rst) gives every figure at all 18
  points. Eight meet every limit, and ten at the ends of the temperature range or at 1.71 V miss
  the least crossover, the margin or the cold start's reach, each listed. It predates the PFD of
  dynamic stages, the sink's kick compensation and the refitted trim table, and has not been rerun.
- With the PTAT reference the pump's top code at 125 C and 1.71 V leaves the source cascode 76 to
  80 mV under its saturation voltage at 1.25 V, against the plan's 50 mV over it, and up and down
  differ by up to 1.6% there (signoff/pending, pump_headroom).
- The warm-up rows leave out the lock points whose band cannot reach its frequency at the other end
  of the temperature range within the window, which is the band drift of the range's own work
  (signoff/pending, drift_reach).
- While the pump is disabled both halves pulse every reference cycle, and their net charge, the
  pump's charge while en is low (up to 35 fC a cycle at ss at trim 6), flows through the preset
  gate into vmid during the band search. Its effect on the search's counts has not been simulated.
- The vco and vco_range benches hold vctrl through 1 kohm without the pump or the loop filter on it,
  and read band 0 up to 0.55% lower than the model bench's tuning runs with the earlier pump
  attached.
- Whether the capm plate shields the met3 to met4 capacitance that Magic places over each MIM is not
  settled, and the core is centred on the extraction as given.
- Phase noise and jitter are estimates from the ISF and ``.noise``, because ngspice has no periodic
  noise analysis.
- The closed loop was not run on transistors as one settling run, but as the locked and settling
  runs of section 9.2.
- At the crossings the loop bench ran at ss and -40 C and at ff and 125 C only, and the mismatch
  samples for pfd_cp alone. ``make crossings`` has not been run with the pump of source-switched legs.
- The flow's own ``make lvs`` fails as installed, so the routed logic has no LVS. The logic's power
  was not simulated.
