sspd_kick tank kick and tank load change of the sampler
* ==============================================================================
* sspd_kick.sp  tank kick and tank load change of the sampler
* ==============================================================================
* The two halves share their clocks, so a tank held at one level gets no
* differential kick at all. The kick comes from the tank moving between the
* main sampler's capture on the falling edge and the dummy's capture on the
* rising edge, so the tank swings here and its phase is set to lock, where the
* mean pump current is zero. Each kick window runs two VCO periods from the
* differential zero crossing before the edge, over which the tank's own
* displacement charge integrates to zero, and the two periods before it are
* subtracted as a baseline. One period is too short, because at the slow
* corner the dummy switch is still settling 100 ps after its gate edge.

.param fvco   = 9.6e9
.param tref   = {24/fvco}
.param amp    = 0.3
.param tedge  = 30p
.param ttank  = 0

* ------------------------------------------------------------------------------
* Supplies, controls and bias
* ------------------------------------------------------------------------------
vss     vss     0       0
vdd     vdd     0       {vdd}
ven     en      0       {vdd}
vvt     vtune   0       0.6
ibias   vdd     ibias   50u

* ------------------------------------------------------------------------------
* Tank at the coil's centre-tap level
* ------------------------------------------------------------------------------
vtp     vcop    0       dc {vdd25} sin({vdd25} {amp}  {fvco} {ttank})
vtn     vcon    0       dc {vdd25} sin({vdd25} {-amp} {fvco} {ttank})

* ------------------------------------------------------------------------------
* Reference clock through 50 ohm with refbuf's edges
* ------------------------------------------------------------------------------
vck     ck_src  0       dc 0 pulse(0 {vdd} 0 {tedge} {tedge} {tref/2-tedge} {tref})
rck     ck_src  ck_ref  50

xdut    vcop vcon ck_ref en ibias vtune vdd vss sspd

.save i(vvt) i(vtp) i(vtn) v(vcop)
.options method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-18

.control
set num_threads=1
let tvco   = 1/9.6e9
let tref   = 24*tvco
let tedge  = 30e-12
let tstop  = 3*tref
let tlast  = 2*tref
let tfall  = tlast + 0.5*tref + 0.5*tedge
let ttank  = 0

* ------------------------------------------------------------------------------
* Lock phase
* ------------------------------------------------------------------------------
* tz is the vcop-falling zero crossing next to the falling edge of the third
* period. Each search pass runs two reference periods and reads the mean pump
* current over the second, whose tank phase is the same. The tank steps by 12 ps
* against the sign of the current until lock is bracketed, and false position
* (Illinois) closes in from there. Because the walk goes against the sign of the
* current, the bracket holds a stable lock point, where the current rises with
* tz. The pump's linear range is only a few ps wide, so gain-based steps crawl
* across its saturated range.
*
* Each pass runs toward tstop but halts at tlast, and the pass that locks
* resumes to tstop as the measured run. The third period then follows the same
* operating point and course as in a run of its own, and no pass repeats.
* The stop goes after each reset, because reset clears it.
let tz      = tfall + 50e-12
let tol     = 0.1e-6
let step    = 12e-12
let npass   = 10
let pass    = 0
let locked  = 0
let tlow    = 0
let ilow    = 0
let thigh   = 0
let ihigh   = 0
let haslow  = 0
let hashigh = 0
let side    = 0
while pass < npass
  let shifted = tz - 0.5*tvco
  let const.ttank = shifted - tvco*floor(shifted/tvco)
  alterparam ttank = $&ttank
  reset
  stop when time ge $&tlast
  tran 2p $&tstop 0 2p
  let imean = 1
  meas tran imean avg i(vvt) from=$&tref to=$&tlast
  if imean > 0.5
    echo "error: the mean pump current could not be measured"
    quit 1
  end
  if imean < 0
    let const.tlow   = tz
    let const.ilow   = imean
    let const.haslow = 1
    if side < 0
      let const.ihigh = 0.5*ihigh
    end
    let const.side = -1
  else
    let const.thigh   = tz
    let const.ihigh   = imean
    let const.hashigh = 1
    if side > 0
      let const.ilow = 0.5*ilow
    end
    let const.side = 1
  end
  if abs(imean) < tol and haslow and hashigh
    let const.locked = 1
    break
  end
  if haslow and hashigh
    let const.tz = tlow + (thigh - tlow)*ilow/(ilow - ihigh)
  else
    if imean < 0
      let const.tz = tz + step
    else
      let const.tz = tz - step
    end
  end
  let const.pass = pass + 1
end
if locked eq 0
  echo "error: the mean pump current did not reach zero"
  quit 1
end
if tlow > thigh
  echo "error: the lock phase found is not a stable one"
  quit 1
end

* ------------------------------------------------------------------------------
* Measured run at lock
* ------------------------------------------------------------------------------
* Lock points repeat every VCO period. The one taken lies 20 ps to 124 ps after
* the clock edge, next to the switching, so the kick windows below hold it.
let after = tz - tfall - 20e-12
let tz = tfall + 20e-12 + after - tvco*floor(after/tvco)
delete all
resume
let imean = 1
meas tran imean avg i(vvt) from=$&tlast to=$&tstop
if imean > 0.5
  echo "error: the mean pump current could not be measured"
  quit 1
end
if abs(imean) > 4*tol
  echo "error: the measured run is off lock"
  quit 1
end
let lock_delay_ps = (tz - tfall)*1e12
echo "lock_delay_ps = $&lock_delay_ps"

* ------------------------------------------------------------------------------
* Kick per edge
* ------------------------------------------------------------------------------
let idiff  = i(vtp) - i(vtn)
let zfall  = tz
let zrise  = tz - 0.5*tref
let half   = 0.5*tvco
let qfall  = 1
let qfall0 = 1
let qrise  = 1
let qrise0 = 1
let t1 = zfall - half
let t2 = zfall + 3*half
let t0 = zfall - 5*half
meas tran qfall  integ idiff from=$&t1 to=$&t2
meas tran qfall0 integ idiff from=$&t0 to=$&t1
let t1 = zrise - half
let t2 = zrise + 3*half
let t0 = zrise - 5*half
meas tran qrise  integ idiff from=$&t1 to=$&t2
meas tran qrise0 integ idiff from=$&t0 to=$&t1
if qfall > 0.5 or qfall0 > 0.5 or qrise > 0.5 or qrise0 > 0.5
  echo "error: a kick integral failed"
  quit 1
end
let kick_fall_fc = (qfall - qfall0)*1e15
let kick_rise_fc = (qrise - qrise0)*1e15
let kick_fc = abs(kick_fall_fc)
if abs(kick_rise_fc) > kick_fc
  let kick_fc = abs(kick_rise_fc)
end
echo "kick_fall_fc = $&kick_fall_fc"
echo "kick_rise_fc = $&kick_rise_fc"
echo "kick_fc = $&kick_fc"

* ------------------------------------------------------------------------------
* Tank load in each phase
* ------------------------------------------------------------------------------
* The load of one side is the quadrature part of its pin current at fvco, over
* six whole periods late in the track phase and late in the hold phase.
let wt     = 2*pi*9.6e9*(time - ttank)
let iquad  = -i(vtp)*cos(wt)
let vsin   = (v(vcop) - v(vcop)[0])*sin(wt)
let itrack = 1
let vtrack = -1
let ihold  = 1
let vhold  = -1
let t1 = zfall - 15*half
let t2 = zfall - 3*half
meas tran itrack integ iquad from=$&t1 to=$&t2
meas tran vtrack integ vsin  from=$&t1 to=$&t2
let t1 = zrise - 15*half
let t2 = zrise - 3*half
meas tran ihold integ iquad from=$&t1 to=$&t2
meas tran vhold integ vsin  from=$&t1 to=$&t2
if itrack > 0.5 or vtrack < 0 or ihold > 0.5 or vhold < 0
  echo "error: a tank load integral failed"
  quit 1
end
let ctrack = itrack/(2*pi*9.6e9*vtrack)
let chold  = ihold/(2*pi*9.6e9*vhold)
if ctrack <= 0 or chold <= 0
  echo "error: a tank load is not capacitive"
  quit 1
end
let load_track_ff   = ctrack*1e15
let load_hold_ff    = chold*1e15
let load_change_pct = abs(ctrack - chold)/ctrack*100
echo "load_track_ff = $&load_track_ff"
echo "load_hold_ff = $&load_hold_ff"
echo "load_change_pct = $&load_change_pct"
.endc
.end
