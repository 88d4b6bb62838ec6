=========================
Limtank design failures
=========================

Each note gives what failed, its cause and the fix. They are kept so that the same slip is not made
twice. Figures in the notes come from runs made while the block was designed, with its own bench or
a scratch deck at the corner named, on the schematic view unless the note names the extracted core,
and are not repeated by CI.

1. Oscillator
=============

1.1 Shared bank bias collapsed
------------------------------

One vdd/2 node fed every bank switch node through resistors, so a switch that was on pulled it to
0.1 V and the off switches swung to -0.32 V. Each switch node now has its own kit resistor divider
from vdd.

1.2 Pair too narrow for the slow bands
--------------------------------------

With a 40 to 60 um pair the core started at band 0 but decayed at band 7, because strong inversion
at 2.25 mA a side gave too little gm and the 0.6 feedback ratio cut the loop gain further. The pair
is 160 um wide.

1.3 Varactor bias inside the window
-----------------------------------

With the varactor middle nodes at 0.2 vdd, the varactor's minimum capacitance fell inside the vctrl
window, so the tuning curve folded over, the gain changed sign below about 0.65 V and the loop bench
found no band for 4.0 GHz at ff. The middle nodes now return to vss through their resistors, and
every curve falls monotonically over the window.

1.4 Drain initial condition skewed the tuning sweep
---------------------------------------------------

An initial condition on the drains left the feedback capacitors off their bias for about 20 ns,
which raised the amplitude and moved the frequency of the short sweep runs. The vco bench starts the
core with a 100 ps differential current kick.

1.5 C2 step read wrong
----------------------

Oscillator start-up moved vctrl by 40 mV through the 1 Mohm hold, and a line fitted before the step
turned ripple into errors of up to three times. A switched 1 kohm source now holds vctrl until just
before the charge pulse, and plain window means are compared.

1.6 Bank nodes stalled the operating point at ff
------------------------------------------------

At ff and -40 C Newton failed on the oscillator's operating point at every band code but 0, and
ngspice went through dynamic and true gmin stepping to source stepping, about 3500 iterations and
15 s for each tuning point. Presetting only the nodes of the three banks and the bias block's bypass
gate to 0 V let Newton converge in 87 iterations at every band code (scratch decks at ff), and the
model bench now does so in its oscillator and start decks. With the presets of 4.10 as well, the
bench took 6.9 CPU minutes at ff against 18.3 with those alone (model bench, schematic view).

1.7 Amplitude fell with the band code
-------------------------------------

With one tail of 90 units (4.3 to 4.5 mA) the amplitude fell from band 0 to band 7, because every
bank switch that is on adds the loss of its on-resistance to the tank. It reached 0.62 V per side at
ff in band 0 and 0.32 V at ss in band 7 (scratch decks of the vco bench's circuit, schematic view).
vco_bias now takes the band code, and each bit adds a tail leg on the same filtered mirror gate
through a series nfet in the leg's drain. The main leg is cut to 85 units. A first split of 5, 7 and
9 units read 0.386 V at ss and 0.590 V at ff (scratch decks), and a second of 4, 7 and 10 units
0.396 V at ss and 0.585 V at ff (vco at ss and ff, schematic view). The second raised code 3, in which the core
starts, from 90 to 96 units, and the start's swing then moved vmid so far that settle_vmid read
1200 ns and ref_error 46.0 mV at tt against 201 ns and 35.7 mV with the fixed tail (vco_bias_start
and a scratch copy, schematic view). The legs are now 2, 3 and 16 units, so codes 0 to 3 stay within
90 units.

Tail steps alone cannot hold 0.45 to 0.6 V at ss and ff. The switches' loss grows more from ff to ss
than the coil's, so at one tail current the amplitude at ff is 1.19 times that at ss in band 0 and
1.54 times in band 7 on the schematic core, against the 1.33 that the window allows, and in band 7 no
tail from 70 to 150 units meets both limits (scratch decks at ss and ff). The extracted core reads
higher at ff, from 0.57 to 0.69 V with the final legs, and its drain peak reaches 0.615 V above vdd
in code 4. Its ratio is 1.37 in band 0 and 1.56 in band 7 (vco at ss and ff, extracted core).

The legs were then refitted on the extracted core so that every code stays under 0.6 V at ff, where
the drain peak and the bank switches' gate-drain voltage carry the stress: a main leg of 75 units and
legs of 2, 5 and 11. That gives 0.502 to 0.588 V at ff, 0.429 to 0.530 V at tt and 0.353 to 0.491 V
at ss, with the drain peak at 0.525 V above vdd and the largest switch gate-drain voltage at 1.908 V
at ff (vco at tt, ss and ff, extracted core). The least amplitude stays under 0.45 V at tt and ss.
An amplitude loop on the tail, or bank switches of less loss at ss, would be the next step.

2. Bias
=======

2.1 vgate bypass switch off at ss and -40 C
-------------------------------------------

The fast bypass switch of vgate stopped conducting at ss and -40 C and left vgate 100 mV short. The
pfet's well sat at vdd, and the body effect raised its threshold at a 1.0 V reference. Each bypass
pfet now has its well on its own tap of the main divider chain.

2.2 Fast divider chain too weak
-------------------------------

The first fast divider chain had 8 times the main chain's width. Charging C1 through the preset gate
pulled the whole chain down, so vgate settled with an 86 ns time constant. The chain was widened to
24 times, with wider bypass switches.

2.3 nbias dip at tail turn-on
-----------------------------

Switching the oscillator tail off by grounding its mirror gate pulled nbias down by about 100 mV for
about 100 ns each time the tail turned on. The tail is now switched by a series nfet in the drain,
and the mirror gate stays on nbias.

2.4 vgate step at tail turn-on
------------------------------

The tail turning on pulls charge from vgate through the core pair's gate capacitance, which gave a
12 mV step on 6 pF. vgate now has four capacitor units (24 pF), and the step is about 2 mV.

2.5 C1 behind R1 in the preset path
-----------------------------------

With the preset gate on vctrl alone, C1 charges through R1 with a 142 ns time constant and does not
settle in the 384 ns that fast is high. The loop filter's preset gate also presets C1's plate
directly.

2.6 Divider taps off their ratios
---------------------------------

Resistor lengths taken straight from the wanted ratios gave vgate at 0.682 vdd and vmid at 0.825 V,
because the head switch and the resistor end resistance act like about 5 um of extra length. The
lengths were refitted from the simulated ratios.

2.7 Tail current higher in the running core
-------------------------------------------

A mirror sized on a DC stand-in gave 4.5 mA at a 0.45 V tail, but 4.7 to 4.9 mA in the running
oscillator, whose tail sits at 0.56 to 0.65 V and draws more average current. The mirror was sized
on a transient of the real core, coil and bias.

2.8 Tail turn-on rang onto vctrl
--------------------------------

With the vco level as the load of vco_bias_start, the tail's fast turn-on rang the tank's common mode
onto vctrl through the varactors. vctrl left its preset by 12.4 mV at tt for a few nanoseconds after
vco_en, which failed settle_vctrl (513 ns) and ref_error. The two-transistor stand-in had no
varactors and did not show it. A weak pull-up on the tail switch's gate (W 0.42, L 2) now ramps the
tail on over about 11 ns, and vctrl stays within 1.5 mV (vco_bias_start at tt, schematic view, with
the core not yet kicked into oscillation).

2.9 Tail noise through the mirror gate filter
---------------------------------------------

The phase noise row was missed at ff with -105.6 dBc/Hz in band 3 at vctrl 1.25 V, where the pushing
is 17 MHz/mA, and tail current noise alone gave -106.2 dBc/Hz (vco_noise at ff, schematic view). The
60 kHz filter on the mirror gate took the expected 22 dB off at 1 MHz, which was not enough for what
enters it. The diode of bias_cgm is one unit against the mirror's 90, so its flicker reaches the tail
90 times larger in current. The 270 kohm filter resistor's body noise, which the kit model leaves
out, sits on the gate of a mirror with 49 mS of gm. The two gave 38 % and 28 % of the noise at 1 MHz.
RT is now four times longer (L 188, about 1.1 Mohm), which puts the corner near 15 kHz with the same
CT. Reference flicker falls by 12 dB and the resistor's noise by 6 dB, and the mirror's own flicker
is left as the largest tail source. The phase noise is -110.1 dBc/Hz at ff in band 3 and
-111.8 dBc/Hz at tt in band 2 (vco_noise, schematic view). ss was not rerun. A doubled CT with RT at
L 94 gave -110.3 dBc/Hz at ff, but it was dropped because the stiffer gate takes less of the kick
that the starting core gives it, and the short runs of the vco bench read the tank amplitude while
that kick lasts. It lowered the least amplitude by 0.5 % (band 7, 1.25 V, scratch deck at tt).

2.10 References moved by the starting core
------------------------------------------

With the vco level as its load and the core kicked into oscillation, vco_bias_start misses three of
its rows. The core's start pulls vctrl about 32 mV down (10 ns mean) for about 40 ns after vco_en,
and the varactor charge that follows the settling amplitude then moves vctrl and vmid by a few mV
over the next microsecond through the 100 kHz vmid filter. settle_vctrl reads 583 ns and ref_error
35.7 mV at tt, and at ss and ff neither vmid nor vctrl is within 5 mV by the end of the run, with the larger
C1 of 5.4 hung on vmid (vco_bias_start at every corner, schematic view, whole run of this version). The
sequencer raises fast and preset again for 76 cycles before the first count (64 of search, 4 of band
change and 8 of band wait), which the bench did not then model. The bench now drives that phase,
and the rows are met (notes 8.4 and 8.6).

3. Dividers and buffers
=======================

3.1 Second CML stage free-ran
-----------------------------

With the stages connected directly, the second stage's clock pair sat in triode at the first stage's
1.55 V output level, and the stage oscillated by itself near 4 GHz. Source followers dropped too much
with body effect. MIM coupling to a 0.67 vdd level made by kit resistors fixed it.

3.2 Mirror-loaded converter had no headroom
-------------------------------------------

The first cml_to_cmos used a PMOS mirror load, and the pfet threshold of about 1 V left the output
swinging 0.5 to 1.1 V at ff with a duty cycle of 19 to 46%. A resistor-loaded preamplifier driving
AC-coupled self-biased inverters with a weak cross-coupled keeper gives 48 to 50%.

3.3 Converter dead at ss and -40 C
----------------------------------

The small self-biased inverters had no gain at ss and -40 C, so fb never toggled. Wider inverters
and 0.4 V of preamplifier swing fixed it.

3.4 Second stage stuck at ff, 125 C, 1.71 V
-------------------------------------------

The second CML stage stayed balanced and only passed the clock through. A latch pair stronger than
the track pair (8 um against 5 um) made it divide at every corner from 3.0 to 5.2 GHz.

3.5 Converter keeper metastable at DC
-------------------------------------

Both AC-coupled inverters of cml_to_cmos are self-biased at one trip point, so at DC the squaring
inverters sat in their high-gain region and the weak keeper rested at its metastable point. At ff
the loop deck's operating point failed (gmin and source stepping), and ngspice's transient fallback
dropped the vctrl initial condition, so the ff loop run started at 0.27 V instead of its preset.
The same scratch deck converged with the keeper removed. Two xhigh_po resistors of about 110 kohm,
square_a to vdd and square_b to vss, now give the keeper a state at DC.

4. Phase detector and pump
==========================

4.1 Delay cell that ngspice rejects at ss
-----------------------------------------

The kit's dlygate4sd3_1 stops ngspice at ss, because the ss model fails its parameter check on the
cell's small high-threshold pfet. The lock window's delay lines use clkdlybuf4s50_1 and buf_1.

4.2 Lock window edge at ff
--------------------------

One clkdlybuf4s50_1 per delay line put the window edge at 0.30 to 0.35 ns at ff, with no margin over
the 0.3 ns case once the flip-flop's setup time was added. A buf_1 after each delay cell moved the
edge to 0.35 to 0.40 ns at ff and 0.60 to 0.70 ns at ss.

4.3 Trim switch starved its leg
-------------------------------

The first trim switches were nfets between the pump's PMOS legs and their bias. Their source near
0.9 V, with body effect, cut the switched leg to half its current (480 uA at trim 4). pfet switches
at the legs' sources fixed it.

4.4 Switch drop unbalanced the mirror
-------------------------------------

A source switch on the trim legs alone still cut the switched legs by 30%, because its drop
degenerated those legs only. Every mirror leg, the reference leg included, now has an identical
always-on switch per unit.

4.5 Mismatch bench compared two pumps
-------------------------------------

The first mismatch deck measured sink and source current on two pump instances, so under mismatch
sampling it compared two pumps rather than the halves of one. The deck now steps the levels of a
single instance.

4.6 Pump enable recovery
------------------------

With en low the pump pulls vbp to vdd and vbn to vss. After enable the replica amplifier slews vbp
back at about 2.5 mV/ns through its Miller capacitor, so the source half gives no current for about
200 ns and the loop sees a one-sided pump. A pump enabled by a switch in each output leg above its
cascode, with the bias, master, replica and amplifier running whatever en is, held up and down within
1.1% at every corner in the pfd_cp bench, but failed to converge in the loop (5.2, mended in 4.7).

4.7 Enabled pump without a DC path
----------------------------------

The pump of 4.6 left the node between each off enable switch and its idle leg without a DC path while
en was low, so its operating point rested on leakage (0.01 V on the sink side and 1.72 V on the
source side at tt). With the PFD of that time, a scratch deck of the loop with the pump held off
settled on a false operating point at tt (nbias at 2.2 V) and stopped at its first step with a
timestep too small at a varactor well diode, which is the failure of 5.2. With the PFD held clear the
same deck ran, but the enable then put about 300 fC from the source leg onto vctrl before the first
compared edge. While en is low, each cascode drain is now parked on the replica node through a small
transmission gate, and the amplifier holds that node at out. The deck with the pump off then starts
from the true operating point, the enable moves 15 fC, and up and down match within 0.6% at 0.45 and
1.25 V with Icp x R1 of 4.50 V (scratch decks at tt, schematic view). The first pulse after enable
still gives less charge than the later ones (184 fC against about 275 fC for 0.5 ns of dn, and 443 fC
against 477 fC for 1 ns of up), because the inner nodes of the idle legs have discharged further.

4.8 Static phase read from coarse or unsettled runs
---------------------------------------------------

The first zero-charge runs, at 50 and 100 ps largest steps, read the net charge per cycle 4 to 10 fC
away from a run at 5 ps steps, which is 8 to 19 ps of static phase. The charge of each cycle also
moved by 3 fC over the first eight cycles from the operating point, while vcp and the replica
amplifier settled under the switching kicks. The pfd_cp bench now runs with trtol=1 and 50 ps
steps (within 0.2 fC of 5 ps at tt), and reads its first charge after eight cycles.

4.9 Source half slower than its pulse
-------------------------------------

The reference spur read -30.3 dBc at tt and -31.7 dBc at ff (pfd_cp bench, schematic view), against
-40 dBc. Scratch decks of the pump alone, driven by the PFD with out held at 0.45, 0.85 and 1.25 V,
showed the cause at tt. While the source switch was open, source_cp (about 0.35 pF on the 240 um
current source and cascode) drained into out through the cascode in weak inversion, from 1.40 V to
about 1.02 V. Each pulse had to lift it again before the cascode conducted, so the source half gave
little of its current within the 0.36 ns reset pulse and delivered the rest after its switch had opened,
as a tail that fell from about 120 uA to 3 uA over the period. vcp, held by a 7 uA diode, was also
kicked up by 0.19 V each pulse and took about 4 ns to recover. The sink half had a smaller twin, with
sink_sn rising 0.2 V over the period through its cascode.

Dumps that took source_sw below cutoff and sink_sn above it the moment each switch opened, with
3.2 pF on vcp, left source_cp draining and gave -36.8 dBc at tt. The source cascode's gate is now
switched. While dn is high it sits on vcp through a transmission gate, and while dn is low it is tied
to source_cp, so the cascode is off and source_cp keeps its level for the next pulse. Each turn-on
returns about 250 fC to vcp, so the vcp leg runs at ten units (75 uA) with 3.2 pF of MIM to vdd. sink_sn
is lifted by an nfet dump from up_b and a small pfet dump from up, whose size sets the sink's turn-on
delay against the source and so the static phase. A larger pfet dump alone put the ripple deck's
operating point on a false solution (vctrl at 7.68 V). A long pfet from replica_cp holds the idle
source_cp at the operating point, because at ff it otherwise started at 1.66 V and the first pulse
upset the replica amplifier for about 60 ns.

The pump gave the following figures in the pfd_cp bench (schematic view).

=====================  ==========  ==========
Figure                 Before, tt  After, tt
=====================  ==========  ==========
spur_dbc               -30.3       -44.97
static_phase_ps        34.7        31.0
updn_mismatch_045_pct  0.54        0.64
updn_mismatch_125_pct  0.002       0.078
icp_r1_v               4.50        4.50
overlap_ns             0.358       0.358
=====================  ==========  ==========

The vcp leg raises the pump's standing power to 0.495 mW at tt. The mismatch run at tt gave a worst
static phase of 63.0 ps. At ss every pump row is met, with the spur at -49.4 dBc and the static phase
at 39.2 ps (69.1 ps in the mismatch run). At ff the bench gave no figures, because its zero-charge search
ended 0.56 fC from zero after three runs (tolerance 0.5 fC).

4.10 Pump operating point only by gmin stepping
-----------------------------------------------

Newton never found the pump's operating point, alone or on vctrl, and ngspice fell back on dynamic
gmin stepping each time. A start within about 0.1 mV of the solved vbp
converges, one 1 mV below it does not, and vbp moves by 12 mV over the vctrl window. Each tuning point
with the pump attached took about 9 s against 4.5 s without it, and the model bench took 11.9 CPU
minutes at tt. The bench now solves the pump alone at each vctrl level first and presets every pump
node of its oscillator and clocks decks from that solution, so Newton converges in under 50
iterations. The noise budget's threshold sweeps, which met the stepping at each of their points,
run on the filter and reference buffer alone. With the presets of 1.6 as well, the bench took 6.7
CPU minutes at tt and gave pm_min_deg 50.7762 against 50.7763 (model bench, schematic view).

5. Loop
=======

5.1 Lock point fit assumed a monotonic curve
--------------------------------------------

The loop bench first chose the band nearest 4.0 GHz at mid window and interpolated between the
window ends, as if every tuning curve fell monotonically. With the folded curves of 1.3 it found no
band at ff although band 6 reached 4.0 GHz. The bench now takes the oscillator bench's tuning table
and looks for the target on falling segments only.

5.2 Overshoot after the start error
-----------------------------------

The loop bench starts with fb 1 ns behind ref, and the typical run swings to -3 ns of phase error
before it settles, where a linear model of the loop gives about 20% undershoot. A rerun of the first
450 ns that saved the pump nodes showed two causes. dn was high for 7.3 ns of every 8 ns cycle after
the release, because a stray fb edge while the dividers started had left the tri-state PFD a whole
cycle out of step. And the pump's source half gave no current for about 200 ns, because vbp had been
pulled to vdd while the pump was off (4.6).

A candidate fix was tried: the loop bench starting with fb 1 ns ahead of ref, so that a stray fb edge
is absorbed by a dn already high, and the pump of 4.6. At ss the candidate settled from -0.98 ns
with 145 ps of overshoot in 138 ns, where the committed design swings to +1.19 ns and takes 304 ns.
At tt the candidate's first transient step with the pump off failed to converge (a timestep too small
at a varactor well diode), so it was not kept. The PFD's flip-flops are now held clear until a
retimed cp_en, and the pump of 4.6 has its DC path (4.7), so the loop bench starts with fb 1 ns behind
ref again and settles without a cycle slip at every corner (loop bench, schematic view: 179, 208 and
230 ps of overshoot and 120, 128 and 184 ns of settling at tt, ss and ff, before the pump change of
4.9 and the larger C1 of 5.4).

5.3 Preset taken from the oscillator bench's circuit
----------------------------------------------------

The whole loop deck runs about 14 MHz above the oscillator bench's circuit at the same vctrl (loop
bench, tt, schematic view: 4.0143 GHz at 0.8669 V, where the oscillator bench's circuit gives
4.0000 GHz). With its preset taken from the oscillator bench, a first typical run started with a
frequency step on top of the 1 ns phase step. Its phase error crept from -100 ps to -8 ps over the
170 ns after settling, and vctrl ended 40 mV above its preset. The bench now corrects the preset by
the frequency that the loop deck itself gives with the pump held off, and the typical run settles in
120 ns. vctrl also carries about 150 mV peak to peak at twice the oscillator frequency, so the bench
reads it as a mean over each reference cycle.

5.4 One trim table could not hold band 1 at tt and ss
-----------------------------------------------------

With C1 of 15 units (about 19 pF) the trim table fitted over the three corners left band 1 at ss
with a crossover of 2.90 MHz at the 121.9 MHz reference, below the 3 MHz floor. Band 1 locks there
at about 1.12 V, where the tuning curve flattens at ss to about half its slope at tt, and with the
loop's zero at 1.12 MHz no trim code gave both 3 MHz at ss and 50 degrees at tt. C1 is now 23 units
(about 29 pF, zero at 0.73 MHz), which buys phase at the upper crossover, so trim 4 serves band 1 at
every corner. The loop analysis on the committed parameter sets with only C1 scaled gave a least
margin of 50.8, 58.8 and 58.1 degrees and a least bandwidth of 3.06, 3.11 and 3.77 MHz at tt, ss and
ff (model view, before the sets were regenerated on the new filter).

5.5 Whole settling run on transistors over its CPU budget
---------------------------------------------------------

The loop bench ran the whole loop on transistors from a 1 ns phase error until the error had stayed
within 100 ps for ten cycles, beside the model's block measurements. The loop deck costs about 4 CPU
seconds a nanosecond, so the bench took about 33 CPU minutes at tt and more at ff (46 minutes of
wall time in CI), against 30 a corner. The bench now takes the specification's two-run form at every
corner. Ten reference cycles of the whole loop on transistors start 50 ps off lock at the corrected
preset, and show one fb edge a cycle, 32 output cycles a fb cycle and a correction that moves fb
toward ref. The settling run from 1 ns keeps the pfd, pump, filter, reference path and lock window
on transistors and puts the oscillator and dividers in one behavioural block, whose tuning curve is
the bench's own fine sweep of the band and whose load on vctrl is the fitted C2 less the filter's
part. At tt the bench took 22 CPU minutes in a single run (loop bench, schematic view), and the
settling run gave 112 ns and 139 ps of overshoot against 184 ns and 178 ps of the whole transistor
run in CI at commit 3410ffa, at the same band.

5.6 Correction read from the first cycle
----------------------------------------

The first locked run at tt failed its own check, because vctrl's mean over the first compared cycle
rose by 19 mV while fb lagged by 56 ps, which reads as a correction of the wrong sign. The pump's
first pulse after cp_en moves vctrl this way whatever the error (4.7), and from the second cycle on
vctrl fell as it should. A mean over all ten cycles then gave -14.5, -1.2 and -19.5 mV at tt, ss and
ff in CI at commit 8739e2b, too close to zero at ss to show a sign, because vctrl returns to its
lock value once the phase is made up. The check now reads the phase error's own change over the ten
cycles, which was -99, -48 and -108 ps in the same runs.

5.7 Enable kick read as the start
---------------------------------

The first settling run at ff failed its start check with vctrl at 0.8509 V against its preset of
0.8400 V. The mean was taken over the cycle before the first compared edge, in which cp_en rises,
and the pump's enable put about 11 mV onto C2 there (4.7), which R1 then shared with C1. vctrl at
the release is now read over the cycle before cp_en rises, in both runs, so that the check still
catches a dropped preset and no longer reads the enable as one.

6. Oscillator layout
====================

6.1 Band switch sources tied to vss through the substrate
---------------------------------------------------------

The first drawn core failed LVS at the six band switches. Each source was strapped only to its own
ptap guard ring, so it reached vss through the substrate, which the match does not accept as a
wire. A met1 vss line now runs between the switches and the hold resistors and joins the switch
sources, the guard rings of the pull-down resistors and, along the bottom edge, the tail capacitor's
bottom plate and the pair's guard ring.

6.2 Bit 0 middle node too close to its lower capacitor
------------------------------------------------------

The bit 0 middle node first went from the lower capacitor's top plate to the upper capacitor's
bottom plate through a met3 landing pad 0.65 um above the lower capacitor, and Magic's capm.11
wants 1.34 um from a MIM to any met3 of another net. The lower capacitor is now turned, so that its
top plate reaches the upper capacitor's bottom-plate strip on met4 and no met3 of the middle node
comes near it.

6.3 Pair drain strips beside the source strips
----------------------------------------------

With the kit generator's full-height met1 on every strip, each drain strip of the pair ran 5 um
beside two source strips, and the extraction gave 30 fF from outp to tail. The drain strips now
carry their contacts and met1 on the upper 45% of the finger and the source strips on the lower
45%, which gave 14 fF (signoff extract, extracted view).

6.4 Extracted core three times slower to simulate
-------------------------------------------------

Magic extracts every finger of a multi-finger transistor as a device of its own, so the core's ten
transistors became 344. One point of the vco bench's tuning sweep (band 0, vctrl 0.45 V, tt, in a
scratch deck cut from a vco_range run) took 24 s on that netlist against 8.9 s with the schematic
core, which would have put the loop bench past its 30 minutes. `make extract` now merges the
parallel fingers of each device into one instance with m set to their count and their junction
areas averaged (layout/merge_fingers.py), and both configurations simulate that netlist. The same
scratch point then ran in 8.3 s at the same frequency to six digits (4.40454 GHz against 4.40453 GHz
on the unmerged extraction).

6.5 Extracted tank below its schematic
--------------------------------------

On the first drawn core, with 10.8 um halves of the fixed capacitor, the vco_range bench gave 3.464
to 4.148 GHz at tt, so the top at ss would have fallen near 3.93 GHz, under the 4.10 GHz limit.
signoff extract of that layout put 273 fF on each tank node beside the devices. Extractions of bare
kit MIMs of the same sizes (scratch runs of Magic) showed that about 240 fF of it is a capacitance of
about 0.087 fF/um2 that Magic places between met3 and met4 over the whole footprint of every MIM, on
top of the MIM device itself (139 fF across the 40 um series capacitor), and about 34 fF is wiring.
The two halves were re-sized on the extracted netlist to 9.0, 9.4 and 9.6 um, with vco_range at tt,
ss and ff for each, while the tail legs of note 1.7 were still being sized. At 9.6 um the top at ss
was 4.198 GHz and the bottom at ff 3.8125 GHz, 98 and 88 MHz inside the limits. With the same 9.6 um
halves, the scratch point of note 6.4 ran at 4.405 GHz on the extracted core against 4.687 GHz on the
schematic core, 282 MHz lower.

6.6 Range rows not signed off with the bias blocks as cells
-----------------------------------------------------------

The first vco_range bench in signoff/vco_core.toml listed vco_bias, bias_cgm and the load blocks as
cells beside the core. signoff then judged the range rows as met on the schematic only, because
those blocks have no layout. The bench now receives the core alone, and the bias and loads are its
fixture, netlisted as subcircuits from their schematics by `make fixture`. The range rows hold the
drawn core on that schematic fixture, which README states.

7. Crossings
============

7.1 Model bench stopped on a short reach
----------------------------------------

At ss and -40 C (model bench, first crossing run of make crossings at ddbe300) the model's cold-start sweep counted
30 failed cases where the bench read 2, so the bench stopped on the mismatch and gave no figure. The
model fails a locked case whose band reaches less than 20 MHz past the target, and the bench counted
only cases that did not lock or raised cal_fail. The bench now counts a short reach as the model
does and prints the number of such cases as short_reach_cases. The lock time still counts only lock
and cal_fail.

8. Loop over the reference range
================================

8.1 Loop analysed at the reference ends only
--------------------------------------------

The loop analysis and the trim fit visited 121.9 and 128.1 MHz alone, with the nearest band at
vmid and the neighbours that reach, on a tuning table of four points a band. The search picks
other bands between the ends. Run over the whole range in 0.05 MHz steps with every band and last
count that the search can end on (model bench at tt, nine-point table, the trim table of the
previous fit), band 4 locks at 0.65 to 0.89 V with slopes down to -227 MHz/V, and the least
crossover was 2.53 MHz against 3. The analysis now covers that grid, the tuning table holds nine
points a band, and the trim table was fitted again over it.

8.2 Trim from the band and the last count gave no gain
------------------------------------------------------

The lock point within a band follows the search's last count, so a trim chosen from the band and
that count was fitted over the same grid and parameter sets (tt, ss and ff first, then the four
crossings). It kept the corners within 3.2 to 7.3 MHz and 50 degrees, as one trim a band does, and
left the same crossing points short (25 under 3 MHz at ss_cold, 6 at ff_hot), because there the
tuning curve flattens at lock points whose count matches steep points at the corners. The design
keeps one trim a band.

8.3 Pump trims above 5 without headroom
---------------------------------------

With pfd_cp reading every trim code (pfd_cp at tt, ss and ff and at the crossings, schematic pump,
samples off), up and down differ at 1.25 V by 5.24% at tt, 9.72% at ss and 7.11% at ff, and at
the crossings by 22.67% at ss, 1.71 V and -40 C and 15.07% at ff, 1.71 V and 125 C, all at trim 7.
At 0.45 V the worst is 4.30% at ff and 16.63% at ss and -40 C. The trims that the table uses (1 to
3) stay within 1.6% (pfd_cp in the clean-clone CI run of 3effeb3). An .op of the pump at 1.71 V
over every trim, window end and corner gives the cause. The cascode gate vcp comes from a diode at about ten times the cascode's current density,
so it sits at 0.27 to 0.37 V whatever the trim and temperature. The source switch M43 drops up to
290 mV at 670 uA at ss, and the enable switch M4 adds 28 to 50 mV. The source cascode M45 is left
233 mV short of saturation at ss, trim 7 and 1.25 V. Three changes were tried on netlist copies,
and none was taken into the schematic:

1. A wider source switch with a denser diode for vcp, fed from nbias or from a copy of the
   replica's sink leg. Every cascode then had 43 mV or more, but the source mirror M44 went into
   triode, so the output current followed M4's drop, and up and down differed by 7 to 18% at
   0.45 V.
2. The enable switches moved to the supply and ground ends of the stacks, the output stack resized
   (source switch 10/0.15, mirror 80/0.15 and cascode 64/0.15 um a unit, eight units), and vcp and
   vcn taken from diodes fed by half-unit copies of the opposite mirror, so that both follow trim
   and temperature. Up and down stayed within 2.1% except at ff, where the replica amplifier's
   input pair left its range with the wider mirror and the replica latched near 1.55 V (45 to 57%
   at 1.25 V), and at ff, 1.71 V and 125 C the source cascode kept only 45 mV and the sink cascode
   7 mV.
3. A res_xhigh_po drop in the vcp leg beside a weaker diode, for a bias flat over temperature. The
   operating points came out unphysical at every corner, and the cause was not found.

The rows pump_mismatch_low and pump_mismatch_high stand in signoff/pending with these figures. A
source half that keeps two devices at saturation plus 50 mV inside about 460 mV at 125 C needs its
devices near weak inversion and its switch drop shrunk further, which the next pump must do.

8.4 Bias start-up bench past its time limit
-------------------------------------------

The vco_bias_start bench was rebuilt to drive bias_en, fast, vco_en and preset in pll_ctrl's own
sequence at 121.9 MHz and to judge the references where the first count begins. Run on the whole
top level to the end of the first count (3.6 us with the divider chain and reference path), it
passed signoff's 30-minute limit at tt and ss and gave no figures. The bench now holds the
oscillator, loop filter, bias and output buffer, and ends 24 cycles into the first count. Without
the divider's load the tank swings a little higher, which moves more varactor charge onto vctrl,
so the bench errs on the safe side. That deck still took 9 to 10 minutes a corner in CI, most of it
running tank, so it is now split in two. vco_bias_start runs the sequence from bias_en to 24 cycles
into the band search and gives the settling times, and vco_bias_count starts from the operating
point of the search state, kicks the tank and runs the first count's start for ref_error. The whole
sequence stays as `make bias-sequence` (datasheet, section on the bias start-up).

8.5 Floating vctrl at the operating point
-----------------------------------------

With preset low in reset, vctrl and C1 float, and the operating point of the rebuilt bench put
vctrl at 7.3 V and vmid at -1.74 V with 172 mA in the supply. The bench now starts vctrl
discharged by an initial condition, as the die does from power-up.

8.6 Start-up kick before the tail conducts
------------------------------------------

The bench's start-up kick 1 ns after vco_en came before the tail's slow switch conducted (about
50 ns after vco_en), so it died out. The core then grew from the simulator's residue on 1 ns steps
and started 525 ns after vco_en at ss, where settle_vctrl read 524.9 ns (297.6 ns at tt). The kick
now comes 100 ns after vco_en, and settle_vctrl reads 128.5, 123.7 and 127.7 ns at tt, ss and ff
(vco_bias_start, extracted core), and ref_error 1.54, 1.63 and 1.65 mV.

8.7 First cycle after cp_en
---------------------------

In the locked run at tt (loop bench, schematic blocks) fb started 37.7 ps behind ref, 54.6 ps
behind the settling run's static phase error of -16.9 ps, and mean vctrl rose 26.9 mV over the
first whole cycle after the release against the cycle before cp_en. That is the wrong way for a
lagging fb, and the error grew to 56.6 ps before the loop turned it. A short deck of the pfd,
pump, filter, bias and reference buffer with fb 50 ps behind ref gave the charge per cycle into
vctrl: the enable edge alone left +10.7 fC, and the first pulse +43 fC where a settled pulse sinks
37 fC. Node voltages at the start of each pulse gave two causes. The sink cascode keeps conducting
after each pulse, so while the pump idles its source node climbs to vcn less a threshold (0.78 V
at tt against 0.45 V between running pulses), and the first sink pulse spends 34 to 45 fC
discharging it. When dn falls, the source cascode's gate draws its charge from source_cp, which
its slow keeper restores only in part within a cycle, so running pulses start about 0.1 V lower
than the first, and the first source pulse gives 29 to 44 fC more. A small idle current from vbn
on the sink cascode's source, turned off by en (M67, M68), and half-size dummies of the enable
switches on out, switched on the opposite edge (M69, M70), now leave the enable edge within 5 fC and
the first sink pulse within 1.5 fC of a settled one at tt, ss and ff, with every pfd_cp row as it
was. The source half is open: a stiff keeper on source_cp brought the first pulse within 3 fC but
drew about 60 fC a cycle from the replica leg and moved the zero-charge offset by about 50 ps, and
tying the cascode gate to the switch node instead shifted the settled charge by 14 fC. The first
source pulse still gives 30 to 53 fC more than a settled one, and first_step stands in
signoff/pending.

8.8 Loop bench figures away from the product's trim and load
------------------------------------------------------------

The loop bench's locked and settling runs held the pump at trim 4, while pll_ctrl's table sets the
band's own trim (1 to 3 at the bands that the locked runs use), and the settling run's behavioural
oscillator loaded vctrl with the fitted C2 less the filter's part, although C2 is measured with the
pump's output and the wire load attached and the settling deck holds both again. Both runs now set
the band's trim from the table, and the settling run subtracts the pump and wire capacitance that an
AC run measures (about 103 fF at tt), with a unit test on a stand-in pump of 50 fF. The pfd_cp
bench still runs its static phase, mismatch samples and ripple at trim 4, which stands in
signoff/pending.

8.9 Trim steps inside one search transient
------------------------------------------

The pfd_cp search first stepped the table's trims inside one transient per vctrl level, with the
trim bits driven by PWL sources after the last measured cycle. After each step the pump's charge per
cycle rang for more than eight cycles (trim 2 after trim 1: -36.8, -38.1, -32.2, -29.5, -29.6,
-31.0, -32.4 and -33.5 fC against -35.2 fC in its own run), so the zero-charge offsets lay up to
33 ps from separate runs with two settling cycles, 14 ps with five and 4.2 ps with eight (scratch
runs at tt). The search now runs one transient for each trim and level in one deck, with the trim
pins altered between them. Steps of up to 400 ps between the pulses and seven settling cycles hold
its time, and they move every offset by under 1.5 ps against 50 ps steps and eight cycles.

8.10 Search ladder short of the zero at trim 1
----------------------------------------------

With fb lagging by 50 ps on the ladder, the zero-charge fit reached only about 100 ps on the leading
side. At trim 1 a tt mismatch sample put the zero at -109.8 ps at 1.25 V, and the bench stopped. A
ladder step of 50 ps with fb leading reached -150 ps, but two of ten ss samples still lay beyond it
(-169.8 and -162.9 ps at trim 1 and 1.25 V). A sample that gives no value is an error of the sign-off
that no pending row covers (signoff run of static_phase_mismatch alone). The step is now 100 ps with
fb leading, so the fit reaches -300 ps, and both samples read about -160 ps. Against the 50 ps step,
the nominal zeros at trim 1 moved by under 2.2 ps at tt.

8.11 Static phase error at the table's lowest trim
--------------------------------------------------

Measured at the trims that pll_ctrl's table sets, the static phase error is worst at trim 1 and
1.25 V: 89.8 ps at tt, 92.4 ps at ss and 108.3 ps at ff, against 30.8 ps at trim 4 at tt, and the
worst mismatch samples reach 118.9 to 161.5 ps (clean-clone CI run of 70cbd82). At 0.85 V and tt the offset times the pump current is
27, 22, 17 and 14 fC at trims 1 to 4, which fits a fixed charge of about 50 fC a cycle less a skew
of about 60 ps between the halves' turn-on. The source half's charge sharing at source_cp (note
8.7) and the sink's turn-on delay, which M65 sets against the source, are the first suspects for the
two parts. Neither was confirmed one by one. The pump of note 8.13, whose legs each switch their
own current and keep their drains at their running level, replaces this one.

At the crossings (make crossings at af59f0e) trim 1 and 1.25 V give 156.4 ps at ss, 1.71 V and
-40 C, 231.3 ps at ff, 1.71 V and 125 C and 123.2 ps with tt transistors and high R and C. There the
pump's up and down currents at trim 1 stay within 1.0% of each other at both window ends, which over
an overlap of 0.34 to 0.49 ns accounts for 5 ps at most. The offset therefore comes from the
pulses' switching (charge sharing, injection and the skew between the halves), not from the
currents themselves. At ff and 125 C it
changes sign across the window (+84.5 ps at 0.45 V, -231.3 ps at 1.25 V).

8.12 Idle level of source_cp against the pump's trim
----------------------------------------------------

A third attempt on the source half's first pulse held source_cp near its running level while the
pump is disabled. Four nfets in series on nbias (0.49/8 um each) and a switch on en_b drew about
0.1 uA from source_cp while en was low, so the idle node rested 0.09 to 0.15 V under replica_cp. In
the short deck of note 8.7 at trim 4, with fb 50 ps behind ref, the first cycle came within 3.0 fC of
a settled one at tt, 2.0 fC at ss and 0.3 fC at ff (41.5, 51.8 and 29.3 fC before), with the enable
edge and the pfd_cp figures as before. The loop bench at ss, whose locked run holds trim 2, then gave
first_step 23.08 mV against 7.95 mV. Running pulses at a lower pump current leave source_cp less far
under replica_cp, so the fixed idle current overshoots there (-5.8, -18.4 and -6.9 fC at trim 2 at
tt, ss and ff). At ss the idle level moves about 4 mV per nanoampere, because the keeper M66 is
weakest there, so the idle current would have to hold within about 3 nA. A stack on vbn, whose
current follows the trim, met the short deck at trim 4 within 5 fC but loaded vbn and moved the
settled sink charge by 1 fC, and was not tried at trim 2. Neither stack is in the design.

8.13 Pump legs steered between out and a rest node
--------------------------------------------------

The pump was rebuilt so that every leg runs all the time (xschem/charge_pump.sch). Each leg is a
number of units, 56 uA each at tt (7 fixed, and 2, 4 and 8 on the trim bits), with its own mirror
devices and its own transmission gates, which steer the leg's current to out or to a rest node
that a unity-gain buffer holds at out's level. R1 falls to 4.2 kohm and C1 rises to 36.7 pF with
the new current scale. The first tries ran on netlists outside the
schematic, through the pfd_cp bench's own zero-charge search at trims 0, 3 and 7, and without the
start-up file that signoff gives ngspice (scratch decks), so their figures only ranked the tries.

- Driven straight from the PFD's inv_2 outputs, whose edges took about 400 ps into the gates, the
  sink legs' drain fell to 0.08 V and the source legs' drain rose to 1.38 V within each pulse (tt,
  0.45 V), and the charge per cycle moved with the fb offset at up to 1.65 times the leg current.
  Gates of a quarter that size met the zero-charge offsets but left the source mirror 52 to 100 mV
  short of saturation at 1.25 V, 1.71 V and 125 C. Two inverters for each PFD output inside the
  pump, with gates twice as large, fixed both.
- With the replica amplifier comparing rest itself with out, and no replica leg, the rest node had
  no balancing current while one half was held on out, so the DC readings of up and down in the
  pfd_cp and model benches drove the source gate to a rail. A replica of one unit of each half
  now sets the source gate, as before, and rest has its own buffer.
- The ripple deck's operating point, with the new pump on the loop filter, fell on a false root
  (vctrl at -1.41 V and the filter's R1 terminals at 14.6 and -8.6 V) under signoff's start-up
  file. The deck now gives Newton nodesets at its preset on vctrl and C1's plate.

- With one replica unit, the replica's sink device gave 91% of the pump's output noise at 100 kHz
  and 84% at 1 MHz (ngspice noise contributions of the noise budget's pump deck at tt, code 7),
  because the amplifier copies the replica's noise onto every source unit. Eight replica units cut
  the pump's noise density by 7.7 dB at 100 kHz, and the model bench's jitter at tt from 1.37 to
  0.66 ps (before the trim table's last fit).
- With 50 uA units the trim fit put the table's codes at 4 to 7, because the lock points' local
  slopes ask for more Icp x R1 than the plan's 2.8 V. Six reference units in the master (56 uA a
  unit) put them at 2 to 6.

The pfd_cp bench with the table's trims (2, 3, 5 and 6) gave a static phase error of 33.6 ps at ss
and a worst of 95.3 ps over its 10 mismatch samples there (signoff sim of the pfd_cp bench at ss,
schematic blocks). Up and down differ by 0.17% or less at every code, and Icp x R1 at trim 4 is 3.50,
3.30 and 3.68 V at tt, ss and ff (signoff sim runs before the table's last fit). The legs keep 73 mV
or more over their saturation voltage at code 7, 1.71 V, -40 and 125 C (scratch operating points of
the same netlist under signoff's start-up file).

8.14 vmid's slow settling past the bias run
-------------------------------------------

With C1 raised to 36.7 pF, the model bench's bias run without fast (20 us) ended before vmid had
covered 1 - 1/e of its way at ss (0.503 V against 0.511 V), and the bench stopped. The run is now
40 us.

8.15 first_step reads the proportional path
-------------------------------------------

In the loop bench's locked run at tt with the pump of steered legs (its replica then one unit, and
the earlier trim table), mean vctrl over the first whole cycle after cp_en lies 27.7 mV under the
cycle before it. Every later cycle's mean lies within 1 mV of the first's (0.857 V), while the
pump-off twin stays at 0.886 V, so the first pulse moves what a settled one does. The step is the
proportional path's answer to the locked run's start, 50 ps behind the static phase error: Icp x R1
of about 3.5 V over 50 ps of an 8 ns cycle is 22 mV. The row compares the first cycle with the cycle
before cp_en, so it reads that answer and not the first pulse's error alone; the earlier pump's
1.84 mV at tt came from its first source pulse's extra 30 to 53 fC cancelling the same answer.
first_step stands in signoff/pending. A reading against the settled cycles at the same phase error
would hold the pump's own part.


8.16 Model's pump charge above the steered legs' own
----------------------------------------------------

With the pump of steered legs, model_agreement read 23.1% of the step at ss (13.8% at tt). In a
rerun of the loop bench's settling run at ss with the pump's output current, up, dn and the rest
node probed (scratch copy of its deck, 50 ps steps), the first compared cycle's net up pulse of
995 ps moved 391 fC, where 598 uA of DC current gives 595 fC, and the later cycles moved 55 to 70%
of their ideal charge. Within the first up pulse the sink current was about 480 uA, the rest node
rose from 0.78 to 0.90 V while out fell to 0.43 V, and when dn turned on for the overlap the pump
gave about 750 uA back into vctrl for some 300 ps, as the source legs moved from rest to out. The
DC sink current stays at 572 uA down to 0.40 V (scratch DC sweep at ss, trim 3), so the stack's
headroom is not the cause. The legs' switching between out and a rest node that lags out sets the
difference. With every pump current of the model scaled by 0.65 the model's record came within
5.7% of the settling run at ss and 2.7% at tt (model simulator with edited scratch parameter
files).

Pulses of 100 ps beyond the PFD's overlap, with the output on the loop filter and 1 pF of
varactor load, move 0.77 to 0.82 of Icp x 100 ps at ss and 0.78 to 0.87 at tt for every trim code,
while the pfd_cp bench's search with its output held by a source reads about Icp. The model bench
now measures each half's charge slope this way at every code (gain_T decks), and the model's pump
and the loop analysis use it. With the slopes of the scratch runs, the step response came within
14.2% at ss and 8.1% at tt of the earlier settling runs. A first deck that altered the trim
between transients found false roots of the pump at some codes under signoff's start-up file, so
each code has its own deck, and vctrl is held through a bench switch until the preset lets go.

In the clean-clone CI run of 93c154e the model bench reads slopes of 0.71 to 0.87 over tt, ss and
ff (model/params), the trim table refitted with them sets codes 4 to 7, and model_agreement reads
6.9, 15.9 and 15.8% of the step at tt, ss and ff. The pump_trim_leg fault, which had opened the
trim1 leg, would no longer have moved bandwidth_low with codes 4 to 7 (least crossover 3.26 MHz in
the loop analysis of the committed sets), so it now opens the trim2 leg, which every band's code
uses.

9. Pump of source-switched legs
===============================

The pump was rebuilt as the specified topology: every leg switches its own current at the sources
of its current devices, a cascode carries the current to out, and one leg is its own leaf
(xschem/pump_leg.sch). The tries below ran on scratch netlists of the pump and PFD in place of the
built ones, through the pfd_cp bench at tt without mismatch samples (signoff sim, schematic
blocks), and through a short deck of the PFD and pump with the output held at 0.85 V and each
half's current read through a bench source in one leg (scratch deck, 5 ps steps).

9.1 Pump halves driven from different flip-flop outputs
-------------------------------------------------------

The first try drove the sink switches from up (QN of the up flip-flop, an inverter) and the source
switches from dn_b (Q of the dn flip-flop, through an a21oi that also pulsed dn_b while en was low).
At zero offset up rose 150 ps after dn_b fell, and the source switches were on 260 ps longer than the
sink's, so the zero-charge offset read 321 ps at trim 4 and 0.45 V. up and dn now each pass one
o21ai_2 from QN, so both halves' drive comes from the same kind of edge, and the pump gives each
half three stages (three inverters for up, two inverters and an always-on transmission gate for
dn). The sink and source switches' on times then differ by about 10 ps.

9.2 Trim legs behind transmission gates
----------------------------------------

With the trim taken at the current devices' gates (each trim leg's gate line switched between
vbn or vbp and a rail by a transmission gate), the trim legs moved 16 to 19 fC a unit a cycle
against 33 to 34 fC for the fixed leg, whose gates sit on vbn and vbp directly. Each switch node
swings about 0.25 V at every pulse, and through the current devices' gate capacitance the gate line
behind its transmission gate followed it, so the trim legs ran short of current in every pulse
(static phase error 77 to 117 ps at trims 4 to 7, spur -33 dBc). Every leg now keeps its gates on
vbn and vbp, which 7.2 pF MIM capacitors hold, and a trim bit that is off holds the leg's switches
open through a NOR and a NAND inside the leg, so each leg's switch drive also scales with its
units.

9.3 Cascode source nodes and switch-node tails
----------------------------------------------

With every leg gated, the static phase error read 24 ps at tt and the worst of ten mismatch samples
47.9 ps, but the spur read -28 dBc. Each half's current from out came late and long: with cascodes
at L = 0.5 um the cascode's source node (nc, pc) had to fall or rise about 0.2 V before the cascode
conducted, so the sink's current started about 0.5 ns after its switch closed, and after each pulse
the current devices kept charging their switch nodes from out, a tail that falls as 1/t over several
nanoseconds. The spur follows the difference of the two halves' current shapes, not their
charges. Cascodes at L = 0.15 um, the nfet current device at L = 0.5 um and the pfet at L = 0.18 um
(against L = 1 and 0.5 um in the plan) make both nodes fast, and the current devices' widths were
set so that the two halves' tails match (11.4 and 11.9 uA at 2.5 ns after the edge, one leg of seven
units), with each current device's narrow middle diffusion facing its switch node. The spur then
read -55.7 dBc at tt, -50.6 at ss and -62.8 at ff, and the static phase error 26 ps or less at
every corner (pfd_cp without samples). Adding capacitance on the sink's switch node to match the
tails did not work, because the node sits below the nfet's threshold, where a MOS capacitor gives
almost none.

9.4 Source stack at 1.25 V and 1.71 V
-------------------------------------

With the pfet current device at L = 0.18 um and W = 23 um a unit, its drain-source voltage at
ff, 125 C, 1.71 V and 1.25 V fell 27 mV under its saturation voltage, and up and down differed by
1.75% (scratch operating points of the pump at code 7). A wider current device (30 um), cascode
(16 um) and source switch (8 um), and the cascode biases set by R4 and R5 to split the stack, leave
every device at its saturation voltage plus 45 mV or more at every corner and crossing over 0.45 to
1.25 V at code 7, and up and down within 1.1%. The nfet current device was widened to 24 um with
it, which matched the tails of note 9.3.

9.5 Ripple deck on a false root
-------------------------------

With the new pump on the loop filter, the pfd_cp ripple deck's operating point fell on a false root
(vctrl at -1.11 V and C1's plate at 7.5 V, the pump giving 107 mA) although its nodesets started
Newton at the preset. The zero-charge search read 850 pC from that run and aimed its next fb edge
671 us away. The deck now also holds vctrl through a bench switch until the preset lets go.

9.6 Pulses through preset
-------------------------

To keep the legs' nodes in their running state through preset, the first try let the PFD pulse dn
with up while en was low, through an o21ai on up's flip-flop output. dn then switched through the
gate's other input, and the two halves' pulses differed enough that the loop bench's settling run
lost 21 mV of vctrl before its release at tt. The PFD now pulses up alone while en is low (fb's
flip-flop takes en_q as its D, and up resets itself), and the pump's drivers take up for both
halves through the same stages, by a transmission-gate pair that en switches in place of the
source path's third stage.

The pulses' net charge is then the pump's charge at zero offset, 4 to 22 fC a cycle at the locked
runs' codes (twin's first cycles at tt, ss and ff), and through preset it flows into vmid, or into the bench sources that stand in for it. In
the loop bench it left vctrl 13.5 mV under C1's level at ss (loop bench, ss), so the locked run's
start check failed. The loop bench's decks now hold C1's plate at the preset by a bench switch
until the release, as the preset gate holds it at vmid, and take the start level of vctrl from the
free run, which carries the same offset. The locked run's pump-off twin stays held for its whole
run, and the settling run holds vctrl itself at its preset until the release.

9.7 fb edges of the benches against the divider's
-------------------------------------------------

With the pump of source-switched legs the settling run's static phase error (19.3 ps at tt) lay
about 30 ps from where the locked run on transistors settled, and pump_at_work read -1.0 ps. The
divider's fb edge takes 175 ps from 10 to 90% at tt and 206 ps at ss (locked run), where the
settling run's behavioural fb took 97 ps and the pump's line deck, through a ref_buffer, 92 ps. The
PFD's fb flip-flop fires later on a slower edge: at ss the line's zero-charge offset moved from
-13.1 to -36.0 ps with a 200 ps edge (scratch copy of the line deck). The loop bench now reads the
divider's edge in its free run and gives the settling run's fb and the line deck's fb that edge.

9.8 first_step on the charge per cycle
--------------------------------------

first_step now reads the first cycle's charge after cp_en, from C1 V(C1) + C2 V(vctrl) between
readings just before successive reference edges less the pump-off twin's, against the charge of
the pump's settled charge-against-phase line at the same phase error. Three attempts were run
through the loop bench at each corner (signoff sim of the working tree):

1. With a twin that kept pulsing through preset and was released with the locked run, and the line
   taken with pfd_cp's buffered fb, the row read 1.0% at tt. The twin's own first cycle (-4 fC at
   tt, -22 fC at ss) was subtracted, so the reading held the pump's charge at zero offset twice,
   and at ss the twin drifted 43 ps over its ten cycles, which failed pump_at_work.
2. With the twin held in preset for its whole run and the line's fb given the divider's edge (note
   9.7), the row read 11.9, 7.4 and 15.0% at tt, ss and ff, while pump_at_work read 13.1, 13.2 and
   10.0 ps and model_agreement 5.1, 5.8 and 7.6%. At tt cycles 2 to 5 lay 8, 3, -5 and -22% from
   the line at their own phase errors, so the loop's charge against phase is about 0.8 of the
   line's slope with its zero some 7 ps lower, not a first pulse apart from the rest.
3. With the line taken where fb lags (the side on which the locked run starts), the row read 26.9,
   9.8 and 24.0%.

The second is kept. first_step stands in signoff/pending with its figures. The line is taken with
the pump's output held by a source, while in the loop the output moves with each pulse through R1
and the varactors' C2, which is the first suspect for the difference in slope.

9.9 Sink's pulsed slope under its DC current
---------------------------------------------

At ff the sink's charge per cycle rises more slowly with pulse width than its DC current. At trim 6
its slope is 0.731, 0.768 and 0.800 mA on the 0.25 to 0.5, 0.5 to 1.0 and 1.0 to 1.5 ns segments of
the charge table, against 0.982 mA of DC current (-26, -22 and -19%), trims 3 to 7 read -21 to -27%
at the ff overlap, and the locked run near lock moves 0.75 to 0.84 mA (Design review, GL3). The
slope is flat within 10% from 0.25 to 1.5 ns, so the shortfall is no turn-on, and neither faster
drivers nor a longer reset delay reach it.

A scratch run of pfd_cp's deck at ff and trim 6 (output held at 0.85 V, reltol 1e-4, up pulses up to
1 ns long) shows where the current goes. Between pulses vbn, the gate line that every leg's sink
current device shares, rests at 0.736 V and the devices' sources at 0.20 V. When the switches close,
the sources fall to 0.011 V and pull vbn down through the devices' gate-source capacitance to
0.7135 V within 0.4 ns, and vcn falls by 14 mV with it. The sink then carries 0.730 to 0.756 mA
through the pulse, rising only as vbn recovers, and vbn is still 12 mV low 0.5 ns after the pulse
and 1.5 mV low after 2.5 ns. The charge per cycle of the same run gives slopes of 0.80, 0.79 and
0.80 mA over 0 to 0.25, 0.25 to 0.5 and 0.5 to 1.0 ns of lag. The DC measurement holds the switches
closed, so vbn is never kicked there. The kick is read as the cause. The same run at tt gives a
fall of 24 mV, so it is not particular to ff.

The pump is left as it is. Each half's linearity is judged against its own slope at its lock width:
the slope from there to 0.3 ns over it must lie within 20% of it (pump_linearity, worst of the
table's trims, at the centre level), and pfd_cp at tt reads 13.3% (the sink at trim 2) and 7.7 to
8.5% for the source. The loop analysis takes the pulsed slope of the moving half from the running
table, so the loop gain carries the shortfall. A longer reset delay would cost static phase error
(the worst ss mismatch sample, 84.5 ps at 0.52 ns of overlap, reaches 100 ps at 0.615 ns, about
68 ps more reset delay at tt), so any reset delay added is capped by the static phase row at about
60 ps more at tt. A gate line held stiffer against the switching legs is not built.

10. PTAT pump reference
=======================

The pump's reference became a PTAT source: four pump units into one pnp and four through a
res_xhigh_po of R1's width into eighty, held at one level by an amplifier, so that a unit's current
times the filter's R1 is proportional to absolute temperature and holds over process
(xschem/pump_reference.sch). The tries below ran on operating points of the pump at code 7 with the
output held at 0.45, 0.85 and 1.25 V and each half's device margins read as the drain-source
voltage less the kit model's saturation voltage (scratch decks with the built netlists), and on the
loop analysis of the committed parameter sets with each set's pump charge scaled by the reference's
law (scratch script, model view).

10.1 Current at 125 C on the old scale
--------------------------------------

With the PTAT unit set to the old unit's current at tt and 27 C, the top code carries 1.38 mA at ss
and 125 C and 1.89 mA at ff, 125 C and 1.71 V, 1.42 times the flat reference's, and at 1.25 V the
source cascode falls 80 mV under its saturation voltage, while at 0.45 V the sink cascode falls 32 mV
under it. The first try therefore lowered the unit current 1.41 times (the reference resistor at
L = 5.94 um) and raised R1 by the same factor (L = 4.02 um, 5.98 kohm), so that Icp x R1 at 27 C was
unchanged and the top code at 125 C carried what the flat reference gave there. In the clean-clone
CI run of 8695825 every row held at tt and ss, but at ff, where -40 C leaves the pump 0.52 times the
flat reference's current, the static phase error grew with the code from 46 ps (code 2) to 64 ps
(code 6), the worst mismatch sample read 81.0 ps, the locked run's largest phase error 102.9 ps
against 100 (lock_corners), pump_at_work 0.4 ps and first_step 40.8%. Moving R5 from 1.1 to 1.41
times changed the ff static phase error at code 2 by 3 ps only (pfd_cp at ff, scratch copies), so
the cold loss came from the low current, not from the stack. The unit current and R1 went back to
the old scale (R1 4.2 kohm, reference resistor L = 4.16 um), which gave 29 to 44 ps at codes 2 to 6
at ff, -42 to -22 ps at ss and -2 to 17 ps at tt (pfd_cp without samples, working tree), and the hot
top code keeps the cascode deficit above (signoff/pending, pump_headroom).

10.2 Cascode biases from a PTAT current
---------------------------------------

R4 and R5 set the current devices' drain voltage by the drop of a reference copy, which now rises
with temperature while the stack's room at 1.25 V and 1.71 V does not. On the lowered scale three
settings were run. With R4 and R5 scaled with the current, the source current device kept 7 mV over
saturation at ff, -40 C, 1.89 V and 1.25 V. With both 1.41 times larger the cold margins held (69 mV
and more) but the source cascode fell 54 to 59 mV under saturation at 125 C. With R4 at 1.2 times and
R5 at 1.1 times, each end kept about 22 mV. On the old scale R4 and R5 keep their earlier values,
which hold the cold end (46 mV or more for the source current device at ff and -40 C) and leave the
hot top code short. A cascode bias from a device of the current devices' own kind, whose drop follows
their saturation voltage, is the next step.

10.3 Trim codes against the corners' temperatures
-------------------------------------------------

The corners pair slow transistors with 125 C and fast ones with -40 C, so a PTAT pump gives ss about
1.4 times and ff about 0.74 times the flat reference's current, and the bands that the search
chooses at ss and at ff ask for different codes. The loop analysis of the committed sets scaled by
that law spread the table over codes 1 to 6 or 7 (against 3 and 4 with the flat reference), with
every corner's margin at 51 degrees or more and its crossover within 3.14 to 6.96 MHz.

10.4 Warm-up crossover of the first table
-----------------------------------------

The first table fitted on the lowered scale's parameter sets (codes 2, 2, 3, 4, 2, 5, 6, 6) met every
row at the corners, but the model bench at ff read a warm-up crossover of 2.95 MHz: band 4 at code 2,
calibrated at 125 C near 0.92 V with 3.9 MHz, locks at -40 C near 1.21 V, where the slope is no
steeper than at 125 C while the PTAT current has fallen to 0.58 times. The model bench now keeps its
far end's parameter set, make model-params commits it for ss and ff (model/params/ss_warm.txt and
ff_warm.txt), and the trim fit counts the warm-up points of both pairs with the corners' rows. On the
old scale the fitted table is 2, 2, 4, 4, 3, 5, 6, 6, and the loop analysis of the committed sets
gives a warm-up crossover of 3.03 to 5.81 MHz at ss and 3.41 to 5.43 MHz at ff with 54.6 degrees or
more. The ss figure lies 0.03 MHz over the row's 3 MHz. The table keeps to codes 2 to 6, so the
register keeps a code of room each way.

11. Loop gain at lock
=====================

11.1 Mean of both halves at a coarse width
------------------------------------------

The loop analysis took the pump's gain as the mean of both halves' charge slopes at the PFD's
overlap, read from a charge table with widths of 0, 0.25, 0.5, 1.0 and 1.5 ns. At lock only one half
moves, and the 0.25 to 0.5 ns segment spans the source half's turn-on, so at the locked runs' points
the model read 1.049, 0.701 and 0.866 mA at tt, ss and ff against 0.870, 0.760 and 1.018 mA of the
line that the loop bench ran beside them. The analysis now finds the width at which the halves'
charges cancel and takes the forward slope of the half that moves there, at its own width, from a
running table in 25 ps steps (datasheet, section 9.1). With the committed parameter sets of
f7c4834 and the trim table, the sink moves at every lock point at tt (11 to 19 ps past the overlap,
0.73 to 0.81 mA) and at ff (49 to 60 ps, 0.62 to 0.73 mA), and the source at every lock point at ss
(14 to 34 ps, 0.76 to 1.11 mA), which is where the locked runs on transistors put their zeros.

11.2 Running table at the default reltol
----------------------------------------

The first running table was taken in the charge runs themselves, at the default reltol. The charge
of adjacent 25 ps widths scattered by up to 12 fC, so single segments read 0.13 to 1.22 mA for the
sink at trim 4 and tt, where a run held to 5 ps steps gave 0.72 to 0.94 mA, and the tt lock points
that judged both halves kept a source slope of 1.1 mA. The running train now runs in decks of its
own at reltol 1e-4, which keep each slope within 0.05 mA of the 5 ps run and cost about 14 s a deck.

11.3 Committed set at another supply
------------------------------------

The model bench compared its fit with the committed set of its corner before it printed its other
figures, and the charge table's top level is the supply, so at any supply but the corner's the
bench stopped on "the charge grids differ at pump_level_6" with no margin, crossover, lock time or
jitter. Each parameter set now records its supply and temperature, the comparison is made only
against a set of the same corner, supply and temperature, and it runs last. Elsewhere the bench
prints that the figure is not comparable and gives every other figure.

11.4 bandwidth_low at ff with the moving half
---------------------------------------------

With the moving half's slope the loop analysis of the committed ff set gives 2.77 MHz at band 6
(vctrl 0.712 V, -204 MHz/V), where the sink moves 57 ps past the overlap with 0.717 mA of slope
against its 0.982 mA of DC current at trim 6. The mean of both halves had given 3.09 MHz there.
Two attempts are recorded, both on the loop analysis of the committed sets of f7c4834:

1. The trim table refitted over codes 2 to 6 (make trim-table) sets band 6 to code 6, the top of
   the table, and gives 2.77 to 4.13 MHz.
2. Code 7 for bands 5 to 7 gives 2.99 MHz at the same point, because the sink's pulsed slope rises
   only from 0.717 to 0.786 mA.

The sink's pulsed shortfall against its DC current (Design review, GL3) and the flat part of the
tuning curve where the search leaves band 6 at ff are the causes. The search's level at the
varactors' step is the fix that the plan gives, and the row stays listed until it is built.

11.5 Settled line on one side of its zero
-----------------------------------------

The loop bench took the settled charge-against-phase line with pfd_cp's search ladder (source offsets
of 0 and -100 ps), but drove fb through 500 ohm straight from its source while ref still passed the
reference buffer. Both points therefore landed as leads at the PFD's pins (-109 and -208 ps at tt,
-135 and -235 ps at ss, -88 and -187 ps at ff), the printed slope was the source half's secant from
66 to 190 ps past the overlap, and the zero was extrapolated 75 to 120 ps beyond the nearer point
(Design review, GL2). At ff, where the loop locks on the sink, the line predicted 58.3 fC for the
first cycle, while a line fitted to the same run's cycles 2 to 10 (0.775 mA, zero at 37.8 ps) gave
40.3 fC against 36.9 fC measured, which explains most of first_step's 36.7%.

The line is now taken in two passes of pfd_cp's deck at the locked trim and level. The first pass
(source offsets 0, 60, 120, 180 and 240 ps) measures the skew of the pins against the sources and
finds the zero roughly. The second is placed at the pins, centred on that zero with points 15 and
30 ps each way. The zero is interpolated between the two points that bracket it, and the lag and
lead slopes are fitted apart, each to its own side's points. A ladder that leaves either side with
fewer than two points fails the bench. Both passes run at reltol 1e-4, because at the default a
15 ps step's charge came out up to 3 fC off a run at 5 ps steps. first_step reads the first cycle
against the slope of the side on which its phase error lies, and gain_at_lock holds the model's
slope of the moving half against the line's slope on the same side (the sink against the lag side,
where up is lengthened).

In the loop bench at tt (signoff sim of the working tree on f7c4834) the line gave its zero at
-11.2 ps, 0.947 mA on the lag side and 1.088 mA on the lead side. first_step read 17.4% (-56.8 fC
against -68.7 fC) and gain_at_lock 14.3%, with the model's sink at 0.811 mA. A line fitted to the
same run's cycles 1 to 5 gives 0.797 mA with its zero at -10.9 ps, so the loop and the held line
agree on the zero and differ in slope by about 19%, while the model lies within 2% of the loop. The
line is taken with the pump's output held by a source, and in the loop the output moves with each
pulse through R1 and C2, which stays the first suspect (note 9.8).

11.6 The box as it stands
-------------------------

``make box`` on d938ea9 ran the model bench at all 18 points of the box (doc/box.rst). Eight meet
every limit and ten miss, all at the ends of the temperature range or at 1.71 V at ss, and every
miss is listed. The least crossover lies where the tuning curve flattens at the bottom of the
window: at tt, -40 C and 1.71 V band 4 locks at 0.484 V with -33 MHz/V, where the sink moves 8 ps
past the overlap with 0.552 mA of slope, which gives 0.67 MHz and 30.5 degrees, while band 2 at
0.963 V sits on the varactors' step (-461 MHz/V) and crosses at 5.68 MHz with the same trim. At ss,
-40 C and 1.89 V band 2 spans 1.19 MHz at 0.586 V (-84 MHz/V) to 5.33 MHz at 1.010 V (-477 MHz/V).
The greatest crossover, 7.93 MHz at tt, 125 C and 1.71 V, comes from band 3 at trim 5, where the
lock lies within 3 ps of equal widths and the source's slope at its turn-on (1.51 mA) is the worse
of the two halves. The slope of the tuning curve, not the pump, sets the spread, so the search's
level at the varactors' step is what is to move these points.

11.7 Source current from a chained operating point
--------------------------------------------------

The first ``make box`` (on f7c4834) gave no figures at ff, 27 C and 1.71 V, because the pump's
source current read -1.8 pA. It was the last of nine operating points in one deck, each reached from
the one before by alter, and the same circuit solved afresh gave 1.001 mA, while the transient
charge runs at that point delivered their charge. The source current is now taken in a deck of its
own. Whether the pump has a second DC state with no source current, which a start-up would have to
leave, has not been checked, and it stands in signoff/pending (source_op_state).

12. Static phase error with the PFD's cells extracted
=====================================================

12.1 Kit cells from their plain netlists
----------------------------------------

pfd_cp and the loop bench took the kit cells of the PFD and the lock window from the kit's spice
netlist, which carries no junction areas and no wiring. Simulated from the kit's own layouts
extracted by Magic ([[cell]] entries with ``parasitics = "c"`` in signoff/limtank.toml), the PFD's
reset overlap widened to 0.40, 0.54 and 0.76 ns at ff, tt and ss, and the static phase error rose to
92.3, 59.1 and 25.4 ps, with worst mismatch samples of 116.4, 93.5 and 132.1 ps (pfd_cp, signoff sim
at each corner on the tree of f76ec8e before its ripple run held preset through the first cycle). The same runs gave reference spurs of -44.6, -40.9 and -42.9 dBc.

12.2 Zero extended from two leads
---------------------------------

pfd_cp read the zero from two offsets on the lead side and extended their line to a zero on the lag
side, where the sink moves with a smaller slope, so a zero on the lag side read short. A second
pass now places three offsets at the pins around the first pass's zero, and the zero is
interpolated between the two points that bracket it. A run whose points do not bracket the zero
exactly once fails.

12.3 Ripple run released before the first cycle
-----------------------------------------------

With the new PFD the first cycle of pfd_cp's ripple run pulsed up alone, because the PFD enables fb
only from ref's first falling edge and its retiming flop started low, and preset was released
before that edge. The pulse moved C1 by 11 mV at ff and the run failed its check of vctrl against
the preset. Preset now holds C1 through the first cycle.

12.4 The halves' net charge at equal edges
------------------------------------------

A scratch run of pfd_cp's deck at ff, trim 6 and 0.85 V, with the PFD of kit flip-flops, gave +79 fC
a cycle at equal edges. While both halves were on, the sink carried 0.71 mA and the source 0.82 mA,
because the sink's gate line vbn was pulled down by the kick of note 9.9. After the PFD's reset the
source's switch gate sw_p turned the source off about 60 ps after the sink, because the NAND that
drives it carried about three times the NOR's gate load, the pfet switch's, with no more drive.
Over the ss mismatch run (10 samples, trim 6), the PFD's up and dn pulses differed in width by
46 ps rms and the drivers' own difference added 17 ps rms. A fit of the net charge gave 1.3 fC per
picosecond of the first and 1.4 fC of the second, so the kit flip-flops were the larger part.

The mend, in the order tried on the ss samples and then at tt and ff (net charge at trim 6, 0.85 V):

1. Kit cells alone. Taking the reset buffer out cut the spread of the net charge from 76 to 61 fC
   rms at ss, dfrbp_2 gave 64.5 fC, dfrbp_2 without the buffer 70.1 fC and o21ai_2 without it
   55.8 fC. None was enough.
2. A PFD of two dynamic stages a side on 2 um devices. The pulses' widths differed by under 10 ps
   rms, the overlap fell to 0.47 ns at ss and the spread to 17 fC rms, but the mean ran from -33 fC
   at ss to +49 fC at ff, because the source's switch gate still moved three times slower than the
   sink's and its lag changed with corner.
3. The source NAND at three times its width, its dn_p driver and dn's path scaled with it. The mean
   then lay at +26, +44 and +45 fC at ss, tt and ff.
4. A 5 fF MIM from sw_n to each leg's sink gate line, which returns the charge that the sink
   device's channel draws from vbn as its switch closes. The mean lay at -3.0, +4.3 and -5.9 fC.
   The sink's pulsed slope then nears its DC current, so the least crossover at ff rose from 2.77
   to 3.70 MHz with the same trim table (model bench at ff in make model-params, and note 11.4).
5. The larger dn_p stage, driven from up_i through the gate while en is low, then lost most of the
   source's pulse in preset (-588 fC a cycle at ss, -241 fC at tt), and the loop bench stopped with
   vctrl 12.8 mV under its preset at the release at tt. up now has an inverter of its own for that
   path, sized as dn_i, and dn a dummy as up_i's load. Preset's net charge is -35, -11 and -4 fC a
   cycle at ss, tt and ff (scratch runs on the tree of fb823bc, trim 6, 0.85 V).

12.5 Feedback stage enabled on a level
--------------------------------------

The first dynamic PFD enabled its feedback stage with an nfet in the stack that pulls y down. en_q
rises on ref's falling edge, while fb is often still high with x precharged, so the stage fired at
once and dn stayed high until the next ref edge, about 4 ns of source current at the release. The
loop bench's settling run then started 1179 ps behind ref at tt against its aim of 1000 ps (1227 ps
at ff), and at ss the loop slipped a cycle after the release. The enable now withholds x's precharge and holds x
low while en_q is low, so the stage fires only on an fb edge that follows a low fb after en_q rose,
as an edge-triggered flip-flop with D tied to en_q did.

12.6 Lock window threshold past the model bench's range
-------------------------------------------------------

With its kit cells extracted, the lock window read outside at ss only from about 0.95 ns, the last
offset of the model bench's threshold run, and the bench stopped there. The run now steps to
1.25 ns. A window that wide at ss is listed in signoff/pending (window_drive).

12.7 Static phase error as built
--------------------------------

With all of 12.4 and 12.5, pfd_cp gives the figures of the table below (clean-clone CI run of
010bfb6, 10 mismatch samples at each corner, with the trim table refitted on the regenerated
parameter sets).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Static phase error, nominal (ps)
     - 9.3
     - 21.6
     - 14.8
   * - Worst of 10 mismatch samples (ps)
     - 30.4
     - 66.0
     - 33.9
   * - PFD overlap (ns)
     - 0.378
     - 0.502
     - 0.302
   * - Reference spur (dBc)
     - -58.3
     - -45.9
     - -60.2
   * - Each half's linearity, worst (%)
     - 9.9
     - 8.9
     - 9.6
