vco_bias_count: reference error as the first count starts with the tank running
* ------------------------------------------------------------------------------
* vco_bias_count.sp   Reference error at the first count start
* ------------------------------------------------------------------------------

.include spice/vco.spice

* ==============================================================================
* Sequencer timing
* ==============================================================================
* The run starts from the operating point of pll_ctrl's search state (bias_en,
* vco_en, fast and preset high), where vco_bias_start shows the bias and the
* preset settled. The tank is kicked 1 ns in and runs 16 cycles before fast
* falls. The count's errors agree with those of the whole sequence
* (vco_bias_sequence) to 0.003 mV at tt, and at ss to 0.002 mV with reltol at
* 1e-4 (0.11 mV at the default tolerance). Cycles of the 121.9 MHz reference
* divided by 2, counted from the start of the run:
*
*   cycle    0   search state, tank kicked 1 ns in
*   cycle   16   fast falls and the first count begins
*   cycle   40   end of the run, 24 cycles into the count
.param tclk     = {2/121.9e6}
.param tedge    = 100p
.param count_on = {16*tclk}
.param tstop    = {40*tclk}
.csparam count_on = {count_on}
.csparam tclk     = {tclk}
.csparam tstop    = {tstop}

* ==============================================================================
* Supplies and sequencer outputs
* ==============================================================================
Vdd      vdd       0 {vdd}
Vtwin    vdd_twin  0 {vdd}

Vbias_en bias_en   0 {vdd}
Vfast    fast      0 pwl(0 {vdd}  {count_on} {vdd}  {count_on+tedge} 0)
Vvco_en  vco_en    0 {vdd}
Vpreset  preset    0 {vdd}

* First trial band 3, set with bias_en and held through the first count
Vband0   band0     0 {vdd}
Vband1   band1     0 {vdd}
Vband2   band2     0 0

* ==============================================================================
* Oscillator, loop filter and output buffer
* ==============================================================================
* The feedback divider and the reference path are left out, as in
* vco_bias_start, so the tank swings a little higher than on the top level.
xcgm     bias_en nbias pbias vdd 0 bias_cgm
xvco     outp outn vctrl band0 band1 band2 bias_en vco_en fast nbias vmid vdd 0 vco
xfilter  vctrl vmid preset vdd 0 loop_filter
xbuf     outp outn clk_p clk_n nbias vdd 0 cml_buffer
Cclk_p   clk_p     0 150f
Cclk_n   clk_n     0 150f

* Start-up kick in place of the noise that starts the symmetric core. The tail
* switch is fully on at the operating point, so the kick need not wait for it.
Ikick    outp outn pulse(0 10m 1n 20p 20p 100p 1)

* ==============================================================================
* Settled references
* ==============================================================================
* A second bias block, enabled from its operating point with fast low, gives
* the settled vgate and vmid. Neither has a DC load, so the running core does
* not move their settled values.
Vtail_twin tail_twin 0 0.6
xcgm_twin  vdd_twin nbias_twin pbias_twin vdd_twin 0 bias_cgm
xbias_twin vdd_twin vdd_twin 0 band0 band1 band2 nbias_twin tail_twin vgate_twin
+          vvar_twin vmid_twin vdd_twin 0 vco_bias

.options method=trap
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
run

* ==============================================================================
* Errors as 10 ns means
* ==============================================================================
* The running core puts about 0.3 V of ripple at twice its frequency on vctrl,
* so every error is judged as its mean over the 10 ns that end at each point.
* The integrals are taken on the simulator's own steps, before resampling.
let ierr_vgate  = integ(v(xvco.vgate) - v(vgate_twin))
let ierr_vmid   = integ(v(vmid) - v(vmid_twin))
let ierr_vctrl  = integ(v(vctrl) - v(vmid))
let ierr_preset = integ(v(vctrl) - v(vmid_twin))
linearize ierr_vgate ierr_vmid ierr_vctrl ierr_preset
let span  = 100
let count = length(time)
let ends  = time[span, count-1]
let width = time[span] - time[0]
foreach ref vgate vmid vctrl preset
  let mean_$ref = (ierr_{$ref}[span, count-1] - ierr_{$ref}[0, count-1-span])/width
end

* ==============================================================================
* Reference error in the first count
* ==============================================================================
* ref_error_mv      largest mean error of vgate and vmid from their settled
*                   values and of vctrl from the settled vmid, over the means
*                   that lie wholly inside the run's part of the first count
let inside = (ends ge count_on + 10n) * (ends le tstop)
let ref_error_mv = 0
foreach ref vgate vmid preset
  let error_$ref = vecmax(abs(mean_$ref) * inside)*1e3
  if error_$ref > ref_error_mv
    let ref_error_mv = error_$ref
  end
end

* ==============================================================================
* Search state before the count
* ==============================================================================
* search_error_mv   largest mean error of vgate, vmid and vctrl (from vmid and
*                   from the settled vmid) over the means that end in the last
*                   8 cycles before the count
let steady = (ends ge count_on - 8*tclk) * (ends le count_on)
let search_error_mv = 0
foreach ref vgate vmid vctrl preset
  let hold_$ref = vecmax(abs(mean_$ref) * steady)*1e3
  if hold_$ref > search_error_mv
    let search_error_mv = hold_$ref
  end
end

* One line, so that a missing error leaves finite undefined and nothing printed
let finite = vecmin(abs(mean_vgate) lt 1e3) * vecmin(abs(mean_vmid) lt 1e3) * vecmin(abs(mean_vctrl) lt 1e3) * vecmin(abs(mean_preset) lt 1e3)
if finite
  print ref_error_mv
  print error_vgate
  print error_vmid
  print error_preset
  print search_error_mv
else
  echo "vco_bias_count: an error mean is not finite, so no figure is printed"
end

* ==============================================================================
* Tail and tank before and in the first count
* ==============================================================================
setplot tran1
let search_on = count_on - 8*tclk
meas tran search_tail avg v(xvco.tail) from=$&search_on to=$&count_on
meas tran search_swing pp v(outp) from=$&search_on to=$&count_on
meas tran tail_volts avg v(xvco.tail) from=$&count_on to=$&tstop
meas tran swing pp v(outp) from=$&count_on to=$&tstop
let search_tail_v = search_tail
let search_amplitude_v = search_swing/2
let tail_v = tail_volts
let amplitude_v = swing/2
print search_tail_v
print search_amplitude_v
print tail_v
print amplitude_v
.endc

.end
