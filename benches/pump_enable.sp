pump_enable Vtune step at the sampler pump enable
* ==============================================================================
* pump_enable.sp  Vtune step when the sampler pump is enabled
* ==============================================================================
* The tank inputs sit on the coil, whose centre tap at vdd25 gives both pins the
* tank's own DC level, so the pump sees zero input. Vtune is held at 0.6 V
* through the operating point only, then left to the filter.

.include spice/coil.spice

.param fref   = 400e6
.param tedge  = 100p
.param vamp   = 0.4
.param ton    = 30n
.param tspan  = 100n

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
vss     vss     0       0
vdd     vdd     0       {vdd}
vdd25   vdd25   0       {vdd25}
vbiasen bias_en 0       {vdd}
vmonen  vtmon_en 0      {vdd}

* ------------------------------------------------------------------------------
* Reference and pump enable through 50 ohm, preset off
* ------------------------------------------------------------------------------
* The series step puts the operating point at the mean of the square wave, so
* the input coupling of refbuf starts charged.
vref    ref_a   0       pulse({-vamp} {vamp} 0 {tedge} {tedge} {0.5/fref-tedge} {1/fref})
vrefm   ref_a   ref_src pulse({-vamp} 0 0 10p 10p 1 2)
rref    ref_src ref_in  50
vpre    pre_src 0       0
rpre    pre_src preset  50
ven     en_src  0       pulse(0 {vdd} {ton} {tedge} {tedge} 1 2)
ren     en_src  sspd_en 50

* ------------------------------------------------------------------------------
* Blocks as in the top level
* ------------------------------------------------------------------------------
xbias   bias_en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 vss bias
xrefbuf ref_in  ck_ref  vdd vss refbuf
xcoil   tankp   tankn   vdd25 coil
xsspd   tankp   tankn   ck_ref sspd_en ib_sspd vtune vdd vss sspd
xfilter vtune   preset  vdd vss loopfilter
xmon    vtune   vtmon_en vt_low vt_high vdd vss vtmon

* ------------------------------------------------------------------------------
* Top-level wire loads
* ------------------------------------------------------------------------------
xwtankp tankp   vss     cparasitic c=8f
xwtankn tankn   vss     cparasitic c=8f
xwckref ck_ref  vss     cparasitic c=12f
xwvtune vtune   vss     cparasitic c=10f

.ic v(vtune)=0.6
.options method=trap

.control
set num_threads=1
let ton   = 30e-9
let tspan = 100e-9
let tstop = ton + tspan + 2e-9
tran 5p $&tstop 0 10p

* ------------------------------------------------------------------------------
* Step against the level before enable
* ------------------------------------------------------------------------------
let tend   = ton + tspan
let tbegin = ton - 2.5e-9
let vbefore = -1
let vhigh   = -1
let vlow    = -1
let vlast   = -1
meas tran vbefore avg  v(vtune) from=$&tbegin to=$&ton
meas tran vhigh   max  v(vtune) from=$&ton to=$&tend
meas tran vlow    min  v(vtune) from=$&ton to=$&tend
meas tran vlast   find v(vtune) at=$&tend
if vbefore < 0 or vhigh < 0 or vlow < 0 or vlast < 0
  echo "error: a Vtune measurement failed"
  quit 1
end
let rise_mv  = (vhigh - vbefore)*1e3
let dip_mv   = (vbefore - vlow)*1e3
let final_mv = (vlast - vbefore)*1e3
let vtune_step_mv = rise_mv
if dip_mv > rise_mv
  let vtune_step_mv = dip_mv
end
echo "vtune_before_v = $&vbefore"
echo "vtune_final_shift_mv = $&final_mv"
echo "vtune_step_mv = $&vtune_step_mv"
.endc
.end
