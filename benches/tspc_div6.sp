tspc_div6 from all eight start states, clocked by cml2cmos at 2.4 GHz
* ==============================================================================
* tspc_div6.sp  divide-by-6 start-state and ratio bench
* ==============================================================================

.param fin    = 2.4e9
.param amp    = 0.2
.param vcm    = 2.2
.param state  = 0
.param bit0   = {floor(state/4)}
.param bit1   = {floor(state/2) - 2*floor(state/4)}
.param bit2   = {state - 2*floor(state/2)}
.csparam fin  = {fin}
.csparam half = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies, one per block for power
* ------------------------------------------------------------------------------
vc2c   vdd_c2c  0 {vdd}
vdiv6  vdd_div6 0 {vdd}
vdiv4  vdd_div4 0 {vdd}
vpfd   vdd_pfd  0 {vdd}
vrst   rst      0 0

* ------------------------------------------------------------------------------
* 2.4 GHz from divider #2, through 50 ohm per side
* ------------------------------------------------------------------------------
* The phase of 90 degrees starts the clock in its low half, so the forced
* state is held until the first rising edge.
vinp   srcp 0 sin({vcm} {amp}  {fin} 0 0 90)
vinn   srcn 0 sin({vcm} {-amp} {fin} 0 0 90)
rinp   srcp inp 50
rinn   srcn inn 50

* ------------------------------------------------------------------------------
* Converter, divider and its loads
* ------------------------------------------------------------------------------
xc2c   inp inn ck vdd_c2c 0 cml2cmos
xdiv   ck rst fb400 vdd_div6 0 tspc_div6
xdiv4  fb400 rst clk_fb4 q0 q1 vdd_div4 0 tspc_div4
xpfd   0 fb400 0 up dn vdd_pfd 0 pfd

* ------------------------------------------------------------------------------
* Start state (bit0 bit1 bit2 = Q0 Q1 Q2) and a low clock
* ------------------------------------------------------------------------------
.ic v(xdiv.q0)={vdd*bit0} v(xdiv.qb0)={vdd*(1-bit0)}
.ic v(xdiv.q1)={vdd*bit1} v(xdiv.qb1)={vdd*(1-bit1)}
.ic v(xdiv.q2)={vdd*bit2} v(xdiv.qb2)={vdd*(1-bit2)}
.ic v(xc2c.bp)=0 v(xc2c.cp)={vdd} v(ck)=0
.ic v(xc2c.bn)={vdd} v(xc2c.cn)=0 v(xc2c.outd)={vdd}

.options method=trap

.control
let state        = 0
let edges        = 10
let settle_max   = 0
let ratio_worst  = 6
let start_errors = 0
let missing      = 0
let power_c2c    = 0
let power_div6   = 0
let power_div4   = 0

while state < 8
  alterparam state = $&state
  reset
  tran 8p 28n 0 8p

  * forced state still held before the first rising clock edge
  let bit0 = floor(state/4)
  let bit1 = floor(state/2) - 2*floor(state/4)
  let bit2 = state - 2*floor(state/2)
  meas tran start0 find v(xdiv.q0) at=150p
  meas tran start1 find v(xdiv.q1) at=150p
  meas tran start2 find v(xdiv.q2) at=150p
  if abs(start0 - bit0*2*half) > half
    let start_errors = start_errors + 1
  end
  if abs(start1 - bit1*2*half) > half
    let start_errors = start_errors + 1
  end
  if abs(start2 - bit2*2*half) > half
    let start_errors = start_errors + 1
  end

  * output periods in input periods, edge by edge
  let k        = 1
  let last_bad = 0
  let previous = -1
  let first    = -1
  while k <= edges
    let edge = -1
    meas tran edge when v(fb400)=$&half rise=$&k
    if edge < 0
      let missing = missing + 1
      let last_bad = edges
    else
      if k = 1
        let first = edge
      end
      if k > 1
        let period = (edge - previous)*fin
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

  * ratio over the last four output periods
  let early = -1
  let early_edge = edges - 4
  meas tran early when v(fb400)=$&half rise=$&early_edge
  let ratio = 0
  if early > 0
    let ratio = (previous - early)*fin/4
  end
  if abs(ratio - 6) > abs(ratio_worst - 6)
    let ratio_worst = ratio
  end
  echo "state $&bit0$&bit1$&bit2  settle $&last_bad  ratio $&ratio"

  * power over whole output cycles, from the first state only
  if state = 0
    meas tran i_c2c  avg i(vc2c)  from=$&early to=$&previous
    meas tran i_div6 avg i(vdiv6) from=$&early to=$&previous
    meas tran i_div4 avg i(vdiv4) from=$&early to=$&previous
    let power_c2c  = -i_c2c*2*half*1e6
    let power_div6 = -i_div6*2*half*1e6
    let power_div4 = -i_div4*2*half*1e6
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
.endc
.end
