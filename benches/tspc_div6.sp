tspc_div6 from all eight start states, clocked from the second cml_div2
* ==============================================================================
* tspc_div6.sp  divide-by-6 start-state and ratio bench
* ==============================================================================
* The clock input of cml_div2 #2 comes from a 50 ohm source with 100 ps edges
* between the levels that cml_div2 #1 gives at the corner. Both dividers have
* the same load resistors and equal bias outputs, and a latch at DC sits
* balanced half its swing below vdd25, so the first operating point of
* cml_div2 #2 itself gives the swing.

.param fin    = 4.8e9
.param swing  = 0.2
.param state  = 0
.param bit0   = {floor(state/4)}
.param bit1   = {floor(state/2) - 2*floor(state/4)}
.param bit2   = {state - 2*floor(state/2)}
.param tforce = 2n
.csparam half = {vdd/2}
.csparam fin  = {fin}
.csparam rail = {vdd25}

* ------------------------------------------------------------------------------
* Supplies, one per block for power
* ------------------------------------------------------------------------------
vdd    vdd      0 {vdd}
vdd25  vdd25    0 {vdd25}
vc2c   vdd_c2c  0 {vdd}
vdiv6  vdd_div6 0 {vdd}
vdiv4  vdd_div4 0 {vdd}
vpfd   vdd_pfd  0 {vdd}
vlog   vdd_log  0 {vdd}
ven    en       0 {vdd}
vrst   rst      0 0

* ------------------------------------------------------------------------------
* Bias and the second CML divider
* ------------------------------------------------------------------------------
xbias  en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 0 bias

vckp   srcp 0 pulse({vdd25} {vdd25-swing} 0 100p 100p {0.5/fin-100p} {1/fin})
vckn   srcn 0 pulse({vdd25-swing} {vdd25} 0 100p 100p {0.5/fin-100p} {1/fin})
rckp   srcp ckp 50
rckn   srcn ckn 50
xdiv2  ckp ckn f2p f2n f2qp f2qn ib_div2 vdd25 0 cml_div2

* ------------------------------------------------------------------------------
* Converter, divider and their next stages
* ------------------------------------------------------------------------------
xc2c   f2p f2n ck vdd_c2c 0 cml2cmos
xdiv   ck rst fb400 vdd_div6 0 tspc_div6
xdiv4  fb400 rst clk_fb4 q0 q1 vdd_div4 0 tspc_div4
xpfd   0 fb400 0 up dn vdd_pfd 0 pfd
xwfb   fb400 0 cparasitic c=5f

* count logic inputs
xlogck clk_log clk_fb4 vdd_log 0 sg13g2_buf_1
xlogq0 log_q0  q0      vdd_log 0 sg13g2_buf_1
xlogq1 log_q1  q1      vdd_log 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Start state (bit0 bit1 bit2 = Q0 Q1 Q2)
* ------------------------------------------------------------------------------
* Small transistors write the state into the stored nodes qb0..qb2 and let go
* in a low clock phase, after which the keepers hold it. They win against
* the keepers alone, so the state is complete only once a low phase has
* passed. Held nodes (.ic) would give every state its own operating point,
* and some of those stop the bias core's npn from converging.
vhi0 hi0 0 pwl(0 {vdd} 50p {vdd} 60p {vdd*bit0} {tforce} {vdd*bit0} {tforce+10p} {vdd})
vlo0 lo0 0 pwl(0 0 50p 0 60p {vdd*bit0} {tforce} {vdd*bit0} {tforce+10p} 0)
vhi1 hi1 0 pwl(0 {vdd} 50p {vdd} 60p {vdd*bit1} {tforce} {vdd*bit1} {tforce+10p} {vdd})
vlo1 lo1 0 pwl(0 0 50p 0 60p {vdd*bit1} {tforce} {vdd*bit1} {tforce+10p} 0)
vhi2 hi2 0 pwl(0 {vdd} 50p {vdd} 60p {vdd*bit2} {tforce} {vdd*bit2} {tforce+10p} {vdd})
vlo2 lo2 0 pwl(0 0 50p 0 60p {vdd*bit2} {tforce} {vdd*bit2} {tforce+10p} 0)
xfh0 xdiv.qb0 hi0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfl0 xdiv.qb0 lo0 0   0   sg13_lv_nmos w=0.5u l=0.13u
xfh1 xdiv.qb1 hi1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfl1 xdiv.qb1 lo1 0   0   sg13_lv_nmos w=0.5u l=0.13u
xfh2 xdiv.qb2 hi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfl2 xdiv.qb2 lo2 0   0   sg13_lv_nmos w=0.5u l=0.13u

.options method=trap
* A 1 Tohm shunt on every node gives the inner stack nodes of the flip-flops
* and the bias core a DC path at the start of the search, and draws 1 pA per
* volt. Skipping the first Newton step (noopiter) fails the operating point
* at slow and -40 C, so the deck keeps the plain search.
.options rshunt=1e12

* ------------------------------------------------------------------------------
* Saved vectors
* ------------------------------------------------------------------------------
* Only the vectors the measurements read are kept. A new measurement needs its
* nodes added here.
.save v(f2p)         v(ck)          v(fb400)       v(clk_fb4)     v(q0)          v(q1)
+     i(vc2c)        i(vdiv6)       i(vdiv4)
+     v(xc2c.gp)     v(xc2c.p1)     v(xc2c.p2)     v(xc2c.p3)     v(xc2c.b)
+     v(xc2c.gn)     v(xc2c.n1)
+     v(xdiv.x0)     v(xdiv.x1)     v(xdiv.x2)     v(xdiv.y0)     v(xdiv.y1)     v(xdiv.y2)
+     v(xdiv.qb0)    v(xdiv.qb1)    v(xdiv.qb2)    v(xdiv.q0)     v(xdiv.q1)     v(xdiv.q2)
+     v(xdiv.a0)     v(xdiv.a1)     v(xdiv.a2)     v(xdiv.w0)     v(xdiv.w1)     v(xdiv.w2)
+     v(xdiv.s0)     v(xdiv.s1)     v(xdiv.s2)     v(xdiv.t0)     v(xdiv.t1)     v(xdiv.t2)
+     v(xdiv.d0)     v(xdiv.h)      v(xdiv.e)      v(xdiv.outb)
+     v(xdiv4.x0)    v(xdiv4.x1)    v(xdiv4.y0)    v(xdiv4.y1)    v(xdiv4.qb0)   v(xdiv4.qb1)
+     v(xdiv4.a0)    v(xdiv4.a1)    v(xdiv4.s0)    v(xdiv4.s1)    v(xdiv4.t0)    v(xdiv4.t1)
+     v(xdiv4.w0)    v(xdiv4.w1)    v(xdiv4.outb)

.control
set num_threads=1

* clock levels at this corner
op
let swing_v = 2*(rail - v(f2p))
alterparam swing = $&swing_v
echo "clock_swing_v = $&swing_v"
setplot const

* release time, 150 ps into a low clock phase after 0.5 ns
tran 8p 1.1n 0 8p
let ck_fall = -1
meas tran ck_fall when v(ck)=$&half fall=1 td=0.5n
set fall = "$&ck_fall"
setplot const
let release = $fall + 150e-12
if release < 0.5e-9
  let release = 0.7e-9
end
alterparam tforce = $&release

let state        = 0
let edges        = 5
let settle_max   = 0
let ratio_worst  = 6
let start_errors = 0
let missing      = 0
let power_c2c    = 0
let power_div6   = 0
let power_div4   = 0
let lv_max       = 0

while state < 8
  alterparam state = $&state
  reset

  * run to the fifth output edge
  * Only the first state reads the whole run. The others read nothing past
  * their fifth output edge from the first clock edge, so their run halts at
  * the first check, every 50 points, that has passed it. Edges are counted
  * from just after the probe time, so the count never runs ahead of the
  * measures. A halted run has the same course as a whole one up to there.
  * The stop goes after each reset, because reset clears it.
  if state > 0
    stop after 50
  end
  tran 8p 15.5n 0 8p
  while state > 0
    let points = length(time)
    let clock  = (v(ck) gt half) * (time gt release)
    let origin = vecmin(time + 1 - clock) - 10e-12
    let level  = v(fb400) gt half
    let rising = level[1,points-1] * (1 - level[0,points-2]) * (time[1,points-1] gt origin)
    if mean(rising)*(points - 1) > edges - 0.5 | time[points-1] > 15.499e-9
      break
    end
    delete all
    let stop_point = points + 50
    stop after $&stop_point
    resume
  end

  * forced state still held at the first rising clock edge
  let bit0 = floor(state/4)
  let bit1 = floor(state/2) - 2*floor(state/4)
  let bit2 = state - 2*floor(state/2)
  let ck_first = -1
  meas tran ck_first when v(ck)=$&half rise=1 td=$&release
  let probe = ck_first - 10e-12
  if ck_first < 0
    let start_errors = start_errors + 3
    let probe = 10e-12
  end
  let start0 = -1
  let start1 = -1
  let start2 = -1
  meas tran start0 find v(xdiv.q0) at=$&probe
  meas tran start1 find v(xdiv.q1) at=$&probe
  meas tran start2 find v(xdiv.q2) at=$&probe
  if abs(start0 - bit0*2*half) > half
    let start_errors = start_errors + 1
  end
  if abs(start1 - bit1*2*half) > half
    let start_errors = start_errors + 1
  end
  if abs(start2 - bit2*2*half) > half
    let start_errors = start_errors + 1
  end

  * output periods in input periods, edge by edge from the first clock edge
  let k        = 1
  let last_bad = 0
  let previous = -1
  while k <= edges
    let edge = -1
    meas tran edge when v(fb400)=$&half rise=$&k td=$&probe
    if edge < 0
      let missing = missing + 1
      let last_bad = edges
    else
      if k > 1
        let period = (edge - previous)*fin/2
        if abs(period - 6) > 0.25
          let last_bad = k - 1
        end
      end
      let previous = edge
    end
    let k = k + 1
  end
  if last_bad > settle_max
    let settle_max = last_bad
  end

  * ratio over the last output period
  let early = -1
  let early_edge = edges - 1
  meas tran early when v(fb400)=$&half rise=$&early_edge td=$&probe
  let ratio = 0
  if early > 0
    let ratio = (previous - early)*fin/2
  end
  if abs(ratio - 6) > abs(ratio_worst - 6)
    let ratio_worst = ratio
  end
  echo "state $&bit0$&bit1$&bit2  settle $&last_bad  ratio $&ratio"

  * power over whole output cycles, first state only
  if state = 0
    let i_c2c  = 1
    let i_div6 = 1
    let i_div4 = 1
    meas tran i_c2c  avg i(vc2c)  from=$&early to=$&previous
    meas tran i_div6 avg i(vdiv6) from=$&early to=$&previous
    meas tran i_div4 avg i(vdiv4) from=$&early to=$&previous
    let power_c2c  = -i_c2c*2*half*1e6
    let power_div6 = -i_div6*2*half*1e6
    let power_div4 = -i_div4*2*half*1e6
  end

  * worst voltage across a thin-oxide device, from the first clock edge of
  * the first state: node to rail, and between the nodes of one stage
  if state = 0
    foreach node ck fb400 clk_fb4 q0 q1 xc2c.gp xc2c.p1 xc2c.p2 xc2c.p3 xc2c.b xc2c.gn xc2c.n1 xdiv.x0 xdiv.x1 xdiv.x2 xdiv.y0 xdiv.y1 xdiv.y2 xdiv.qb0 xdiv.qb1 xdiv.qb2 xdiv.q0 xdiv.q1 xdiv.q2 xdiv.a0 xdiv.a1 xdiv.a2 xdiv.w0 xdiv.w1 xdiv.w2 xdiv.s0 xdiv.s1 xdiv.s2 xdiv.t0 xdiv.t1 xdiv.t2 xdiv.d0 xdiv.h xdiv.e xdiv.outb xdiv4.x0 xdiv4.x1 xdiv4.y0 xdiv4.y1 xdiv4.qb0 xdiv4.qb1 xdiv4.a0 xdiv4.a1 xdiv4.s0 xdiv4.s1 xdiv4.t0 xdiv4.t1 xdiv4.w0 xdiv4.w1 xdiv4.outb
      let top    = 9
      let bottom = -9
      meas tran top    max v($node) from=$&probe to=15.5n
      meas tran bottom min v($node) from=$&probe to=15.5n
      let worst  = (top + 2*half - bottom + abs(top - 2*half + bottom))/2
      let lv_max = (lv_max + worst + abs(lv_max - worst))/2
    end
    foreach group 0 1 2 3 4
      if $group = 0
        set stage = ( ck xdiv.d0 xdiv.a0 xdiv.x0 xdiv.y0 xdiv.w0 xdiv.s0 xdiv.t0 xdiv.qb0 xdiv.q0 xdiv.q2 xdiv.q1 xdiv.h xdiv.e )
      end
      if $group = 1
        set stage = ( ck xdiv.q0 xdiv.a1 xdiv.x1 xdiv.y1 xdiv.w1 xdiv.s1 xdiv.t1 xdiv.qb1 xdiv.q1 )
      end
      if $group = 2
        set stage = ( ck xdiv.q1 xdiv.a2 xdiv.x2 xdiv.y2 xdiv.w2 xdiv.s2 xdiv.t2 xdiv.qb2 xdiv.q2 xdiv.outb fb400 )
      end
      if $group = 3
        set stage = ( fb400 xdiv4.a0 xdiv4.x0 xdiv4.y0 xdiv4.w0 xdiv4.s0 xdiv4.t0 xdiv4.qb0 q0 xdiv4.a1 xdiv4.x1 xdiv4.y1 xdiv4.w1 xdiv4.s1 xdiv4.t1 xdiv4.qb1 q1 xdiv4.outb clk_fb4 )
      end
      if $group = 4
        set stage = ( xc2c.gp xc2c.p1 xc2c.p2 xc2c.p3 xc2c.b ck xc2c.gn xc2c.n1 )
      end
      foreach one $stage
        foreach other $stage
          let across = 9
          let difference = v($one) - v($other)
          meas tran across max difference from=$&probe to=15.5n
          let lv_max = (lv_max + across + abs(lv_max - across))/2
        end
      end
    end
  end

  let state = state + 1
end

* a state without enough edges is reported as unsettled
if missing > 0
  let settle_max = 99
end
echo "settle_cycles = $&settle_max"
echo "ratio = $&ratio_worst"
echo "start_errors = $&start_errors"
echo "power_cml2cmos_uw = $&power_c2c"
echo "power_div6_uw = $&power_div6"
echo "power_div4_uw = $&power_div4"
echo "lv_max_v = $&lv_max"
.endc
.end
