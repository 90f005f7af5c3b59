Power of the bias, reference, sampler, filter, monitor and helper blocks in lock
* ==============================================================================
* power.sp  supply power of the small blocks in lock
* ==============================================================================
* The blocks sit as in the analog top level, each on its own supply sources.
* The sampler has its own source-free tank, whose coil centre tap gives both
* pins the tank's DC level, so its pump sees the zero input of lock.
* The VCO core and the five CML blocks are here only as the loads of the bias
* block. The VCO core is powered with its tank pins on the tank's DC level, so
* it draws its lock bias without running. The CML blocks sit unpowered with
* their inputs at ground, because with DC clocks a powered divider runs free
* at several GHz and sets the time step of the whole run. Each bias output
* still sinks into the block's own reference diode to ground, which takes the
* same current either way.

.include spice/coil.spice

.param fref   = 400e6
.param tedge  = 100p
.param vrefpp = 0.8
.param vt     = 0.4
.param code   = 8
.param tfb    = 1.395n
.param trel   = 300p
.options method=trap rshunt=1e9

.csparam tstart = 2.5n
.csparam cycles = 2
.csparam fref   = {fref}

* ------------------------------------------------------------------------------
* Supplies of the measured blocks
* ------------------------------------------------------------------------------
vss       vss        0 0
vbias     vdd_bias   0 {vdd}
vbias25   vdd25_bias 0 {vdd25}
vrefbuf   vdd_refbuf 0 {vdd}
vsspd     vdd_sspd   0 {vdd}
vfilter   vdd_filter 0 {vdd}
vvtmon    vdd_vtmon  0 {vdd}
vpfd      vdd_pfd    0 {vdd}
vdzpump   vdd_dz     0 {vdd}

* ------------------------------------------------------------------------------
* Supplies of the loads, and the logic's outputs in lock
* ------------------------------------------------------------------------------
vload     vdd_load   0 {vdd}
vload25   vdd25_load 0 {vdd25}
von       on         0 {vdd}
voff      off        0 0
vb0       b0         0 {vdd*(code-2*floor(code/2))}
vb1       b1         0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2       b2         0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3       b3         0 {vdd*floor(code/8)}

* ------------------------------------------------------------------------------
* Reference, feedback clock and divider reset through 50 ohm
* ------------------------------------------------------------------------------
* The series step holds the reference at its mean level through the operating
* point, so the input coupling of refbuf starts charged.
vref      ref_a      0       pulse(0 {vrefpp} 0 {tedge} {tedge} {0.5/fref-tedge} {1/fref})
vrefstep  ref_a      ref_src pulse({-vrefpp/2} 0 0 10p 10p 1 2)
rref      ref_src    ref_in  50
* The feedback clock rises with ck_ref at tt, and ck_ref rises after the
* falling edge of the reference.
vfb       fb_src     0       pulse(0 {vdd} {tfb} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
rfb       fb_src     fb400   50

* The pfd and the feedback divider hold their dynamic nodes only while
* clocked, so the operating point is taken with them in reset and the reset
* falls early in the first reference cycle.
vrst      rst_src    0       pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
rrst      rst_src    div_rst 50

* ------------------------------------------------------------------------------
* Measured blocks
* ------------------------------------------------------------------------------
xbias     on ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd_bias vdd25_bias vss bias
xrefbuf   ref_in ck_ref vdd_refbuf vss refbuf
xsspd     tankp tankn ck_ref on ib_sspd vtune vdd_sspd vss sspd
xfilter   vtune off vdd_filter vss loopfilter
xmonitor  vtune on vt_low vt_high vdd_vtmon vss vtmon
xpfd      ck_ref fb400 div_rst up dn vdd_pfd vss pfd
xhelper   up dn off on vtune fll_flag ib_dz vdd_dz vss dzpump

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xcoil     tankp tankn vdd25_load coil
xvcocore  vdd25_load vdd25_load vtune b0 b1 b2 b3 ib_vco on vdd_load vdd25_load vss vcocore
xdiv1     vss vss ip in qp qn ib_div1 vss vss cml_div2
xdrvi     ip in out_i out_ib ib_drvi on vss vss cml_driver
xdrvq     qp qn out_q out_qb ib_drvq on vss vss cml_driver
xdiv2     ip in f2p f2n f2qp f2qn ib_div2 vss vss cml_div2
xdummy    qp qn d2p d2n d2qp d2qn ib_dummy vss vss cml_div2
xdiv4ref  ck_ref off clk_ref4 ref_q0 ref_q1 vdd_load vss tspc_div4
xdiv4fb   fb400 div_rst clk_fb4 fb_q0 fb_q1 vdd_load vss tspc_div4
xloglow   log_low  vt_low   vdd_load vss sg13g2_buf_1
xloghigh  log_high vt_high  vdd_load vss sg13g2_buf_1
xlogflag  log_flag fll_flag vdd_load vss sg13g2_buf_1

* top-level wire loads
xwtankp   tankp  vss cparasitic c=8f
xwtankn   tankn  vss cparasitic c=8f
xwckref   ck_ref vss cparasitic c=12f
xwvtune   vtune  vss cparasitic c=10f
xwfb400   fb400  vss cparasitic c=5f

* Vtune is held at its lock level through the operating point only.
.ic v(vtune)={vt}

.control
set num_threads=1
let tstop = tstart + cycles/fref
tran 5p $&tstop 0 10p
rusage time

* ------------------------------------------------------------------------------
* Timing of the two pfd clocks
* ------------------------------------------------------------------------------
let half     = v(vdd_load)[0]/2
let ref_rise = -1
let fb_rise  = -1
meas tran ref_rise when v(ck_ref)=$&half rise=1 td=$&tstart
meas tran fb_rise  when v(fb400)=$&half  rise=1 td=$&tstart
if ref_rise <= tstart or fb_rise <= tstart
  echo "error: no clock edge at the pfd"
  quit 1
end
let pfd_skew_ps = (fb_rise - ref_rise)*1e12
echo "pfd_skew_ps = $&pfd_skew_ps"

* ------------------------------------------------------------------------------
* Power over whole reference cycles
* ------------------------------------------------------------------------------
* A supply that delivers power carries a negative current, and rshunt alone
* draws a nanoampere from every source. A failed meas keeps the positive
* sentinel or returns zero, so either marks it.
let failed      = 0
let power_vdd   = 0
let rail        = v(vdd_bias)[0]
let rail25      = v(vdd25_bias)[0]
set supplies = ( bias refbuf sspd filter vtmon pfd dzpump )
foreach s $supplies
  let current = 1
  meas tran current avg i(v$s) from=$&tstart to=$&tstop
  if current >= 0
    let failed = failed + 1
  end
  let power_{$s} = -current*rail*1e3
  let power_vdd  = power_vdd + power_{$s}
end
let current = 1
meas tran current avg i(vbias25) from=$&tstart to=$&tstop
if current >= 0
  let failed = failed + 1
end
let power_vdd25 = -current*rail25*1e3
if failed > 0
  echo "error: $&failed power measurements failed"
  quit 1
end

let power_bias_vdd     = power_bias
let power_bias         = power_bias + power_vdd25
let power_small_analog = power_bias + power_refbuf + power_sspd
let power_small_logic  = power_pfd + power_dzpump + power_vtmon
echo "power_bias_mw = $&power_bias"
echo "power_bias_vdd_mw = $&power_bias_vdd"
echo "power_refbuf_mw = $&power_refbuf"
echo "power_sspd_mw = $&power_sspd"
echo "power_loopfilter_mw = $&power_filter"
echo "power_vtmon_mw = $&power_vtmon"
echo "power_pfd_mw = $&power_pfd"
echo "power_dzpump_mw = $&power_dzpump"
echo "power_vdd_mw = $&power_vdd"
echo "power_vdd25_mw = $&power_vdd25"
echo "power_bias_refbuf_sspd_mw = $&power_small_analog"
echo "power_pfd_dzpump_vtmon_mw = $&power_small_logic"
.endc
.end
