sspd_char development characterisation of sspd and loopfilter
* ==============================================================================
* sspd_char.sp  development characterisation, sampler and pump
* ==============================================================================
* An ideal differential sine stands for the VCO tank, an ideal pulse for ck_ref
* and an ideal current source for the bias block, and ideal sources drive the
* hold nodes in the transfer run. This deck is a development aid and is not a
* sign-off bench.

* ------------------------------------------------------------------------------
* Stimulus parameters
* ------------------------------------------------------------------------------
.param fvco   = 9.6e9
.param tvco   = {1/fvco}
.param tref   = {24*tvco}
.param amp    = 0.3
.param namp   = {-amp}
.param tankdc = {vdd25}
.param rtank  = 100
.param td     = 0
.param tedge  = 30p
.param rvt    = 1
.param vtset  = 0.6
.param ckon   = 1
.param rprobe = 1e15

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vss   vss   0  0
ibias vdd   ib 50u
ven   en    0  {vdd}
vpre  preset 0 0

* ------------------------------------------------------------------------------
* Tank stand-in, 100 ohm per side with ammeters
* ------------------------------------------------------------------------------
vtp   tp    0  dc {tankdc} sin({tankdc} {amp}  {fvco} 0 0 0)
vtn   tn    0  dc {tankdc} sin({tankdc} {namp} {fvco} 0 0 0)
rtp   tp    tpr {rtank}
rtn   tn    tnr {rtank}
vmp   tpr   vcop 0
vmn   tnr   vcon 0

* ------------------------------------------------------------------------------
* Reference clock, 400 MHz, 30 ps edges through 50 ohm
* ------------------------------------------------------------------------------
vck   ckg   0  pulse(0 {vdd*ckon} {td} {tedge} {tedge} {tref/2-tedge} {tref})
rck   ckg   ck_ref 50

* ------------------------------------------------------------------------------
* Device under test, loop filter, vtune held through rvt
* ------------------------------------------------------------------------------
xdut  vcop vcon ck_ref en ib vtune vdd vss sspd
xlf   vtune preset vdd vss loopfilter
rvt   vtune vth {rvt}
vvt   vth   0  {vtset}

* ------------------------------------------------------------------------------
* Probe on the hold nodes, open except in the transfer run
* ------------------------------------------------------------------------------
ehcm  hcm   0  xdut.vcm 0 1
rhp   xdut.hp hpf {rprobe}
rhn   xdut.hn hnf {rprobe}
vhd   hdf   0   0
ehp   hpf   hcm hdf 0 0.5
ehn   hnf   hcm hdf 0 -0.5

* ------------------------------------------------------------------------------
* Second loop filter alone, for the preset run
* ------------------------------------------------------------------------------
xlf2  vt2   pre2 vdd vss loopfilter
rvt2  vt2   0  1g
vpre2 pre2  0  pulse(0 {vdd} 5n {tedge} {tedge} 1 2)

.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17

.control
let fvco  = 9.6e9
let tvco  = 1/fvco
let tref  = 24*tvco
let npts  = 16
let tds   = vector(npts)*tvco/npts
let vhold = vector(npts)
let iavg  = vector(npts)
let ihold = vector(npts)
let k = 0

* ------------------------------------------------------------------------------
* Phase sweep over one VCO period
* ------------------------------------------------------------------------------
while k < npts
  let tdk = const.tds[k]
  alterparam td = $&tdk
  reset
  tran 2p 13n 0 2p
  let tfall  = tdk + 0.5*tref + 30e-12 + 4*tref
  let thold  = tfall + 0.5*tref - 60e-12
  let trise  = tfall + 0.5*tref
  let tend   = tdk + 5*tref
  let tstart = tend - 2*tref
  let vhd = v(xdut.hp) - v(xdut.hn)
  meas tran vh find vhd at=$&thold
  meas tran ia avg i(vvt) from=$&tstart to=$&tend
  meas tran ih avg i(vvt) from=$&tfall to=$&trise
  let const.vhold[k] = vh
  let const.iavg[k]  = ia
  let const.ihold[k] = ih
  echo sweep td_ps = $&tdk vheld_v = $&vh iavg_a = $&ia ihold_a = $&ih
  let k = k + 1
end
setplot const

* ------------------------------------------------------------------------------
* Falling zero crossings, the stable lock point
* ------------------------------------------------------------------------------
let step = tvco/npts
let tzero_v = -1
let tzero_i = -1
let k = 0
while k < npts
  let j = k + 1
  if j eq npts
    let j = 0
  end
  let vk = vhold[k]
  let vj = vhold[j]
  if vk >= 0 and vj < 0
    let tzero_v = tds[k] + step*vk/(vk - vj)
    let slope_v = (vk - vj)/step
  end
  let ik = iavg[k]
  let ij = iavg[j]
  if ik >= 0 and ij < 0
    let tzero_i = tds[k] + step*ik/(ik - ij)
    let slope_i = (ik - ij)/step
  end
  let k = k + 1
end
if tzero_v < 0 or tzero_i < 0
  echo "error: no falling zero crossing found"
  quit 1
end
let amp_v    = (vecmax(vhold) - vecmin(vhold))/2
let kpd_ps   = slope_i*1e-6
let kpd_rad  = slope_i/(2*pi*fvco)*1e6
let offset   = (tzero_i - tzero_v)*1e12
if offset > 0.5*tvco*1e12
  let offset = offset - tvco*1e12
end
if offset < -0.5*tvco*1e12
  let offset = offset + tvco*1e12
end
let tlock    = tzero_i
let tlast    = tlock + 4*tref
let tlend    = tlast + tref
let tr       = tlast - 0.5*tvco
let trw      = tr + 3*tvco
let tf       = tlast + 0.5*tref + 30e-12 - 0.5*tvco
let tfw      = tf + 3*tvco
let t1       = tlast + 0.3e-9
let t2       = t1 + 8*tvco
let t3       = tlast + 0.5*tref + 0.2e-9
let t4       = t3 + 8*tvco
let out_amp  = amp_v
let out_sv   = slope_v*1e-12*1e3
let out_tz   = tlock*1e12
echo "held_amp_v = $&out_amp"
echo "held_slope_mv_per_ps = $&out_sv"
echo "kpd_ua_per_ps = $&kpd_ps"
echo "kpd_ua_per_rad = $&kpd_rad"
echo "lock_td_ps = $&out_tz"
echo "lock_offset_ps = $&offset"

* ------------------------------------------------------------------------------
* Lock point against vtune
* ------------------------------------------------------------------------------
alterparam td = $&tlock
foreach vt 0.2 0.6 1.0
  alterparam vtset = $vt
  reset
  tran 2p 13n 0 2p
  let tend   = const.tlock + 5*const.tref
  let tstart = tend - 2*const.tref
  meas tran iv avg i(vvt) from=$&tstart to=$&tend
  let shift = iv/const.slope_i*1e12
  echo "lock_shift_ps_at_vtune_$vt = $&shift"
end

* ------------------------------------------------------------------------------
* Ripple and tank load at lock, vtune free on the loop filter
* ------------------------------------------------------------------------------
alterparam vtset = 0.6
alterparam rvt = 1meg
reset
tran 2p 13n 0 2p
meas tran vtmax max v(vtune) from=$&tlast to=$&tlend
meas tran vtmin min v(vtune) from=$&tlast to=$&tlend
meas tran vt0 find v(vtune) at=$&tlast
meas tran vt1 find v(vtune) at=$&tlend
let drift  = abs(vt1 - vt0)
let ripple = (vtmax - vtmin - drift)/2*1e3
echo "vtune_ripple_mv_peak = $&ripple"
meas tran tcr when v(xdut.ckc)=0.5 rise=5
meas tran tcf when v(xdut.ckc)=0.5 fall=5
let duty = (tcf - tcr)/const.tref
if duty < 0
  let duty = duty + 1
end
echo "hold_duty = $&duty"
let driftmv = drift*1e3
echo "vtune_drift_mv_per_cycle = $&driftmv"

let wt = 2*pi*const.fvco*time
let ic = i(vmp)*cos(wt)
let is = i(vmp)*sin(wt)
let vc = v(vcop)*cos(wt)
let vs = v(vcop)*sin(wt)
meas tran a1 integ ic from=$&t1 to=$&t2
meas tran b1 integ is from=$&t1 to=$&t2
meas tran c1 integ vc from=$&t1 to=$&t2
meas tran d1 integ vs from=$&t1 to=$&t2
meas tran a2 integ ic from=$&t3 to=$&t4
meas tran b2 integ is from=$&t3 to=$&t4
meas tran c2 integ vc from=$&t3 to=$&t4
meas tran d2 integ vs from=$&t3 to=$&t4
let ctrack = (-b1*c1 + a1*d1)/(c1*c1 + d1*d1)/(2*pi*const.fvco)*1e15
let chold  = (-b2*c2 + a2*d2)/(c2*c2 + d2*d2)/(2*pi*const.fvco)*1e15
let cdelta = (ctrack - chold)/ctrack*100
echo "tank_load_track_ff = $&ctrack"
echo "tank_load_hold_ff = $&chold"
echo "tank_load_change_pct = $&cdelta"

* kick with the sine present, over whole VCO periods
meas tran qrp integ i(vmp) from=$&tr to=$&trw
meas tran qrn integ i(vmn) from=$&tr to=$&trw
meas tran qfp integ i(vmp) from=$&tf to=$&tfw
meas tran qfn integ i(vmn) from=$&tf to=$&tfw
let qrd = (qrp - qrn)/2*1e15
let qfd = (qfp - qfn)/2*1e15
let qrc = (qrp + qrn)/2*1e15
let qfc = (qfp + qfn)/2*1e15
echo "kick_rise_diff_fc = $&qrd"
echo "kick_fall_diff_fc = $&qfd"
echo "kick_rise_cm_fc = $&qrc"
echo "kick_fall_cm_fc = $&qfc"

* ------------------------------------------------------------------------------
* Kick with the tank at rest
* ------------------------------------------------------------------------------
alterparam amp = 0
reset
tran 2p 13n 0 2p
meas tran qrp integ i(vmp) from=$&tr to=$&trw
meas tran qrn integ i(vmn) from=$&tr to=$&trw
meas tran qfp integ i(vmp) from=$&tf to=$&tfw
meas tran qfn integ i(vmn) from=$&tf to=$&tfw
let qrp = qrp*1e15
let qfp = qfp*1e15
echo "kick_rest_rise_fc = $&qrp"
echo "kick_rest_fall_fc = $&qfp"

* ------------------------------------------------------------------------------
* Loop filter preset, clocks stopped
* ------------------------------------------------------------------------------
alterparam ckon = 0
alterparam vtset = 0.6
alterparam rvt = 1
reset
tran 1n 600n 0 1n
meas tran vpreset find v(vt2) at=595n
let vnear = 0.99*vpreset
meas tran tpreset when v(vt2)=$&vnear rise=1
let tsettle = (tpreset - 5e-9)*1e9
echo "preset_level_v = $&vpreset"
echo "preset_settle_ns_to_1pct = $&tsettle"

* ------------------------------------------------------------------------------
* Pump transfer, hold nodes driven about vcm, hold phase, en high
* ------------------------------------------------------------------------------
alterparam rprobe = 1m
reset
alter vvt dc=0.6
dc vhd -0.3 0.3 0.02
let iout = i(vvt)*1e6
let vdmv = v(hpf,hnf)*1e3
let npoint = length(iout)
let k = 0
while k < npoint
  let vk = vdmv[k]
  let ik = iout[k]
  echo "transfer $&vk mV $&ik uA"
  let k = k + 1
end
meas dc ineg find i(vvt) at=-0.02
meas dc ipos find i(vvt) at=0.02
meas dc izero find i(vvt) at=0
let gm = (ipos - ineg)/0.04*1e6
let offset_ua = izero*1e6
let isat_pos_ua = iout[npoint-1]
let isat_neg_ua = iout[0]
echo "gm_us = $&gm"
echo "pump_offset_ua = $&offset_ua"
echo "pump_isat_pos_ua = $&isat_pos_ua"
echo "pump_isat_neg_ua = $&isat_neg_ua"
let dsum = const.slope_i/(const.slope_v*gm*1e-6)
echo "pump_duty_effective = $&dsum"

quit
.endc
.end
