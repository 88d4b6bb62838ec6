*------------------------------------------------------------------------------
* limtank.spice   Limtank PLL top level and its analog core
*------------------------------------------------------------------------------

*==============================================================================
* Analog core around the oscillator and divider
*==============================================================================
* The loop bench's settling run instantiates this core around its behavioural
* oscillator, so every block and wire load between them is written here alone.
.subckt limtank_core ref_in bias_en cp_en preset trim0 trim1 trim2 fb vctrl
+ vmid nbias clk_ctrl outside vdd vss

* Bias
xbias   bias_en nbias pbias vdd vss                                     bias_cgm

* Reference path
xrefb   ref_in ref vdd vss                                              ref_buffer
xclk    ref clk_ctrl clk_ctrl_b vdd vss                                 tspc_div2

* Phase detection
xpfd    ref fb cp_en up up_b dn dn_b vdd vss                            pfd
xwin    ref fb outside vdd vss                                          lock_window

* Pump and filter
xcp     up up_b dn dn_b cp_en trim0 trim1 trim2 nbias vctrl vdd vss     charge_pump
xlf     vctrl vmid preset vdd vss                                       loop_filter

* Estimated wire loads between blocks
cw_ref    ref    vss  15f
cw_fb     fb     vss  15f
cw_vctrl  vctrl  vss  20f
cw_up     up     vss  5f
cw_dn     dn     vss  5f
cw_nbias  nbias  vss  50f
cw_vmid   vmid   vss  20f
.ends limtank_core

*==============================================================================
* Top level, analog part
*==============================================================================
.subckt limtank ref_in bias_en vco_en fast cp_en preset band0 band1 band2
+ trim0 trim1 trim2 clk_p clk_n clk_ctrl fb_count outside vdd vss

* Core
xcore   ref_in bias_en cp_en preset trim0 trim1 trim2 fb vctrl vmid nbias
+       clk_ctrl outside vdd vss                                        limtank_core

* Oscillator and output
xvco    outp outn vctrl band0 band1 band2 bias_en vco_en fast nbias vmid
+       vdd vss                                                         vco
xbuf    outp outn clk_p clk_n nbias vdd vss                             cml_buffer

* Feedback divider
xdiv    outp outn fb fb_count nbias vdd vss                             divider
.ends limtank
