vco_bias_start: reference and tail start-up of vco_bias
* ------------------------------------------------------------------------------
* vco_bias_start.sp   Start-up of the oscillator bias references
* ------------------------------------------------------------------------------

.include spice/vco.spice

* ==============================================================================
* Supplies and band code
* ==============================================================================
Vdut    vdd_dut  0 {vdd}
Vtwin   vdd_twin 0 {vdd}
Vband0  band0    0 {vdd}
Vband1  band1    0 {vdd}
Vband2  band2    0 0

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
* Device under test, inside the oscillator level with the loop filter
* ==============================================================================
xcgm    en nbias pbias vdd_dut 0 bias_cgm
xvco    outp outn vctrl band0 band1 band2 en vco_en fast nbias vmid vdd_dut 0 vco
xfilter vctrl vmid preset vdd_dut 0 loop_filter

* Start-up kick after vco_en, a short differential current into the tank,
* because the symmetric core has no noise to start from
Ikick   outp outn pulse(0 10m 513n 20p 20p 100p 1)

* ==============================================================================
* Settled twin, enabled from the operating point
* ==============================================================================
* Its core is kicked at once, and fast stays high for 300 ns so that the charge
* that the starting core moves onto vctrl is returned through the bypasses.
Vpreset_twin preset_twin   0 {vdd}
Vfast_twin   fast_twin_src 0 pwl(0 {vdd}  300n {vdd}  300.1n 0)
Rfast_twin   fast_twin_src fast_twin 50
xcgm_twin    vdd_twin nbias_twin pbias_twin vdd_twin 0 bias_cgm
xvco_twin    outp_twin outn_twin vctrl_twin band0 band1 band2 vdd_twin vdd_twin fast_twin
+            nbias_twin vmid_twin vdd_twin 0 vco
xfilter_twin vctrl_twin vmid_twin preset_twin vdd_twin 0 loop_filter
Ikick_twin   outp_twin outn_twin pulse(0 10m 10p 20p 20p 100p 1)

.options method=trap
.tran 0.1n 1200n 0 1n

.control
set num_threads=1
run

* ==============================================================================
* Settling to within 5 mV of the twin
* ==============================================================================
* The running core puts about 0.3 V of ripple at twice its frequency on vctrl,
* so each error is compared as its mean over the 10 ns before each point.
* The integral is taken on the simulator's own steps, before resampling.
let ierr_vgate = integ(v(xvco.vgate) - v(xvco_twin.vgate))
let ierr_vmid  = integ(v(vmid) - v(vmid_twin))
let ierr_vctrl = integ(v(vctrl) - v(vctrl_twin))
linearize ierr_vgate ierr_vmid ierr_vctrl
let span  = 100
let count = length(time)
let ends  = time[span, count-1]
let index = vector(count-span)
let tstop = 1200e-9
foreach ref vgate vmid vctrl
  let mean_$ref = (ierr_{$ref}[span, count-1] - ierr_{$ref}[0, count-1-span])/(time[span] - time[0])
  let over_$ref = abs(mean_$ref) gt 5m
  let last_$ref = vecmax(over_$ref * index)
  let final_$ref = abs(mean_{$ref}[count-span-1])
  let late_$ref = vecmax(abs(mean_$ref) * (ends ge 400n))
  if final_$ref > 5m
    let settle_{$ref}_ns = tstop*1e9
  else
    let settle_{$ref}_ns = ends[last_$ref]*1e9
  end
  print settle_{$ref}_ns
end

* ==============================================================================
* Worst error after 400 ns
* ==============================================================================
let ref_error_mv = late_vgate
if late_vmid > ref_error_mv
  let ref_error_mv = late_vmid
end
if late_vctrl > ref_error_mv
  let ref_error_mv = late_vctrl
end
let ref_error_mv = ref_error_mv*1e3
print ref_error_mv

* ==============================================================================
* Tail and tank after the sequence
* ==============================================================================
setplot tran1
meas tran tail_volts avg v(xvco.tail) from=1100n to=1200n
meas tran dut_amps avg i(vdut) from=1100n to=1200n
meas tran swing pp v(outp) from=1100n to=1200n
let tail_v = tail_volts
let dut_supply_ma = -dut_amps*1e3
let amplitude_v = swing/2
print tail_v dut_supply_ma amplitude_v
.endc

.end
