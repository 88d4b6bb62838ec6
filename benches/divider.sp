Limtank divider bench
* ------------------------------------------------------------------
* divider.sp          Divider chain, output and reference buffers
* ------------------------------------------------------------------

.include spice/divider.spice

.param fin_low  = 3.4e9
.param fin_mid  = 4.0e9
.param fin_high = 4.6e9

* Least tank amplitude per side that the vco bench measures (ss, band 7),
* and the middle of the amplitude window for the buffer's power
.param swing_least  = 0.33
.param swing_middle = 0.45

* ==================================================================
* Supplies and bias
* ==================================================================

vbias_supply   vdd_bias  0  {vdd}
vdiv_low       vdd_low   0  {vdd}
vdiv_high      vdd_high  0  {vdd}
vbuf_supply    vdd_buf   0  {vdd}
vbuf_side      vdd_side  0  {vdd}
vlogic         vdd_logic 0  {vdd}

xbias  vdd_bias  nbias  pbias  vdd_bias  0  bias_cgm

* ==================================================================
* Tank stand-ins through 50 ohm
* ==================================================================

vtank_low_p    src_low_p   0  sin({vdd}  {swing_least} {fin_low})
vtank_low_n    src_low_n   0  sin({vdd} {-swing_least} {fin_low})
rtank_low_p    src_low_p   tank_low_p   50
rtank_low_n    src_low_n   tank_low_n   50

vtank_high_p   src_high_p  0  sin({vdd}  {swing_least} {fin_high})
vtank_high_n   src_high_n  0  sin({vdd} {-swing_least} {fin_high})
rtank_high_p   src_high_p  tank_high_p  50
rtank_high_n   src_high_n  tank_high_n  50

vtank_mid_p    src_mid_p   0  sin({vdd}  {swing_middle} {fin_mid})
vtank_mid_n    src_mid_n   0  sin({vdd} {-swing_middle} {fin_mid})
rtank_mid_p    src_mid_p   tank_mid_p   50
rtank_mid_n    src_mid_n   tank_mid_n   50

* ==================================================================
* Divider chains with their flop loads
* ==================================================================

xdiv_low   tank_low_p   tank_low_n   fb_low   count_low   nbias  vdd_low   0  divider
xdiv_high  tank_high_p  tank_high_n  fb_high  count_high  nbias  vdd_high  0  divider

xpfd_low    fb_low     0  vdd_logic  0  0  vdd_logic  vdd_logic  q_fb_low     sky130_fd_sc_hd__dfrtp_1
xcnt_low    count_low  0  vdd_logic  0  0  vdd_logic  vdd_logic  q_count_low  sky130_fd_sc_hd__dfrtp_1
xpfd_high   fb_high    0  vdd_logic  0  0  vdd_logic  vdd_logic  q_fb_high    sky130_fd_sc_hd__dfrtp_1
xcnt_high   count_high 0  vdd_logic  0  0  vdd_logic  vdd_logic  q_count_high sky130_fd_sc_hd__dfrtp_1

* ==================================================================
* Output buffers into the ADC clock load
* ==================================================================

xbuf_low   tank_low_p   tank_low_n   clk_low_p   clk_low_n   nbias  vdd_side  0  cml_buffer
xbuf_high  tank_high_p  tank_high_n  clk_high_p  clk_high_n  nbias  vdd_side  0  cml_buffer
xbuf_mid   tank_mid_p   tank_mid_n   clk_mid_p   clk_mid_n   nbias  vdd_buf   0  cml_buffer

cload_low_p   clk_low_p   0  150f
cload_low_n   clk_low_n   0  150f
cload_high_p  clk_high_p  0  150f
cload_high_n  clk_high_n  0  150f
cload_mid_p   clk_mid_p   0  150f
cload_mid_n   clk_mid_n   0  150f

* ==================================================================
* Reference buffer
* ==================================================================

vref_source  ref_source  0  pulse(0 {vdd} 1n 150p 150p 3.85n 8n)
rref_source  ref_source  ref_in  50

xref        ref_in  ref  vdd_logic  0  ref_buffer
xref_pfd    ref  0  vdd_logic  0  0  vdd_logic  vdd_logic  q_ref  sky130_fd_sc_hd__dfrtp_1
xref_clock  ref  logic_clock  logic_clock_b  vdd_logic  0  tspc_div2

* ==================================================================
* Measures
* ==================================================================

.tran 5p 62n

* Edges are counted from 15 ns, after the coupling and the first toggles
.meas tran fb_low_t1     when v(fb_low)={vdd/2}     rise=1 td=15n
.meas tran fb_low_t4     when v(fb_low)={vdd/2}     rise=4 td=15n
.meas tran fb_high_t1    when v(fb_high)={vdd/2}    rise=1 td=15n
.meas tran fb_high_t4    when v(fb_high)={vdd/2}    rise=4 td=15n
.meas tran count_high_t1 when v(count_high)={vdd/2} rise=1 td=15n
.meas tran count_high_t3 when v(count_high)={vdd/2} rise=3 td=15n

.meas tran ratio_3g4        param='(fb_low_t4 - fb_low_t1) * fin_low / 3'
.meas tran ratio_4g6        param='(fb_high_t4 - fb_high_t1) * fin_high / 3'
.meas tran ratio_count_4g6  param='(count_high_t3 - count_high_t1) * fin_high / 2'

.meas tran buffer_swing_v   pp par('v(clk_mid_p) - v(clk_mid_n)') from=40n to=62n
.meas tran buffer_swing_4g6 pp par('v(clk_high_p) - v(clk_high_n)') from=40n to=62n

.meas tran ref_rise   trig v(ref) val={0.2*vdd} rise=3 targ v(ref) val={0.8*vdd} rise=3
.meas tran ref_rise_ps  param='ref_rise * 1e12'

.meas tran divider_current  avg i(vdiv_high)   from=30n to=62n
.meas tran buffer_current   avg i(vbuf_supply) from=30n to=62n
.meas tran divider_power_mw param='-divider_current * vdd * 1e3'
.meas tran buffer_power_mw  param='-buffer_current * vdd * 1e3'

.options method=trap

.control
set num_threads=1
.endc

.end
