Quadrature error of the phase generator on the oscillator
* ==============================================================================
* quadrature.sp  I/Q phase generator on the VCO, into the trees
* ==============================================================================
* The circuit follows the analog top level. Vtune is held by a source in place
* of the loop filter, and the sampler's pump is off while its switches load the
* tank as they do in lock.

.include spice/vco.spice
.include spice/clocktree.spice

.param code   = 8
.param vt     = 0.6
.param fref   = 400e6
.param tedge  = 100p
.param vrefpp = 0.8
.param ikick  = 200u
.param tkick  = 30p
.options method=trap rshunt=1e9

.csparam tstop  = 4.2n
.csparam tmeas  = 3n
.csparam cycles = 4

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* Each divider and driver has its own 2.5 V source, so its power is read alone.
Vss     vss     0 0
Vdd     vdd     0 {vdd}
Vdd25   vdd25   0 {vdd25}
Vdiv1   vdd_d1  0 {vdd25}
Vdiv2   vdd_d2  0 {vdd25}
Vdummy  vdd_dm  0 {vdd25}
Vdrvi   vdd_di  0 {vdd25}
Vdrvq   vdd_dq  0 {vdd25}
Ven     en      0 {vdd}
Voff    off     0 0
Vtune   vtune   0 {vt}
Vb0     b0      0 {vdd*(code-2*floor(code/2))}
Vb1     b1      0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2     b2      0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3     b3      0 {vdd*floor(code/8)}

* ------------------------------------------------------------------------------
* Reference, bias and oscillator
* ------------------------------------------------------------------------------
Vref    refsrc vss pulse(0 {vrefpp} 0 {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref    refsrc ref_in 50
xrefbuf ref_in ck_ref vdd vss refbuf
xbias   en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 vss bias
xvco    tankp tankn vtune b0 b1 b2 b3 ib_vco en vdd vdd25 vss vco
xsspd   tankp tankn ck_ref off ib_sspd vtune vdd vss sspd
xwtankp tankp vss cparasitic c=8f
xwtankn tankn vss cparasitic c=8f

* ------------------------------------------------------------------------------
* Phase generator, feedback divider, Q-side dummy and trees
* ------------------------------------------------------------------------------
xdiv1   tankp tankn ip in qp qn ib_div1 vdd_d1 vss cml_div2
xdrvi   ip in out_i out_ib ib_drvi en vdd_di vss cml_driver
xdrvq   qp qn out_q out_qb ib_drvq en vdd_dq vss cml_driver
xdiv2   ip in f2p f2n f2qp f2qn ib_div2 vdd_d2 vss cml_div2
xconv   f2p f2n fb2g4 vdd vss cml2cmos
xdummy  qp qn d2p d2n d2qp d2qn ib_dummy vdd_dm vss cml_div2
xti     out_i  vss clocktree
xtib    out_ib vss clocktree
xtq     out_q  vss clocktree
xtqb    out_qb vss clocktree
xwip    ip vss cparasitic c=6f
xwin    in vss cparasitic c=6f
xwqp    qp vss cparasitic c=6f
xwqn    qn vss cparasitic c=6f

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* The dividers need no hold. Their clocks are capacitor-coupled, so at the
* operating point both latches of every divider sit at mid-level, and the
* drivers and their output coupling start balanced (start_offset_mv).
* A 6 fC pulse across the tank starts the oscillator within 1 ns. It replaces
* an .ic kick, because a node held through the operating point drove the
* solver into the kit's self-heating npn models and stalled it. For the same
* reason rshunt gives every node 1 nA/V to ground. With 1 pA/V the gmin
* stepping of some mismatch samples at -40 C sent an npn thermal node to NaN.
Ikick   tankn tankp pulse(0 {ikick} 0 10p 10p {tkick-10p} 1)

.control
tran 2p $&tstop 0 2p

let start_i = abs(v(ip)[0] - v(in)[0])
let start_q = abs(v(qp)[0] - v(qn)[0])
let start_mv = 1000 * (start_i + start_q + abs(start_i - start_q)) / 2
echo "start_offset_mv = $&start_mv"

* ------------------------------------------------------------------------------
* Quarter periods at the tree capacitors
* ------------------------------------------------------------------------------
* The trees are AC-coupled, so their settled differential mean is zero. Each
* crossing is read about the mean of whole output cycles from tmeas on, and a
* mean that still drifts between the two halves of the window fails the figure.
* Every figure starts at a sentinel, because a failed meas keeps its old value.
let i_raw  = v(xti.tree) - v(xtib.tree)
let q_raw  = v(xtq.tree) - v(xtqb.tree)
let half   = cycles / 2
let nhalf  = half + 1
let ncross = cycles + 1
set sides = ( i q )
foreach s $sides
  let t_0 = -1
  let t_h = -2
  let t_n = -3
  meas tran t_0 when {$s}_raw=0 rise=1 td=$&tmeas
  meas tran t_h when {$s}_raw=0 rise=$&nhalf td=$&tmeas
  meas tran t_n when {$s}_raw=0 rise=$&ncross td=$&tmeas
  let m_a = 1
  let m_b = -1
  if t_0 > 0 & t_h > t_0 & t_n > t_h
    meas tran m_a avg {$s}_raw from=$&t_0 to=$&t_h
    meas tran m_b avg {$s}_raw from=$&t_h to=$&t_n
  end
  let {$s}_drift = abs(m_b - m_a)
  let {$s}_tree  = {$s}_raw - (m_a + m_b) / 2
end
let drift_mv = 1000 * (i_drift + q_drift + abs(i_drift - q_drift)) / 2
echo "tree_drift_mv = $&drift_mv"

let sums   = vector(4) * 0
let ok     = 1
let tstart = -1
let tend   = -1
meas tran tstart when i_tree=0 rise=1 td=$&tmeas
meas tran tend   when i_tree=0 rise=$&ncross td=$&tmeas
let k = 1
while k <= cycles
  let tr  = -1
  let tq  = -1
  let tf  = -1
  let tg  = -1
  let tr2 = -1
  let kk  = k + 1
  meas tran tr  when i_tree=0 rise=$&k  td=$&tmeas
  meas tran tr2 when i_tree=0 rise=$&kk td=$&tmeas
  meas tran tq  when q_tree=0 rise=1 td=$&tr
  meas tran tf  when i_tree=0 fall=1 td=$&tr
  meas tran tg  when q_tree=0 fall=1 td=$&tr
  if tr < 0 | tq < tr | tf < tq | tg < tf | tr2 < tg
    let ok = 0
  end
  let sums[0] = sums[0] + tq - tr
  let sums[1] = sums[1] + tf - tq
  let sums[2] = sums[2] + tg - tf
  let sums[3] = sums[3] + tr2 - tg
  let k = k + 1
end
let period    = (tend - tstart) / cycles
let error_deg = 999
if ok = 1 & period > 0 & drift_mv < 3
  let quarters  = sums / cycles * 360 / period
  let error_deg = vecmax(abs(quarters - 90))
  let fvco_ghz  = 2e-9 / period
  echo "fvco_ghz = $&fvco_ghz"
end
echo "error_deg = $&error_deg"

* ------------------------------------------------------------------------------
* Swing at the tree capacitors
* ------------------------------------------------------------------------------
let sw_i  = 0
let sw_ib = 0
let sw_q  = 0
let sw_qb = 0
meas tran sw_i  pp v(xti.tree)  from=$&tmeas to=$&tstop
meas tran sw_ib pp v(xtib.tree) from=$&tmeas to=$&tstop
meas tran sw_q  pp v(xtq.tree)  from=$&tmeas to=$&tstop
meas tran sw_qb pp v(xtqb.tree) from=$&tmeas to=$&tstop
let swing = (sw_i + sw_ib - abs(sw_i - sw_ib)) / 2
let swing = (swing + sw_q - abs(swing - sw_q)) / 2
let swing = (swing + sw_qb - abs(swing - sw_qb)) / 2
let swing_mv = swing * 1000
echo "swing_mv = $&swing_mv"

* ------------------------------------------------------------------------------
* Power of each divider and driver
* ------------------------------------------------------------------------------
* The bias current that each block sinks is counted in the bias block.
let vsupply = v(vdd25)[0]
set blocks = ( div1 div2 dummy drvi drvq )
foreach b $blocks
  let isupply = 0
  meas tran isupply avg i(v$b) from=$&tmeas to=$&tstop
  let p = -isupply * vsupply * 1000
  echo "power_{$b}_mw = $&p"
end

* ------------------------------------------------------------------------------
* Worst Vce and base-collector bias of the phase generator's npn
* ------------------------------------------------------------------------------
* Every npn is listed by its collector, base and emitter nets. Port nets carry
* the deck's own names, and repeated instances share their nets.
let vce_max = -10
let vbc_max = -10
let inst = 1
while inst <= 5
  if inst = 1
    set x = xdiv1
    set ports = ( tankp tankn ip in qp qn ib_div1 vdd_d1 )
  end
  if inst = 2
    set x = xdiv2
    set ports = ( ip in f2p f2n f2qp f2qn ib_div2 vdd_d2 )
  end
  if inst = 3
    set x = xdummy
    set ports = ( qp qn d2p d2n d2qp d2qn ib_dummy vdd_dm )
  end
  if inst = 4
    set x = xdrvi
    set ports = ( ip in out_i out_ib ib_drvi en vdd_di vss )
  end
  if inst = 5
    set x = xdrvq
    set ports = ( qp qn out_q out_qb ib_drvq en vdd_dq vss )
  end
  set p1 = $ports[1]
  set p2 = $ports[2]
  set p3 = $ports[3]
  set p4 = $ports[4]
  set p5 = $ports[5]
  set p6 = $ports[6]
  set p7 = $ports[7]
  set p8 = $ports[8]
  if inst <= 3
    set cs = ( $p8 $p8 {$x}.vd {$x}.trackm {$x}.holdm $p4 $p3 $p4 $p3 {$x}.tracks {$x}.holds $p6 $p5 $p6 $p5 )
    set bs = ( $p1 $p2 {$x}.vd {$x}.clkp {$x}.clkn $p6 $p5 $p3 $p4 {$x}.clkn {$x}.clkp $p3 $p4 $p5 $p6 )
    set es = ( {$x}.folp {$x}.foln vss {$x}.tailm {$x}.tailm {$x}.trackm {$x}.trackm {$x}.holdm {$x}.holdm {$x}.tails {$x}.tails {$x}.tracks {$x}.tracks {$x}.holds {$x}.holds )
    let count = 15
  else
    set cs = ( $p7 $p7 {$x}.vdio {$x}.coln {$x}.colp )
    set bs = ( $p1 $p2 {$x}.vdio {$x}.basp {$x}.basn )
    set es = ( {$x}.folp {$x}.foln vss {$x}.tail {$x}.tail )
    let count = 5
  end
  let k = 1
  while k <= count
    set c = $cs[$&k]
    set b = $bs[$&k]
    set e = $es[$&k]
    let dce = v($c) - v($e)
    let dbc = v($b) - v($c)
    let vce = 99
    let vbc = 99
    meas tran vce max dce from=1n to=$&tstop
    meas tran vbc max dbc from=1n to=$&tstop
    let vce_max = (vce_max + vce + abs(vce_max - vce)) / 2
    let vbc_max = (vbc_max + vbc + abs(vbc_max - vbc)) / 2
    let k = k + 1
  end
  let inst = inst + 1
end
echo "vce_max_v = $&vce_max"
echo "vbc_max_v = $&vbc_max"
.endc

.end
