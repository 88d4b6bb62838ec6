vco_bias_start: reference and tail start-up of vco_bias
* ------------------------------------------------------------------------------
* vco_bias_start.sp   Start-up of the oscillator bias references
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies
* ==============================================================================
Vbias   vdd_bias 0 {vdd}
Vcore   vdd_core 0 {vdd}
Vref    vdd_ref  0 {vdd}

* ==============================================================================
* Sequencer levels through 50 ohm, 100 ps edges
* ==============================================================================
Ven     en_src     0 pwl(0 0  0.1n {vdd})
Vfast   fast_src   0 pwl(0 0  0.1n {vdd}  384n {vdd}  384.1n 0)
Vvco    vco_en_src 0 pwl(0 0  512n 0      512.1n {vdd})
Vpreset preset_src 0 {vdd}
Ren     en_src     en      50
Rfast   fast_src   fast    50
Rvco    vco_en_src vco_en  50
Rpreset preset_src preset  50

* ==============================================================================
* Device under test
* ==============================================================================
xcgm    en nbias pbias vdd_bias 0 bias_cgm
xbias   en vco_en fast nbias tail vgate vvar vmid vdd_bias 0 vco_bias
xfilter vctrl vmid preset vdd_bias 0 loop_filter

* Core pair stand-in at the core's size, gates on vgate as in the oscillator.
* Its DC tail level matches the running core's (0.4 to 0.5 V at tt).
Vsense  tail_load tail 0
xpairp  vdd_core vgate tail_load 0 sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpairn  vdd_core vgate tail_load 0 sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ==============================================================================
* Settled twin, enabled from the operating point
* ==============================================================================
Vpreset_ref preset_ref 0 {vdd}
xcgm_ref    vdd_ref nbias_ref pbias_ref vdd_ref 0 bias_cgm
xbias_ref   vdd_ref vdd_ref 0 nbias_ref tail_ref vgate_ref vvar_ref vmid_ref vdd_ref 0 vco_bias
xfilter_ref vctrl_ref vmid_ref preset_ref vdd_ref 0 loop_filter
xpairp_ref  vdd_ref vgate_ref tail_ref 0 sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpairn_ref  vdd_ref vgate_ref tail_ref 0 sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.options method=trap
.tran 0.1n 1200n 0 1n

.control
set num_threads=1
run

* Settling to within 5 mV of the twin
let tstop = 1200e-9
foreach ref vgate vmid vctrl
  let err_$ref = abs(v($ref) - v({$ref}_ref))
  meas tran last_$ref when err_$ref=5m cross=last
  meas tran final_$ref find err_$ref at=1199n
  meas tran late_$ref max err_$ref from=400n to=1200n
  if final_$ref > 5m
    let settle_{$ref}_ns = tstop*1e9
  else
    let settle_{$ref}_ns = last_$ref*1e9
  end
  print settle_{$ref}_ns
end

* Worst error after 400 ns
let ref_error_mv = late_vgate
if late_vmid > ref_error_mv
  let ref_error_mv = late_vmid
end
if late_vctrl > ref_error_mv
  let ref_error_mv = late_vctrl
end
let ref_error_mv = ref_error_mv*1e3
print ref_error_mv

* Tail and bias supply after the sequence
let bias_supply_w = -i(vbias)*v(vdd_bias)
meas tran tail_amps avg i(vsense) from=1100n to=1200n
meas tran tail_volts avg v(tail) from=1100n to=1200n
meas tran bias_watts avg bias_supply_w from=1100n to=1200n
let tail_ma = tail_amps*1e3
let tail_v = tail_volts
let bias_power_mw = bias_watts*1e3
print tail_ma tail_v bias_power_mw
.endc

.end
