CML phase generator characterisation on an ideal tank source
* ==============================================================================
* cml_char.sp  development characterisation deck, CML phase generator
* ==============================================================================
* An ideal differential sine through 100 ohm per side stands for the VCO tank,
* and ideal 100 uA sources stand for the bias block.

.include spice/clocktree.spice

.param fin   = 9.6g
.param vtank = {vdd25 - 0.05}
.param atank = 0.35
.options method=trap

* ------------------------------------------------------------------------------
* Supplies, one source per block for its power
* ------------------------------------------------------------------------------
Vss    vss      0 0
Vdiv1  vdd_div1 0 {vdd25}
Vdiv2  vdd_div2 0 {vdd25}
Vdum   vdd_dum  0 {vdd25}
Vdrvi  vdd_drvi 0 {vdd25}
Vdrvq  vdd_drvq 0 {vdd25}
Ven    en       0 {vdd}

* bias currents, sourced from each block's own supply
Ibdiv1 vdd_div1 ib_div1 100u
Ibdiv2 vdd_div2 ib_div2 100u
Ibdum  vdd_dum  ib_dum  100u
Ibdrvi vdd_drvi ib_drvi 100u
Ibdrvq vdd_drvq ib_drvq 100u

* ------------------------------------------------------------------------------
* Tank stand-in
* ------------------------------------------------------------------------------
Vtankp srcp vss sin({vtank} {atank} {fin} 0 0 0)
Vtankn srcn vss sin({vtank} {atank} {fin} 0 0 180)
Rtankp srcp tankp 100
Rtankn srcn tankn 100

* ------------------------------------------------------------------------------
* Phase generator and its loads
* ------------------------------------------------------------------------------
xdiv1 tankp tankn ip in qp qn ib_div1 vdd_div1 vss cml_div2
xdiv2 ip in fbp fbn fbqp fbqn ib_div2 vdd_div2 vss cml_div2
xdum  qp qn dum_ip dum_in dum_qp dum_qn ib_dum vdd_dum vss cml_div2
xdrvi ip in out_i out_ib ib_drvi en vdd_drvi vss cml_driver
xdrvq qp qn out_q out_qb ib_drvq en vdd_drvq vss cml_driver
xti   out_i  vss clocktree
xtib  out_ib vss clocktree
xtq   out_q  vss clocktree
xtqb  out_qb vss clocktree

* cml2cmos input stand-in on divider #2
Cfbp fbp vss 20f
Cfbn fbn vss 20f

.control
let vdd25 = @vdiv1[dc]

* ------------------------------------------------------------------------------
* Operation at 9.6 GHz
* ------------------------------------------------------------------------------
tran 2p 5n 0 2p

* quadrature at divider #1 and at the tree capacitors
let i_div  = v(ip) - v(in)
let q_div  = v(qp) - v(qn)
let i_tree = v(xti.tree) - v(xtib.tree)
let q_tree = v(xtq.tree) - v(xtqb.tree)
set names = ( div tree )
let n = 1
while n <= 2
  set label = $names[$&n]
  meas tran ti   when i_{$label}=0 rise=16
  meas tran tin  when i_{$label}=0 rise=17
  meas tran tq   when q_{$label}=0 rise=1 td=$&ti
  meas tran tib  when i_{$label}=0 fall=1 td=$&ti
  meas tran tqb  when q_{$label}=0 fall=1 td=$&ti
  let cycle = tin - ti
  let quarters = vector(4)
  let quarters[0] = tq - ti
  let quarters[1] = tib - tq
  let quarters[2] = tqb - tib
  let quarters[3] = tin - tqb
  let error = vecmax(abs(quarters * 360 / cycle - 90))
  let lead = quarters[0] * 360 / cycle
  echo "quad_error_{$label}_deg = $&error"
  echo "iq_lead_{$label}_deg = $&lead"
  let n = n + 1
end

* division ratio over four output periods
meas tran t12 when i_div=0 rise=12
meas tran t20 when i_div=0 rise=20
let ratio = (t20 - t12) / 8 * 9.6e9
echo "ratio = $&ratio"

* swing at every tree capacitor
meas tran sw_i  pp v(xti.tree)  from=3n to=5n
meas tran sw_ib pp v(xtib.tree) from=3n to=5n
meas tran sw_q  pp v(xtq.tree)  from=3n to=5n
meas tran sw_qb pp v(xtqb.tree) from=3n to=5n
let swing = sw_i
let swing = (swing + sw_ib - abs(swing - sw_ib)) / 2
let swing = (swing + sw_q  - abs(swing - sw_q))  / 2
let swing = (swing + sw_qb - abs(swing - sw_qb)) / 2
let swing = swing * 1000
echo "tree_swing_min_mv = $&swing"
meas tran swing_div pp v(ip) from=3n to=5n
let swing_div = swing_div * 1000
echo "div_swing_mv = $&swing_div"
meas tran tree_dc avg v(xti.tree) from=3n to=5n
echo "tree_dc_v = $&tree_dc"

* power of each block over the window, bias current included
meas tran i_div1 avg i(vdiv1) from=3n to=5n
meas tran i_div2 avg i(vdiv2) from=3n to=5n
meas tran i_dum  avg i(vdum)  from=3n to=5n
meas tran i_drvi avg i(vdrvi) from=3n to=5n
meas tran i_drvq avg i(vdrvq) from=3n to=5n
let p_div1 = -i_div1 * vdd25 * 1000
echo "p_div1_mw = $&p_div1"
let p_div2 = -i_div2 * vdd25 * 1000
echo "p_div2_mw = $&p_div2"
let p_dum = -i_dum * vdd25 * 1000
echo "p_dummy_mw = $&p_dum"
let p_drvi = -i_drvi * vdd25 * 1000
echo "p_drvi_mw = $&p_drvi"
let p_drvq = -i_drvq * vdd25 * 1000
echo "p_drvq_mw = $&p_drvq"

* ------------------------------------------------------------------------------
* Worst Vce and base-collector bias of every npn
* ------------------------------------------------------------------------------
* Each instance lists its npn as collector, base and emitter nets. Port nets
* are the bench's own names, so they are set per instance, and repeated
* instances share their nets.
let vce_max = -10
let vbc_max = -10
let inst = 1
while inst <= 5
  if inst = 1
    set x = xdiv1
    set ports = ( tankp tankn ip in qp qn ib_div1 vdd_div1 )
  end
  if inst = 2
    set x = xdiv2
    set ports = ( ip in fbp fbn fbqp fbqn ib_div2 vdd_div2 )
  end
  if inst = 3
    set x = xdum
    set ports = ( qp qn dum_ip dum_in dum_qp dum_qn ib_dum vdd_dum )
  end
  if inst = 4
    set x = xdrvi
    set ports = ( ip in out_i out_ib ib_drvi en vdd_drvi vss )
  end
  if inst = 5
    set x = xdrvq
    set ports = ( qp qn out_q out_qb ib_drvq en vdd_drvq vss )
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
    meas tran vce max dce from=2n to=5n
    meas tran vbc max dbc from=2n to=5n
    let vce_max = (vce_max + vce + abs(vce_max - vce)) / 2
    let vbc_max = (vbc_max + vbc + abs(vbc_max - vbc)) / 2
    let k = k + 1
  end
  let inst = inst + 1
end
echo "vce_max_v = $&vce_max"
echo "vbc_fwd_max_v = $&vbc_max"

* ------------------------------------------------------------------------------
* Input frequency range of divider #1
* ------------------------------------------------------------------------------
set f_low = 0
set f_high = 0
foreach f 2e9 3e9 4e9 6e9 8e9 9.2e9 10e9 12e9 16e9 20e9 24e9 28e9 32e9 36e9
  alterparam fin = $f
  reset
  let step = 1 / (50 * $f)
  let t_stop = 48 / $f
  tran $&step $&t_stop 0 $&step
  let ta = -1
  let tb = 0
  let i_div = v(ip) - v(in)
  meas tran ta when i_div=0 rise=6
  meas tran tb when i_div=0 rise=10
  let ratio = (tb - ta) / 4 * $f
  let start = 24 / $f
  let finish = 48 / $f
  let sweep_swing = 0
  meas tran sweep_swing pp v(ip) from=$&start to=$&finish
  echo "sweep fin = $f ratio = $&ratio swing = $&sweep_swing"
  if abs(ratio - 2) < 0.02 & sweep_swing > 0.1
    if $f_low = 0
      set f_low = $f
    end
    set f_high = $f
  end
end
let f_low = $f_low / 1e9
let f_high = $f_high / 1e9
echo "fin_min_ghz = $&f_low"
echo "fin_max_ghz = $&f_high"

* ------------------------------------------------------------------------------
* Drivers disabled
* ------------------------------------------------------------------------------
alter @ven[dc] = 0
op
let p_off = -i(vdrvi) * vdd25 * 1000
let out_off = v(out_i)
let enb_off = v(xdrvi.enb)
echo "p_drvi_off_mw = $&p_off"
echo "out_bias_off_v = $&out_off"
echo "enb_off_v = $&enb_off"
.endc

.end
