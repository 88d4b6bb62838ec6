pfd_cp: phase detector and charge pump
* ------------------------------------------------------------------------------
* pfd_cp.sp   Overlap, up/down match and current of the pump
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and bias
* ==============================================================================
Vlogic  vdd      0 {vdd}
Vpump   vdd_pump 0 {vdd}
Vidle   vdd_idle 0 {vdd}
Rhalf1  vdd      half 10k
Rhalf2  half     0    10k

xcgm    vdd nbias pbias vdd 0 bias_cgm

* ==============================================================================
* Phase detector into pump and filter, zero phase error
* ==============================================================================
Vref    ref_src  0 pulse(0 {vdd} 2n 150p 150p 3.85n 8n)
Vfb     fb_src   0 pulse(0 {vdd} 2n 150p 150p 3.85n 8n)
Rref    ref_src  ref 50
Rfb     fb_src   fb  50

* preset holds vctrl at vmid for the first 40 ns, through the vco_bias fast path
Vmid    vmid_src 0 0.85
Rmid    vmid_src vmid 300
Vpreset preset   0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

xpfd    ref fb vdd up up_b dn dn_b vdd 0 pfd
xcp     up up_b dn dn_b vdd 0 0 vdd nbias vctrl vdd_pump 0 charge_pump
xlf     vctrl vmid preset vdd 0 loop_filter

* ==============================================================================
* Pump held on by DC levels, output held by a bench source
* ==============================================================================
Vhold   hold     0 0.85
Vout    hold     out_hold 0
Vup     up_hold   0 0
Vupb    upb_hold  0 {vdd}
Vdn     dn_hold   0 0
Vdnb    dnb_hold  0 {vdd}
xhold   up_hold upb_hold dn_hold dnb_hold vdd 0 0 vdd nbias out_hold vdd 0 charge_pump

* both halves off, for the standing power
xidle   0 vdd 0 vdd   vdd 0 0 vdd nbias out_idle   vdd_idle 0 charge_pump
Vidle_out out_idle 0 0.85

* R1 of the filter, measured with 10 uA
Itest   0 rtest 10u
xr1     rtest 0 0 sky130_fd_pr__res_xhigh_po W=1.41 L=5.06 mult=1 m=1

.options method=trap
.control
set num_threads=1

* ==============================================================================
* Static currents at the window ends
* ==============================================================================
op
let level = v(vdd)

* one instance for both halves, so that mismatch samples compare its own halves
alter vup dc=level
alter vupb dc=0
dc vhold 0.45 1.26 0.4
let isink = i(vout)
setplot op1
alter vup dc=0
alter vupb dc=level
alter vdn dc=level
alter vdnb dc=0
dc vhold 0.45 1.26 0.4
let isource = -i(vout)
if length(isource) <> 3
  echo "pfd_cp: the hold sweep did not give three points"
  quit 1
end

* ==============================================================================
* Overlap of up and dn at zero phase error
* ==============================================================================
tran 5p 100n
meas tran up_rise when v(up)=v(half) rise=10
meas tran up_fall when v(up)=v(half) fall=10
meas tran dn_rise when v(dn)=v(half) rise=10
meas tran dn_fall when v(dn)=v(half) fall=10

* ==============================================================================
* Figures
* ==============================================================================
let cp_power_mw = -op1.i(vidle) * op1.v(vdd_idle) * 1e3
let r1_ohm = op1.v(rtest) / 10e-6
let isink = dc1.isink
let isource = dc2.isource
let mismatch = 200 * abs(isink - isource) / (isink + isource)
let updn_mismatch_045_pct = mismatch[0]
let updn_mismatch_125_pct = mismatch[2]
let icp_ua = isink[1] * 1e6
let icp_r1_v = isink[1] * r1_ohm
let start = max(up_rise, dn_rise)
let stop = min(up_fall, dn_fall)
let overlap_ns = (stop - start) * 1e9

print overlap_ns updn_mismatch_045_pct updn_mismatch_125_pct icp_ua icp_r1_v cp_power_mw
.endc
.end
