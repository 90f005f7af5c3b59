dzpump dead zone of the frequency helper
* ==============================================================================
* dzpump.sp  helper dead zone from reference and feedback edges
* ==============================================================================
* The ibias source stands for the bias block and the 75 fF capacitor for the
* sampler switch gates. Both generators are a pulse source in series with a step
* that puts the operating point at the mean of the square wave, so the coupling
* capacitors in refbuf start charged and no settling cycles are needed. The
* enable step arms the replica flip-flops in dzpump before the first edge, so the
* first reference cycle is already a steady one and is the one measured.

.param tref=2.5n tedge=100p vamp=0.4 tstart=0.5n
.param offset=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vtune  vtune  0  0.6
ibias  vdd    ibias  50u
ven    en     0  pulse(0 {vdd} 0.5n 100p 100p 1 2)
vrst   rst    0  pulse({vdd} 0 1n 100p 100p 1 2)
vclr   clr    0  0

* ------------------------------------------------------------------------------
* Reference and feedback edges through 50 ohm
* ------------------------------------------------------------------------------
vref   ref_a  0  pulse({-vamp} {vamp} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vrefm  ref_a  ref_src  pulse({-vamp} 0 0 10p 10p 1 2)
rref   ref_src  ref_in  50
vfb    fb_a   0  pulse({-vamp} {vamp} {tstart+offset} {tedge} {tedge} {tref/2-tedge} {tref})
vfbm   fb_a   fb_src   pulse({-vamp} 0 0 10p 10p 1 2)
rfb    fb_src   fb_in   50

xrefbuf  ref_in  ck_ref  vdd  0  refbuf
xfbbuf   fb_in   fb400   vdd  0  refbuf

* ------------------------------------------------------------------------------
* Loads and device under test
* ------------------------------------------------------------------------------
csample  ck_ref  0  75f
xrefdiv  ck_ref  0  ref4  rq0  rq1  vdd  0  tspc_div4
xfbdiv   fb400   0  fb4   fq0  fq1  vdd  0  tspc_div4

xpfd  ck_ref  fb400  rst  up  dn  vdd  0  pfd
xdz   up  dn  en  clr  vtune  flag  ibias  vdd  0  dzpump

.options method=trap
.control
let tref = 2.5e-9
let t1 = 1.2e-9
let t2 = t1 + tref
let qmin = 2e-15
let step = 5e-12
let span = 250e-12
let failed = 0
let results = vector(2)
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1

* ------------------------------------------------------------------------------
* Bisection on each sign
* ------------------------------------------------------------------------------
* Every transient leaves its plot, so loop state is kept in the const plot and
* the charge of each run is carried over in a shell variable.
let k = 0
while k < 2
  let lo = 0
  let hi = span
  let trial = hi
  let probe = 1
  while probe > 0
    let offset_now = signs[k] * trial
    alterparam offset = $&offset_now
    reset
    tran 10p 3.8n
    let qcycle = 1
    meas tran qcycle integ i(vtune) from=$&t1 to=$&t2
    let qabs = abs(qcycle)
    set qtext = "$&qabs"
    setplot const
    destroy all
    let q = $qtext
    if q = 1
      echo "error: charge measurement failed at offset $&offset_now"
      let failed = 1
    end
    let offset_ps = offset_now * 1e12
    let charge_fc = q * 1e15
    echo "offset $&offset_ps ps, charge $&charge_fc fC"
    if trial = span
      if q < qmin
        echo "error: no pump charge at the widest offset"
        let failed = 1
      end
    else
      if q > qmin
        let hi = trial
      else
        let lo = trial
      end
    end
    let trial = (lo + hi) / 2
    if hi - lo <= step
      let probe = 0
    end
  end
  let results[k] = hi
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let deadzone_up_ps = results[0] * 1e12
let deadzone_dn_ps = results[1] * 1e12
let deadzone_ps = vecmin(results) * 1e12
if failed = 0
  echo "deadzone_up_ps = $&deadzone_up_ps"
  echo "deadzone_dn_ps = $&deadzone_dn_ps"
  echo "deadzone_ps = $&deadzone_ps"
end
.endc
.end
