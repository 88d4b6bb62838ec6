* ------------------------------------------------------------------
* vco_coil.spice      Pi model of the centre-tapped tank coil
* ------------------------------------------------------------------

* Differential 1.5 nH with Q = 10 at 4 GHz from the series resistance.
* The substrate resistors return to global ground, because the coil
* has no vss port.

.subckt vco_coil outp outn ct

* Series branch, one half each side of the tap
l_p      outp     coil_p   0.75n
r_p      coil_p   ct       1.885
l_n      outn     coil_n   0.75n
r_n      coil_n   ct       1.885

* Oxide and substrate
c_ox_p   outp     sub_p    40f
r_sub_p  sub_p    0        200
c_ox_n   outn     sub_n    40f
r_sub_n  sub_n    0        200

.ends vco_coil
