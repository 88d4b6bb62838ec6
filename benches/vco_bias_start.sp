vco_bias_start: oscillator bias and vctrl preset from bias_en to the search state
* ------------------------------------------------------------------------------
* vco_bias_start.sp   Bias and preset settling up to the band search
* ------------------------------------------------------------------------------

.include spice/vco.spice

* ==============================================================================
* Sequencer timing
* ==============================================================================
* pll_ctrl runs on the 121.9 MHz reference divided by 2. Its outputs are
* registered, so every edge below falls on a clock edge, counted from bias_en:
*
*   cycle    0   bias_en, fast and preset rise (bias settling)
*   cycle   24   fast falls
*   cycle   32   vco_en rises (oscillator start)
*   cycle   48   fast rises again with preset still high (search start)
*   cycle   72   end of the run, 24 cycles into the search
*   cycle  124   fast falls and the first count begins (vco_bias_count)
*
* No enable or band moves between the search start and the first count. In the
* whole sequence (vco_bias_sequence at tt and ss) no reference mean moves by
* more than 0.11 mV, nor the swing by more than 2 mV, from cycle 64 to the
* count. The run therefore ends at cycle 72, and vco_bias_count starts the
* count from the search state itself.
.param tclk     = {2/121.9e6}
.param tedge    = 100p
.param fast_off = {24*tclk}
.param vco_on   = {32*tclk}
.param fast_on  = {48*tclk}
.param count_on = {124*tclk}
.param tstop    = {72*tclk}
.csparam vco_on   = {vco_on}
.csparam count_on = {count_on}
.csparam tclk     = {tclk}
.csparam tstop    = {tstop}

* ==============================================================================
* Supplies and sequencer outputs
* ==============================================================================
Vdd      vdd       0 {vdd}
Vtwin    vdd_twin  0 {vdd}

Vbias_en bias_en   0 pwl(0 0  {tedge} {vdd})
Vfast    fast      0 pwl(0 0  {tedge} {vdd}  {fast_off} {vdd}  {fast_off+tedge} 0
+                            {fast_on} 0  {fast_on+tedge} {vdd})
Vvco_en  vco_en    0 pwl(0 0  {vco_on} 0  {vco_on+tedge} {vdd})
Vpreset  preset    0 pwl(0 0  {tedge} {vdd})

* First trial band 3, set with bias_en and held through the first count
Vband0   band0     0 {vdd}
Vband1   band1     0 {vdd}
Vband2   band2     0 0

* ==============================================================================
* Oscillator, loop filter and output buffer
* ==============================================================================
* The feedback divider and the reference path are left out, because with them
* the run takes over 30 minutes. Without the divider's load the tank swings
* higher and moves more varactor charge onto vctrl.
xcgm     bias_en nbias pbias vdd 0 bias_cgm
xvco     outp outn vctrl band0 band1 band2 bias_en vco_en fast nbias vmid vdd 0 vco
xfilter  vctrl vmid preset vdd 0 loop_filter
xbuf     outp outn clk_p clk_n nbias vdd 0 cml_buffer
Cclk_p   clk_p     0 150f
Cclk_n   clk_n     0 150f

* Start-up kick, a short differential current into the tank in place of the
* noise that starts the symmetric core. It comes 100 ns after vco_en, once the
* tail's slow switch conducts, because a kick before that dies out and the core
* then starts from the simulator's residue alone, 500 ns late at ss.
Ikick    outp outn pulse(0 10m {vco_on+100n} 20p 20p 100p 1)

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

* vctrl and C1 float while preset is low in reset, so they start discharged
.ic v(vctrl)=0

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
let index = vector(count-span)
let final = count-span-1
let width = time[span] - time[0]
foreach ref vgate vmid vctrl preset
  let mean_$ref = (ierr_{$ref}[span, count-1] - ierr_{$ref}[0, count-1-span])/width
end

* ==============================================================================
* Settling times
* ==============================================================================
* settle_vgate_ns   from bias_en to the end of the last mean of vgate more than
*                   5 mV from its settled value
* settle_vmid_ns    the same for vmid
* settle_vctrl_ns   from vco_en, whose core start pulls vctrl, to the end of the
*                   last mean of vctrl more than 5 mV from vmid
* A reference still out at the end of the run has not settled by the first
* count, so it reads the whole span to the count. One never out after its start
* reads 0. A non-finite mean counts as out.
let start_vgate = 0
let start_vmid  = 0
let start_vctrl = vco_on
foreach ref vgate vmid vctrl
  let out_$ref = 1 - (abs(mean_$ref) le 5m)
  let judged_$ref = ends ge start_$ref
  let last_$ref = vecmax(out_$ref * judged_$ref * index)
  let settle_{$ref}_ns = (ends[last_$ref] - start_$ref)*1e9
  if vecmax(out_$ref * judged_$ref) eq 0
    let settle_{$ref}_ns = 0
  end
  let left_$ref = out_{$ref}[final]
  if left_$ref ne 0
    let settle_{$ref}_ns = (count_on - start_$ref)*1e9
  end
end

* ==============================================================================
* Search state at the end of the run
* ==============================================================================
* search_error_mv   largest mean error of vgate, vmid and vctrl (from vmid and
*                   from the settled vmid) over the means that end in the last
*                   8 cycles
let steady = ends ge tstop - 8*tclk
let search_error_mv = 0
foreach ref vgate vmid vctrl preset
  let hold_$ref = vecmax(abs(mean_$ref) * steady)*1e3
  if hold_$ref > search_error_mv
    let search_error_mv = hold_$ref
  end
end

* vctrl's largest departure from vmid after the core start, for the record
let vctrl_kick_mv = vecmax(abs(mean_vctrl) * (ends ge vco_on))*1e3

* One line, so that a missing error leaves finite undefined and nothing printed
let finite = vecmin(abs(mean_vgate) lt 1e3) * vecmin(abs(mean_vmid) lt 1e3) * vecmin(abs(mean_vctrl) lt 1e3) * vecmin(abs(mean_preset) lt 1e3)
if finite
  print settle_vgate_ns
  print settle_vmid_ns
  print settle_vctrl_ns
  print search_error_mv
  print vctrl_kick_mv
else
  echo "vco_bias_start: an error mean is not finite, so no figure is printed"
end

* ==============================================================================
* Tail and tank in the search state
* ==============================================================================
setplot tran1
let search_on = tstop - 8*tclk
meas tran search_tail avg v(xvco.tail) from=$&search_on to=$&tstop
meas tran search_swing pp v(outp) from=$&search_on to=$&tstop
let search_tail_v = search_tail
let search_amplitude_v = search_swing/2
print search_tail_v
print search_amplitude_v
.endc

.end
