feedback divider characterisation: highest input frequency, reset and power
* ==============================================================================
* div_char.sp  divider frequency sweep, development deck
* ==============================================================================
* The pulse sources stand for a CMOS clock of real edges. Each divider sees
* its load from the loop: div6 drives a tspc_div4 and a pfd input.

.param fin    = 2.4e9
.param amp    = 0.2
.param vcm    = 2.2
.param edge   = {0.2/fin}
.csparam fin  = {fin}
.csparam half = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and reset
* ------------------------------------------------------------------------------
vc2c   vdd_c2c  0 {vdd}
vdiv6  vdd_div6 0 {vdd}
vdiv6b vdd_div6b 0 {vdd}
vdiv4  vdd_div4 0 {vdd}
vload  vdd_load 0 {vdd}
vrst   rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* ------------------------------------------------------------------------------
* Chain A: CML source, cml2cmos, tspc_div6
* ------------------------------------------------------------------------------
vinp   srcp 0 sin({vcm} {amp}  {fin} 0 0 90)
vinn   srcn 0 sin({vcm} {-amp} {fin} 0 0 90)
rinp   srcp inp 50
rinn   srcn inn 50
xc2c   inp inn cka vdd_c2c 0 cml2cmos
xdiva  cka rst outa vdd_div6 0 tspc_div6
xlda   outa rst la q0a q1a vdd_load 0 tspc_div4
xpfda  0 outa 0 upa dna vdd_load 0 pfd

* ------------------------------------------------------------------------------
* Chain B: tspc_div6 from a 50 ohm CMOS clock
* ------------------------------------------------------------------------------
vckb   srcb 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin - edge} {1/fin})
rckb   srcb ckb 50
xdivb  ckb rst outb vdd_div6b 0 tspc_div6
xldb   outb rst lb q0b q1b vdd_load 0 tspc_div4
xpfdb  0 outb 0 upb dnb vdd_load 0 pfd

* ------------------------------------------------------------------------------
* Chain C: tspc_div4 from a 50 ohm CMOS clock
* ------------------------------------------------------------------------------
vckc   srcc 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin - edge} {1/fin})
rckc   srcc ckc 50
xdivc  ckc rst outc q0c q1c vdd_div4 0 tspc_div4
xldc   outc rst lc q0l q1l vdd_load 0 tspc_div4

.options method=trap

.control
let index   = 0
let fmax_a  = 0
let fmax_b  = 0
let fmax_c  = 0
let fail_a  = 0
let fail_b  = 0
let fail_c  = 0
let reset_errors = 0

while index < 6
  let f = 2.4e9 + index*1.2e9
  alterparam fin = $&f
  reset
  let step = 1/(50*f)
  let stop = 1.05n + 66/f
  tran $&step $&stop 0 $&step

  * every state bit clear at the end of reset
  meas tran r0 find v(xdiva.q0) at=0.95n
  meas tran r1 find v(xdiva.q1) at=0.95n
  meas tran r2 find v(xdiva.q2) at=0.95n
  meas tran r3 find v(q0c) at=0.95n
  meas tran r4 find v(q1c) at=0.95n
  if r0 + r1 + r2 + r3 + r4 > half
    let reset_errors = reset_errors + 1
  end

  * divide ratio over the last output periods
  let ta = -1
  let tb = -1
  meas tran ta when v(outa)=$&half rise=6
  meas tran tb when v(outa)=$&half rise=9
  let ratio_a = (tb - ta)*f/3
  let window_start = ta
  let window_stop  = tb
  if ta < 0
    let ratio_a = 0
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(outb)=$&half rise=6
  meas tran tb when v(outb)=$&half rise=9
  let ratio_b = (tb - ta)*f/3
  if ta < 0
    let ratio_b = 0
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(outc)=$&half rise=8
  meas tran tb when v(outc)=$&half rise=14
  let ratio_c = (tb - ta)*f/6
  if ta < 0
    let ratio_c = 0
  end

  * converter swing and duty
  meas tran ck_low  min v(cka) from=$&window_start to=$&window_stop
  meas tran ck_high max v(cka) from=$&window_start to=$&window_stop
  meas tran duty_high when v(cka)=$&half rise=20
  meas tran duty_fall when v(cka)=$&half fall=20
  meas tran duty_next when v(cka)=$&half rise=21
  let duty = (duty_fall - duty_high)/(duty_next - duty_high)
  if duty < 0
    meas tran duty_fall when v(cka)=$&half fall=21
    let duty = (duty_fall - duty_high)/(duty_next - duty_high)
  end

  * power over the same window
  meas tran i_c2c avg i(vc2c)  from=$&window_start to=$&window_stop
  meas tran i_d6  avg i(vdiv6b) from=$&window_start to=$&window_stop
  meas tran i_d4  avg i(vdiv4) from=$&window_start to=$&window_stop
  let p_c2c = -i_c2c*2*half*1e6
  let p_d6  = -i_d6*2*half*1e6
  let p_d4  = -i_d4*2*half*1e6

  echo "fin $&f  ratio $&ratio_a $&ratio_b $&ratio_c  ck $&ck_low $&ck_high duty $&duty  power $&p_c2c $&p_d6 $&p_d4"

  if abs(ratio_a - 6) > 0.05
    let fail_a = 1
  end
  if fail_a = 0
    let fmax_a = f/1e9
  end
  if abs(ratio_b - 6) > 0.05
    let fail_b = 1
  end
  if fail_b = 0
    let fmax_b = f/1e9
  end
  if abs(ratio_c - 4) > 0.05
    let fail_c = 1
  end
  if fail_c = 0
    let fmax_c = f/1e9
  end
  let index = index + 1
  if fail_a + fail_b + fail_c = 3
    let index = 6
  end
end

echo "fmax_cml2cmos_div6_ghz = $&fmax_a"
echo "fmax_div6_ghz = $&fmax_b"
echo "fmax_div4_ghz = $&fmax_c"
echo "reset_errors = $&reset_errors"
.endc
.end
