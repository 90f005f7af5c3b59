VCO tuning range, gain shape, band overlap, coil Q and device stress over 16 bands
* ==============================================================================
* vco.sp  tuning curves of the oscillator with its tank loads
* ==============================================================================
* The bias block feeds the VCO and its loads, because its tail current rises
* with temperature to hold the tank amplitude as the coil loses Q. Its unused
* outputs are left open. The tank carries the phase generator as the top level
* has it, down to the converter's output, which is left open.

.include spice/vco.spice
.include spice/clocktree.spice

.param code    = 0
.param vt      = 0.6
.param fref    = 400e6
.param tedge   = 100p
.param vrefpp  = 0.8
.param tkick   = 5m

* ------------------------------------------------------------------------------
* Supplies, controls and bias
* ------------------------------------------------------------------------------
Vss     vss    0      0
Vdd     vdd    0      {vdd}
Vdd25   vdd25  0      {vdd25}
Vdd25o  vdd25o 0      {vdd25}
Ven     en     0      {vdd}
Vtune   vtune  0      {vt}
Vb0     b0     0      {vdd*(code-2*floor(code/2))}
Vb1     b1     0      {vdd*(floor(code/2)-2*floor(code/4))}
Vb2     b2     0      {vdd*(floor(code/4)-2*floor(code/8))}
Vb3     b3     0      {vdd*floor(code/8)}

Xbias   en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 vss bias

* ------------------------------------------------------------------------------
* Reference through 50 ohm into the reference buffer
* ------------------------------------------------------------------------------
Vref    refsrc vss    pulse(0 {vrefpp} 0 {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref    refsrc ref_in 50
Xrefbuf ref_in ck_ref vdd vss refbuf

* ------------------------------------------------------------------------------
* Oscillator and sampler
* ------------------------------------------------------------------------------
Xvco    tankp tankn vtune b0 b1 b2 b3 ib_vco en vdd vdd25o vss vco
* The sampler switches run with the pump disabled, as in the band search. The
* pump does not load the tank.
Xsspd   tankp tankn ck_ref vss ib_sspd vtune vdd vss sspd
Xwirep  tankp vss cparasitic c=8f
Xwiren  tankn vss cparasitic c=8f

* ------------------------------------------------------------------------------
* Phase generator, drivers into the clock trees and the feedback divider
* ------------------------------------------------------------------------------
Xdiv1   tankp tankn ip in qp qn ib_div1 vdd25 vss cml_div2
Xdrvi   ip in out_i out_ib ib_drvi en vdd25 vss cml_driver
Xdrvq   qp qn out_q out_qb ib_drvq en vdd25 vss cml_driver
Xdiv2   ip in f2p f2n f2qp f2qn ib_div2 vdd25 vss cml_div2
Xdummy  qp qn d2p d2n d2qp d2qn ib_dummy vdd25 vss cml_div2
Xconv   f2p f2n fb2g4 vdd vss cml2cmos
Xti     out_i  vss clocktree
Xtib    out_ib vss clocktree
Xtq     out_q  vss clocktree
Xtqb    out_qb vss clocktree
Xwip    ip     vss cparasitic c=6f
Xwin    in     vss cparasitic c=6f
Xwqp    qp     vss cparasitic c=6f
Xwqn    qn     vss cparasitic c=6f

* ------------------------------------------------------------------------------
* Coil alone, driven differentially at 9.6 GHz for its Q
* ------------------------------------------------------------------------------
* Its Q is read from the transient of every point. An AC run would need an
* operating point without the held start kick, and that one fails at -40 C.
Xqcoil  cq_p cq_n vss coil
Iqcoil  cq_n cq_p sin(0 1m 9.6e9)

* ------------------------------------------------------------------------------
* Start and numerics
* ------------------------------------------------------------------------------
* A few millivolts of differential kick, held through the operating point,
* start the tank within 1 ns. A larger kick collapses the first time step.
.ic v(tankp)={vdd25+tkick} v(tankn)={vdd25-tkick}
* With the tank kick held, the drawn sampler has no operating point of its
* own at slow and -40 C: its dummy-node follower failed gmin and source
* stepping at every Vtune of 0.725 V and above, and with the enable wiring
* redrawn every point failed from the vcm divider. Start levels at Vtune on
* the dummy node and at vdd/4, the divider's own level, on vcm let every point
* converge.
.nodeset v(xsspd.vdum)={vt} v(xsspd.vcm)={vdd/4}
* At -40 C the operating point of the whole deck fails gmin and source stepping
* at random points, and at slow the self-heated npn of the bias core take NaN
* on their thermal nodes in the first iteration. A 1 nS shunt on every node,
* 1 nS of gmin and a 1 nA current tolerance let all of them converge. Every
* current here is a microampere or more.
.options method=trap rshunt=1e9 gmin=1e-9 abstol=1e-9

* ------------------------------------------------------------------------------
* Saved vectors
* ------------------------------------------------------------------------------
* Only the vectors the measurements read are kept. A new measurement needs its
* nodes added here.
.save v(tankp)            v(tankn)            v(cq_p)             v(cq_n)
+     v(vdd25o)           i(vdd25o)           v(ib_vco)
+     v(xvco.xcore.tail)  v(xvco.xcore.emtail)
+     v(xvco.xcore.basep) v(xvco.xcore.basen)
+     v(xvco.xcore.g5p)   v(xvco.xcore.g5n)
+     v(b0)               v(b1)               v(b2)               v(b3)
+     v(xvco.xcore.xp0)   v(xvco.xcore.xn0)   v(xvco.xcore.xp1)   v(xvco.xcore.xn1)
+     v(xvco.xcore.xp2)   v(xvco.xcore.xn2)   v(xvco.xcore.xp3)   v(xvco.xcore.xn3)

.control
set wr_vecnames
let nband   = 16
let ngrid   = 32
let nextra  = 5
let npoint  = ngrid + nextra
let codes   = vector(npoint)
let vtunes  = vector(npoint)
let freq    = vector(npoint)
let ampl    = vector(npoint)
let vcemax  = vector(npoint)
let vbcmax  = vector(npoint)
let idd25   = vector(npoint)
let lvgate  = vector(npoint)
let hvgate  = vector(npoint)
let power   = vector(npoint)
let bad     = 0
let idx     = 0
let pick    = 0
let tnow    = 0
let anow    = 0
let inow    = 0
let pnow    = 0
let cenow   = 0
let bcnow   = 0
let lvnow   = 0
let hvnow   = 0
let qnow    = 0
let coilq   = 0

* ------------------------------------------------------------------------------
* Sweep of band code and tuning voltage, then the gain points
* ------------------------------------------------------------------------------
* Every band runs at both ends of the tuning range. The band whose mid-range
* frequency lies nearest 9.6 GHz then runs at five levels across the landing
* window, for its gain.
foreach pass 0 1
  if $pass = 0
    let nc     = nband
    let vtlist = vector(2)*0.8+0.2
  else
    let nc     = 1
    let vtlist = vector(5)*0.125+0.35
  end
  let nv = length(vtlist)
  let ic = 0
  while ic < nc
    let iv = 0
    while iv < nv
      let cnow = ic
      if $pass = 1
        let cnow = pick
      end
      let vnow = vtlist[iv]
      alterparam code=$&cnow
      alterparam vt=$&vnow
      reset
      tran 2p 2.1n
      let vd   = v(tankp)-v(tankn)
      let vce1 = v(tankp)-v(xvco.xcore.tail)
      let vce2 = v(tankn)-v(xvco.xcore.tail)
      let vce4 = v(xvco.xcore.tail)-v(xvco.xcore.emtail)
      let vbc1 = v(xvco.xcore.basep)-v(tankp)
      let vbc2 = v(xvco.xcore.basen)-v(tankn)
      let vbc4 = v(ib_vco)-v(xvco.xcore.tail)
      let pvco = -i(vdd25o)*v(vdd25o)

      * elementwise maximum written as (a+b+|a-b|)/2
      let vce12  = (vce1+vce2+abs(vce1-vce2))/2
      let vceall = (vce12+vce4+abs(vce12-vce4))/2
      let vbc12  = (vbc1+vbc2+abs(vbc1-vbc2))/2
      let vbcall = (vbc12+vbc4+abs(vbc12-vbc4))/2

      * bank switches: gate to either end of each switch and to the bulk
      let lvg = abs(v(b0))
      let lvg = (lvg+abs(v(b0)-v(xvco.xcore.xp0))+abs(lvg-abs(v(b0)-v(xvco.xcore.xp0))))/2
      let lvg = (lvg+abs(v(b0)-v(xvco.xcore.xn0))+abs(lvg-abs(v(b0)-v(xvco.xcore.xn0))))/2
      let lvg = (lvg+abs(v(b1)-v(xvco.xcore.xp1))+abs(lvg-abs(v(b1)-v(xvco.xcore.xp1))))/2
      let lvg = (lvg+abs(v(b1)-v(xvco.xcore.xn1))+abs(lvg-abs(v(b1)-v(xvco.xcore.xn1))))/2
      let lvg = (lvg+abs(v(b2)-v(xvco.xcore.xp2))+abs(lvg-abs(v(b2)-v(xvco.xcore.xp2))))/2
      let lvg = (lvg+abs(v(b2)-v(xvco.xcore.xn2))+abs(lvg-abs(v(b2)-v(xvco.xcore.xn2))))/2
      let lvg = (lvg+abs(v(b3)-v(xvco.xcore.xp3))+abs(lvg-abs(v(b3)-v(xvco.xcore.xp3))))/2
      let lvg = (lvg+abs(v(b3)-v(xvco.xcore.xn3))+abs(lvg-abs(v(b3)-v(xvco.xcore.xn3))))/2
      let lvg = (lvg+abs(v(b3))+abs(lvg-abs(v(b3))))/2

      * varactor gates of the top tap against the bulk, which is the worst pair
      let hvg = (v(xvco.xcore.g5p)+v(xvco.xcore.g5n)+abs(v(xvco.xcore.g5p)-v(xvco.xcore.g5n)))/2

      * coil resistance from the mean power and reactance from the rms voltage,
      * both over ten whole periods of the drive
      let vq = v(cq_p)-v(cq_n)
      let iq = 1m*sin(2*pi*9.6e9*time)
      let pq = vq*iq
      let vq2 = vq*vq

      * a failed meas keeps the value it had, so every result starts at a sentinel
      let tcycles = 0
      let vdmax   = 0
      let vdmin   = 0
      let iavg    = 0
      let pavg    = 0
      let ce      = 99
      let bc      = 99
      let lvgpk   = 99
      let hvgpk   = 99
      meas tran tcycles trig vd val=0 rise=1 td=1n targ vd val=0 rise=9 td=1n
      meas tran vdmax max vd from=1n to=2.1n
      meas tran vdmin min vd from=1n to=2.1n
      meas tran iavg avg i(vdd25o) from=1n to=2.1n
      meas tran pavg avg pvco from=1n to=2.1n
      meas tran ce max vceall from=1n to=2.1n
      meas tran bc max vbcall from=1n to=2.1n
      meas tran lvgpk max lvg from=0 to=2.1n
      meas tran hvgpk max hvg from=0 to=2.1n
      let pcoil   = 0
      let vcoil2  = 0
      meas tran pcoil avg pq from=1.0416667n to=2.0833333n
      meas tran vcoil2 avg vq2 from=1.0416667n to=2.0833333n
      let rcoil = 2*pcoil/1e-6
      let zcoil2 = 2*vcoil2/1e-6
      let qcoil = 0
      if rcoil > 0
        let qcoil = sqrt(zcoil2-rcoil*rcoil)/rcoil
      end

      let const.tnow  = tcycles
      let const.anow  = (vdmax-vdmin)/4
      let const.inow  = -iavg
      let const.pnow  = pavg
      let const.cenow = ce
      let const.bcnow = bc
      let const.lvnow = lvgpk
      let const.hvnow = hvgpk
      let const.qnow  = qcoil
      destroy all

      let fnow = 0
      if tnow > 0
        let fnow = 8/tnow
      else
        let bad = bad + 1
      end
      let codes[idx]  = cnow
      let vtunes[idx] = vnow
      let freq[idx]   = fnow
      let ampl[idx]   = anow
      let vcemax[idx] = cenow
      let vbcmax[idx] = bcnow
      let idd25[idx]  = inow
      let power[idx]  = pnow
      let lvgate[idx] = lvnow
      let hvgate[idx] = hvnow
      let coilq = qnow
      let idx = idx + 1
      let iv = iv + 1
    end
    let ic = ic + 1
  end

  if $pass = 0
    let k = 0
    while k < nband
      if abs(freq[2*k]+freq[2*k+1]-19.2e9) < abs(freq[2*pick]+freq[2*pick+1]-19.2e9)
        let pick = k
      end
      let k = k + 1
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let flow  = vector(nband)
let fhigh = vector(nband)
let k = 0
while k < nband
  let flow[k]  = freq[2*k]
  let fhigh[k] = freq[2*k+1]
  let k = k + 1
end

* the band step is the mean of the steps at both ends of the range
let overlap = 1e3
let k = 0
while k < nband-1
  let step = (flow[k]-flow[k+1]+fhigh[k]-fhigh[k+1])/2
  let share = -100
  if step > 0
    let share = 100*(fhigh[k+1]-flow[k])/step
  end
  if share < overlap
    let overlap = share
  end
  let k = k + 1
end

* gain of the chosen band between neighbouring levels, 0.2 V to 1.0 V
let fband = vector(7)
let vband = vector(7)
let fband[0] = flow[pick]
let vband[0] = 0.2
let k = 0
while k < 5
  let fband[k+1] = freq[ngrid+k]
  let vband[k+1] = 0.35+0.125*k
  let k = k + 1
end
let fband[6] = fhigh[pick]
let vband[6] = 1.0
let kseg = vector(6)
let k = 0
while k < 6
  let kseg[k] = (fband[k+1]-fband[k])/(vband[k+1]-vband[k])/1e6
  let k = k + 1
end
let kwinmin = kseg[1]
let kwinmax = kseg[1]
let k = 2
while k < 5
  if kseg[k] < kwinmin
    let kwinmin = kseg[k]
  end
  if kseg[k] > kwinmax
    let kwinmax = kseg[k]
  end
  let k = k + 1
end
let kedge = kseg[0]
if kseg[5] < kedge
  let kedge = kseg[5]
end

let fmin_ghz           = flow[nband-1]/1e9
let fmax_ghz           = fhigh[0]/1e9
let overlap_pct        = overlap
let vce_max_v          = vecmax(vcemax)
let vbc_max_v          = vecmax(vbcmax)
let kvco_mhz_per_v     = (fhigh[pick]-flow[pick])/0.8/1e6
let kvco_min_mhz_per_v = kwinmin
let kvco_max_mhz_per_v = kwinmax
let kvco_edge_mhz_per_v = kedge
let band_9g6           = pick
let f_9g6_ghz          = fband[3]/1e9
let ampl_min_v         = vecmin(ampl)
let ampl_max_v         = vecmax(ampl)
let lv_gate_max_v      = vecmax(lvgate)
let hv_gate_max_v      = vecmax(hvgate)
let idd25_ma           = mean(idd25)*1e3
let power_mw           = mean(power)*1e3
let coil_q             = coilq
let failed_points      = bad

* a point that never oscillated must fail the range, overlap and gain figures
if bad > 0
  let fmin_ghz           = 99
  let fmax_ghz           = 0
  let overlap_pct        = -100
  let kvco_min_mhz_per_v = 0
  let kvco_max_mhz_per_v = 1e6
  let kvco_edge_mhz_per_v = 0
end

setplot new
let code    = const.codes
let vtune   = const.vtunes
let f_hz    = const.freq
let ampl_v  = const.ampl
let vce_v   = const.vcemax
let vbc_v   = const.vbcmax
let idd25_a = const.idd25
let lvgate_v = const.lvgate
wrdata vco_tuning.dat code vtune f_hz ampl_v vce_v vbc_v idd25_a lvgate_v

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "kvco_min_mhz_per_v = $&kvco_min_mhz_per_v"
echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
echo "kvco_edge_mhz_per_v = $&kvco_edge_mhz_per_v"
echo "band_9g6 = $&band_9g6"
echo "f_9g6_ghz = $&f_9g6_ghz"
echo "ampl_min_v = $&ampl_min_v"
echo "ampl_max_v = $&ampl_max_v"
echo "lv_gate_max_v = $&lv_gate_max_v"
echo "hv_gate_max_v = $&hv_gate_max_v"
echo "idd25_ma = $&idd25_ma"
echo "power_mw = $&power_mw"
echo "coil_q = $&coil_q"
echo "failed_points = $&failed_points"
.endc
.end
