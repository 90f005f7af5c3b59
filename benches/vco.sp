VCO tuning range, band overlap and npn stress over 16 bands
* ==============================================================================
* vco.sp  tuning curves of the oscillator with its tank loads
* ==============================================================================
* The bias block feeds the VCO and its loads, because its tail current rises
* with temperature to hold the tank amplitude as the coil loses Q. Its unused
* outputs are left open.

.include spice/vco.spice

.param code    = 0
.param vt      = 0.6
.param fref    = 400e6
.param tedge   = 100p
.param vrefpp  = 0.8
.param tkick   = 20m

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

Xbias   en ib_vco ib_div ib_div2 ib_drvi ib_drvq ib_sspd ib_dz vdd vdd25 vss bias

* ------------------------------------------------------------------------------
* Reference through 50 ohm into the reference buffer
* ------------------------------------------------------------------------------
Vref    refsrc vss    pulse(0 {vrefpp} 0 {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref    refsrc ref_in 50
Xrefbuf ref_in ck_ref vdd vss refbuf

* ------------------------------------------------------------------------------
* Oscillator and its loads
* ------------------------------------------------------------------------------
Xvco    tankp tankn vtune b0 b1 b2 b3 ib_vco en vdd vdd25o vss vco
* The sampler switches run with the pump disabled, as in the band search. The
* pump does not load the tank.
Xsspd   tankp tankn ck_ref vss ib_sspd vtune vdd vss sspd
Xdiv    tankp tankn ip in qp qn ib_div vdd25 vss cml_div2
Xwirep  tankp vss cparasitic c=8f
Xwiren  tankn vss cparasitic c=8f

* Divider outputs see a lumped stand-in for the drivers and the second divider.
Cip     ip     vss    20f
Cin     in     vss    20f
Cqp     qp     vss    20f
Cqn     qn     vss    20f

* Small differential kick so that every point starts at once.
.ic v(tankp)={vdd25+tkick} v(tankn)={vdd25-tkick}
.options method=trap

.control
set wr_vecnames
let npoint  = 48
let codes   = vector(npoint)
let vtunes  = vector(npoint)
let freq    = vector(npoint)
let ampl    = vector(npoint)
let vcemax  = vector(npoint)
let vbcmax  = vector(npoint)
let idd25   = vector(npoint)
let gate    = vector(npoint)
let power   = vector(npoint)
let bad     = 0
let idx     = 0

* ------------------------------------------------------------------------------
* Sweep of band code and tuning voltage
* ------------------------------------------------------------------------------
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach v 0.2 0.6 1.0
    alterparam code=$c
    alterparam vt=$v
    let tper  = 0
    let swing = 0
    let i25   = 0
    let pwr   = 0
    let cemax = 99
    let bcmax = 99
    let gtmax = 99

    * a point whose first step fails is run again with a larger kick
    foreach kick 20m 35m
      if tper = 0
        alterparam tkick=$kick
        reset
        tran 2p 2.1n
        let vd   = v(tankp)-v(tankn)
        let vce1 = v(tankp)-v(xvco.xcore.tail)
        let vce2 = v(tankn)-v(xvco.xcore.tail)
        let vce4 = v(xvco.xcore.tail)-v(xvco.xcore.emtail)
        let vbc1 = v(xvco.xcore.basep)-v(tankp)
        let vbc2 = v(xvco.xcore.basen)-v(tankn)
        let vbc4 = v(ib_vco)-v(xvco.xcore.tail)
        let vgcp = v(xvco.xcore.gcp)
        let vgcn = v(xvco.xcore.gcn)

        * elementwise maximum written as (a+b+|a-b|)/2
        let vce12  = (vce1+vce2+abs(vce1-vce2))/2
        let vceall = (vce12+vce4+abs(vce12-vce4))/2
        let vbc12  = (vbc1+vbc2+abs(vbc1-vbc2))/2
        let vbcall = (vbc12+vbc4+abs(vbc12-vbc4))/2
        let vgate  = (vgcp+vgcn+abs(vgcp-vgcn))/2
        let pvco   = -i(vdd25o)*v(vdd25o)

        * a failed meas keeps the value it had, so every result starts at a sentinel
        let tcycles = 0
        let vdmax   = 0
        let vdmin   = 0
        let iavg    = 0
        let pavg    = 0
        let ce      = 99
        let bc      = 99
        let gatepk  = 99
        meas tran tcycles trig vd val=0 rise=1 td=0.7n targ vd val=0 rise=11 td=0.7n
        meas tran vdmax max vd from=0.7n to=2.1n
        meas tran vdmin min vd from=0.7n to=2.1n
        meas tran iavg avg i(vdd25o) from=0.7n to=2.1n
        meas tran pavg avg pvco from=0.7n to=2.1n
        meas tran ce max vceall from=0.7n to=2.1n
        meas tran bc max vbcall from=0.7n to=2.1n
        meas tran gatepk max vgate from=0.7n to=2.1n
        if tcycles > 0
          let const.tper  = tcycles
          let const.swing = (vdmax-vdmin)/4
          let const.i25   = -iavg
          let const.pwr   = pavg
          let const.cemax = ce
          let const.bcmax = bc
          let const.gtmax = gatepk
        end
        destroy all
      end
    end

    if tper = 0
      let bad = bad + 1
      let tper = 1
    end
    let codes[idx]  = $c
    let vtunes[idx] = $v
    let freq[idx]   = 10/tper
    let ampl[idx]   = swing
    let vcemax[idx] = cemax
    let vbcmax[idx] = bcmax
    let idd25[idx]  = i25
    let power[idx]  = pwr
    let gate[idx]   = gtmax
    let idx = idx + 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let flow  = vector(16)
let fmid  = vector(16)
let fhigh = vector(16)
let k = 0
while k < 16
  let flow[k]  = freq[3*k]
  let fmid[k]  = freq[3*k+1]
  let fhigh[k] = freq[3*k+2]
  let k = k + 1
end

let overlap = 1e3
let k = 0
while k < 15
  let step = fmid[k]-fmid[k+1]
  let share = -100
  if step > 0
    let share = 100*(fhigh[k+1]-flow[k])/step
  end
  if share < overlap
    let overlap = share
  end
  let k = k + 1
end

let pick = 0
let k = 0
while k < 16
  if abs(fmid[k]-9.6e9) < abs(fmid[pick]-9.6e9)
    let pick = k
  end
  let k = k + 1
end

let fmin_ghz       = flow[15]/1e9
let fmax_ghz       = fhigh[0]/1e9
let overlap_pct    = overlap
let vce_max_v      = vecmax(vcemax)
let vbc_max_v      = vecmax(vbcmax)
let kvco_mhz_per_v = (fhigh[pick]-flow[pick])/0.8/1e6
let band_9g6       = pick
let ampl_min_v     = vecmin(ampl)
let ampl_max_v     = vecmax(ampl)
let lv_gate_max_v  = vecmax(gate)
let idd25_ma       = mean(idd25)*1e3
let power_mw       = mean(power)*1e3
let failed_points  = bad

* a point that never oscillated must fail the range and overlap rows
if bad > 0
  let fmin_ghz    = 99
  let fmax_ghz    = 0
  let overlap_pct = -100
end

setplot new
let code   = const.codes
let vtune  = const.vtunes
let f_hz   = const.freq
let ampl_v = const.ampl
let vce_v  = const.vcemax
let vbc_v  = const.vbcmax
let idd25_a = const.idd25
let gate_v  = const.gate
wrdata vco_tuning.dat code vtune f_hz ampl_v vce_v vbc_v idd25_a gate_v

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "band_9g6 = $&band_9g6"
echo "ampl_min_v = $&ampl_min_v"
echo "ampl_max_v = $&ampl_max_v"
echo "lv_gate_max_v = $&lv_gate_max_v"
echo "idd25_ma = $&idd25_ma"
echo "power_mw = $&power_mw"
echo "failed_points = $&failed_points"
.endc
.end
