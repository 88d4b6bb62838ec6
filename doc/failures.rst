=========================
Limtank design failures
=========================

Each note gives what failed, its cause and the fix. They are kept so that the same slip is not made
twice.

1. Bias
=======

1.1 vgate bypass switch off at ss and -40 C
-------------------------------------------

The fast bypass switch of vgate stopped conducting at ss and -40 C and left vgate 100 mV short. The
pfet's well sat at vdd, and the body effect raised its threshold at a 1.0 V reference. Each bypass
pfet now has its well on its own tap of the main divider chain.

1.2 Fast divider chain too weak
-------------------------------

The first fast divider chain had 8 times the main chain's width. Charging C1 through the preset gate
pulled the whole chain down, so vgate settled with an 86 ns time constant. The chain was widened to
24 times, with wider bypass switches.

1.3 nbias dip at tail turn-on
-----------------------------

Switching the oscillator tail off by grounding its mirror gate pulled nbias down by about 100 mV for
about 100 ns each time the tail turned on. The tail is now switched by a series nfet in the drain,
and the mirror gate stays on nbias.

1.4 vgate step at tail turn-on
------------------------------

The tail turning on pulls charge from vgate through the core pair's gate capacitance, which gave a
12 mV step on 6 pF. vgate now has four capacitor units (24 pF), and the step is about 2 mV.

1.5 C1 behind R1 in the preset path
-----------------------------------

With the preset gate on vctrl alone, C1 charges through R1 with a 142 ns time constant and does not
settle in the 384 ns that fast is high. The loop filter's preset gate also presets C1's plate
directly.
