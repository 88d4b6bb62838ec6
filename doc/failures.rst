=========================
Limtank design failures
=========================

Each note gives what failed, its cause and the fix. They are kept so that the same slip is not made
twice. Figures in the notes come from runs of the schematic view made while the block was designed,
with its own bench or a scratch deck at the corner named, and are not repeated by CI.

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
1.1% at every corner in the pfd_cp bench, but is not committed (5.2).

4.8 Enabled pump without a DC path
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

4.7 Static phase read from coarse or unsettled runs
---------------------------------------------------

The first zero-charge runs, at 50 and 100 ps largest steps, read the net charge per cycle 4 to 10 fC
away from a run at 5 ps steps, which is 8 to 19 ps of static phase. The charge of each cycle also
moved by 3 fC over the first eight cycles from the operating point, while vcp and the replica
amplifier settled under the switching kicks. The pfd_cp bench now runs with trtol=1 and 50 ps
steps (within 0.2 fC of 5 ps at tt), and reads its first charge after eight cycles.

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
at a varactor well diode), so it is not committed. The loop still settles within 0.6 us at every
corner. This is open, and must be mended before the model can agree with the transistors.
