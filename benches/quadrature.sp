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
.param tkick  = 20m
.options method=trap

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vss    vss    0 0
Vdd    vdd    0 {vdd}
Vdd25  vdd25  0 {vdd25}
Ven    en     0 {vdd}
Voff   off    0 0
Vtune  vtune  0 {vt}
Vb0    b0     0 {vdd*(code-2*floor(code/2))}
Vb1    b1     0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2    b2     0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3    b3     0 {vdd*floor(code/8)}

* ------------------------------------------------------------------------------
* Reference, bias and oscillator
* ------------------------------------------------------------------------------
Vref    refsrc vss pulse(0 {vrefpp} 0 {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref    refsrc ref_in 50
xrefbuf ref_in ck_ref vdd vss refbuf
xbias   en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz vdd vdd25 vss bias
xvco    tankp tankn vtune b0 b1 b2 b3 ib_vco en vdd vdd25 vss vco
xsspd   tankp tankn ck_ref off ib_sspd vtune vdd vss sspd
xwtankp tankp vss cparasitic c=8f
xwtankn tankn vss cparasitic c=8f

* ------------------------------------------------------------------------------
* Phase generator, feedback divider and trees
* ------------------------------------------------------------------------------
xdiv1   tankp tankn ip in qp qn ib_div1 vdd25 vss cml_div2
xdrvi   ip in out_i out_ib ib_drvi en vdd25 vss cml_driver
xdrvq   qp qn out_q out_qb ib_drvq en vdd25 vss cml_driver
xdiv2   ip in f2p f2n f2qp f2qn ib_div2 vdd25 vss cml_div2
xconv   f2p f2n fb2g4 vdd vss cml2cmos
xti     out_i  vss clocktree
xtib    out_ib vss clocktree
xtq     out_q  vss clocktree
xtqb    out_qb vss clocktree
xwip    ip vss cparasitic c=6f
xwin    in vss cparasitic c=6f
xwqp    qp vss cparasitic c=6f
xwqn    qn vss cparasitic c=6f

.ic v(tankp)={vdd25+tkick} v(tankn)={vdd25-tkick}

.control
tran 2p 4n 0 2p

* ------------------------------------------------------------------------------
* Quarter periods at the tree capacitors
* ------------------------------------------------------------------------------
* Every figure starts at a sentinel, because a failed meas keeps its old value.
let i_tree = v(xti.tree) - v(xtib.tree)
let q_tree = v(xtq.tree) - v(xtqb.tree)
let ti  = 0
let tin = 0
let tq  = 0
let tib = 0
let tqb = 0
meas tran ti  when i_tree=0 rise=1 td=3n
meas tran tin when i_tree=0 rise=2 td=3n
meas tran tq  when q_tree=0 rise=1 td=$&ti
meas tran tib when i_tree=0 fall=1 td=$&ti
meas tran tqb when q_tree=0 fall=1 td=$&ti
let cycle = tin - ti
let error_deg = 999
if cycle > 0
  let quarters = vector(4)
  let quarters[0] = tq - ti
  let quarters[1] = tib - tq
  let quarters[2] = tqb - tib
  let quarters[3] = tin - tqb
  let error_deg = vecmax(abs(quarters * 360 / cycle - 90))
  let fvco_ghz = 2e-9 / cycle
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
meas tran sw_i  pp v(xti.tree)  from=3n to=4n
meas tran sw_ib pp v(xtib.tree) from=3n to=4n
meas tran sw_q  pp v(xtq.tree)  from=3n to=4n
meas tran sw_qb pp v(xtqb.tree) from=3n to=4n
let swing = (sw_i + sw_ib - abs(sw_i - sw_ib)) / 2
let swing = (swing + sw_q - abs(swing - sw_q)) / 2
let swing = (swing + sw_qb - abs(swing - sw_qb)) / 2
let swing_mv = swing * 1000
echo "swing_mv = $&swing_mv"

* ------------------------------------------------------------------------------
* Worst Vce and base-collector bias of the phase generator's npn
* ------------------------------------------------------------------------------
* Each instance lists its npn as collector, base and emitter nets, settled
* from 1.5 ns on. Port nets carry the deck's own names.
let vce_max = -10
let vbc_max = -10
let inst = 1
while inst <= 4
  if inst = 1
    set x = xdiv1
    set ports = ( tankp tankn ip in qp qn ib_div1 vdd25 )
  end
  if inst = 2
    set x = xdiv2
    set ports = ( ip in f2p f2n f2qp f2qn ib_div2 vdd25 )
  end
  if inst = 3
    set x = xdrvi
    set ports = ( ip in out_i out_ib ib_drvi en vdd25 vdd25 )
  end
  if inst = 4
    set x = xdrvq
    set ports = ( qp qn out_q out_qb ib_drvq en vdd25 vdd25 )
  end
  if inst <= 2
    set ckp = $ports[1]
    set ckn = $ports[2]
    set ip = $ports[3]
    set in = $ports[4]
    set qp = $ports[5]
    set qn = $ports[6]
    set ib = $ports[7]
    set vp = $ports[8]
    set cs = ( $ib $vp {$x}.sinkp $vp {$x}.sinkn {$x}.tailm {$x}.trackm {$x}.holdm $in $ip $in $ip {$x}.tails {$x}.tracks {$x}.holds $qn $qp $qn $qp )
    set bs = ( $ib $ckp $ib $ckn $ib $ib {$x}.clkp {$x}.clkn $qn $qp $ip $in $ib {$x}.clkn {$x}.clkp $ip $in $qp $qn )
    set es = ( vss {$x}.folp vss {$x}.foln vss vss {$x}.tailm {$x}.tailm {$x}.trackm {$x}.trackm {$x}.holdm {$x}.holdm vss {$x}.tails {$x}.tails {$x}.tracks {$x}.tracks {$x}.holds {$x}.holds )
    let count = 19
  else
    set inp = $ports[1]
    set inn = $ports[2]
    set ib = $ports[5]
    set vp = $ports[7]
    set cs = ( $ib $vp {$x}.sinkp $vp {$x}.sinkn {$x}.tail {$x}.coln {$x}.colp )
    set bs = ( $ib $inp $ib $inn $ib $ib {$x}.folp {$x}.foln )
    set es = ( vss {$x}.folp vss {$x}.foln vss vss {$x}.tail {$x}.tail )
    let count = 8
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
    meas tran vce max dce from=1.5n to=4n
    meas tran vbc max dbc from=1.5n to=4n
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
