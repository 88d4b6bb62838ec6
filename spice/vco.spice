* ------------------------------------------------------------------
* vco.spice           Oscillator with its coil and bias
* ------------------------------------------------------------------

.include vco_coil.spice

.subckt vco outp outn vctrl band0 band1 band2 bias_en vco_en fast nbias
+ vmid vdd vss

xcore  outp outn tail vctrl vvar vgate band0 band1 band2 vdd vss      vco_core
xcoil  outp outn vdd                                                  vco_coil
xbias  bias_en vco_en fast band0 band1 band2 nbias tail vgate vvar vmid
+      vdd vss                                                        vco_bias

.ends vco
