lock_window: outside flag at five phase errors
* ------------------------------------------------------------------------------
* lock_window.sp   Lock window at five phase errors
* ------------------------------------------------------------------------------

.param period = 8n
.param edge   = 150p
.param start  = 2n
.param width  = {period/2 - edge}

* ==============================================================================
* Supply
* ==============================================================================
Vdd     vdd 0 {vdd}

* ==============================================================================
* Clocks through 50 ohm and kit inverters
* ==============================================================================
* Each case has its own ref and fb drivers, built alike, so the phase error at
* the lock_window pins is the source offset. The inverters invert the sources.
Vref0   ref_src0 0 pulse({vdd} 0 {start}        {edge} {edge} {width} {period})
Vref1   ref_src1 0 pulse({vdd} 0 {start}        {edge} {edge} {width} {period})
Vref2   ref_src2 0 pulse({vdd} 0 {start}        {edge} {edge} {width} {period})
Vref3   ref_src3 0 pulse({vdd} 0 {start}        {edge} {edge} {width} {period})
Vref4   ref_src4 0 pulse({vdd} 0 {start}        {edge} {edge} {width} {period})
Vfb0    fb_src0  0 pulse({vdd} 0 {start}        {edge} {edge} {width} {period})
Vfb1    fb_src1  0 pulse({vdd} 0 {start + 0.3n} {edge} {edge} {width} {period})
Vfb2    fb_src2  0 pulse({vdd} 0 {start - 0.3n} {edge} {edge} {width} {period})
Vfb3    fb_src3  0 pulse({vdd} 0 {start + 0.8n} {edge} {edge} {width} {period})
Vfb4    fb_src4  0 pulse({vdd} 0 {start - 0.8n} {edge} {edge} {width} {period})

Rref0   ref_src0 ref_in0 50
Rref1   ref_src1 ref_in1 50
Rref2   ref_src2 ref_in2 50
Rref3   ref_src3 ref_in3 50
Rref4   ref_src4 ref_in4 50
Rfb0    fb_src0  fb_in0  50
Rfb1    fb_src1  fb_in1  50
Rfb2    fb_src2  fb_in2  50
Rfb3    fb_src3  fb_in3  50
Rfb4    fb_src4  fb_in4  50

xiref0  ref_in0 0 0 vdd vdd ref0 sky130_fd_sc_hd__inv_2
xiref1  ref_in1 0 0 vdd vdd ref1 sky130_fd_sc_hd__inv_2
xiref2  ref_in2 0 0 vdd vdd ref2 sky130_fd_sc_hd__inv_2
xiref3  ref_in3 0 0 vdd vdd ref3 sky130_fd_sc_hd__inv_2
xiref4  ref_in4 0 0 vdd vdd ref4 sky130_fd_sc_hd__inv_2
xifb0   fb_in0  0 0 vdd vdd fb0  sky130_fd_sc_hd__inv_2
xifb1   fb_in1  0 0 vdd vdd fb1  sky130_fd_sc_hd__inv_2
xifb2   fb_in2  0 0 vdd vdd fb2  sky130_fd_sc_hd__inv_2
xifb3   fb_in3  0 0 vdd vdd fb3  sky130_fd_sc_hd__inv_2
xifb4   fb_in4  0 0 vdd vdd fb4  sky130_fd_sc_hd__inv_2

* ==============================================================================
* Devices under test
* ==============================================================================
* fb lags ref by 0, +0.3, -0.3, +0.8 and -0.8 ns
xwin0   ref0 fb0 outside0 vdd 0 lock_window
xwin1   ref1 fb1 outside1 vdd 0 lock_window
xwin2   ref2 fb2 outside2 vdd 0 lock_window
xwin3   ref3 fb3 outside3 vdd 0 lock_window
xwin4   ref4 fb4 outside4 vdd 0 lock_window

* Synchroniser D pins
xsync0  0 outside0 vdd 0 0 vdd vdd sync0 sky130_fd_sc_hd__dfrtp_1
xsync1  0 outside1 vdd 0 0 vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1
xsync2  0 outside2 vdd 0 0 vdd vdd sync2 sky130_fd_sc_hd__dfrtp_1
xsync3  0 outside3 vdd 0 0 vdd vdd sync3 sky130_fd_sc_hd__dfrtp_1
xsync4  0 outside4 vdd 0 0 vdd vdd sync4 sky130_fd_sc_hd__dfrtp_1

* A 25 ps step bound leaves the delay line within 4 ps of a run at 5 ps, in a third of the time
.options method=trap
.tran 5p 82n 0 25p

.control
set num_threads=1
run

* Flag level over the last five cycles
let supply = mean(v(vdd))
meas tran peak0 max v(outside0) from=42n to=82n
meas tran peak1 max v(outside1) from=42n to=82n
meas tran peak2 max v(outside2) from=42n to=82n
meas tran peak3 max v(outside3) from=42n to=82n
meas tran peak4 max v(outside4) from=42n to=82n
let outside_zero     = peak0/supply
let outside_lead_0p3 = peak1/supply
let outside_lag_0p3  = peak2/supply
let outside_lead_0p8 = peak3/supply
let outside_lag_0p8  = peak4/supply
print outside_zero outside_lead_0p3 outside_lag_0p3 outside_lead_0p8 outside_lag_0p8

* Delay line, ref to ref_late at mid-supply
let half = supply/2
meas tran chain_rise trig v(ref0) val=$&half rise=5 targ v(xwin0.ref_late) val=$&half rise=5
let window_delay_ns = chain_rise*1e9
print window_delay_ns
.endc

.end
