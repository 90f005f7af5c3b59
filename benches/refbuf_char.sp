refbuf characterisation into the ck_ref load
* ==============================================================================
* refbuf_char.sp  reference buffer edges, delay and current
* ==============================================================================
* The sampler switch gates are lumped into cload, which is an ideal capacitor in
* this development deck only.

.param fref=400e6 tref={1/fref} tedge=100p vpp=0.8

* ------------------------------------------------------------------------------
* Supplies and source
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vsrc  src   0  pulse(0 {vpp} 0 {tedge} {tedge} {tref/2-tedge} {tref})
rsrc  src   ref_in  50

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xbuf   ref_in  ck_ref  vdd  0  refbuf
cload  ck_ref  0  75f
xpfd   ck_ref  0  0  up  dn  vdd  0  pfd
xdiv   ck_ref  0  out4  q0  q1  vdd  0  tspc_div4

.options method=trap
.control
tran 2p 30n
meas tran rise_ps   trig v(ck_ref) val=0.24 rise=last targ v(ck_ref) val=0.96 rise=last
meas tran fall_ps   trig v(ck_ref) val=0.96 fall=last targ v(ck_ref) val=0.24 fall=last
meas tran delay     trig v(ref_in) val=0.2 rise=10 targ v(ck_ref) val=0.6 fall=10
meas tran high_avg  avg v(ck_ref) from=25n to=30n
meas tran idd_avg   avg i(vdd) from=25n to=30n
meas tran bias_avg  avg v(xbuf.bias) from=25n to=30n
let slope_trip = deriv(v(xbuf.bias))
meas tran slope_in  max slope_trip from=25n to=27.5n
let rise_ps     = rise_ps * 1e12
let fall_ps     = fall_ps * 1e12
let delay_ps    = 1e12 * (delay - 2.5e-9 * floor(delay / 2.5e-9))
let duty_pct    = 100 * high_avg / v(vdd)[0]
let idd_ua      = -idd_avg * 1e6
let slope_mv_ps = slope_in * 1e-9
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "idd_ua = $&idd_ua"
echo "bias_v = $&bias_avg"
echo "slope_mv_ps = $&slope_mv_ps"
wrdata refbuf_wave.txt v(ref_in) v(xbuf.bias) v(xbuf.mid) v(ck_ref) v(xbuf.sharp)
.endc
.end
