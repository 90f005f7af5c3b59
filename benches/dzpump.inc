* ==============================================================================
* dzpump.inc  helper dead-zone and kick deck, both sides
* ==============================================================================
* The pump is enabled through the operating point, so its bias and idle
* steering are settled before the first edge. The pfd lets go of its reset
* before the ck_ref edge at 2.05 ns, and that cycle arms the replica flip-flops
* in dzpump. The next cycle, with its ck_ref edge at 4.55 ns, is the one
* measured.
*
* The feedback clock and the reset of the feedback dividers move together with
* the offset, so tspc_div6 always leaves reset at the same clock edge and its
* output edge moves by exactly the offset.
*
* The sampler's pump output sits on its own 0.6 V source, so the measured
* charge is the helper's alone.

.include spice/coil.spice

.param tref   = 2.5n
.param tck    = {tref/6}
.param tedge  = 100p
.param vamp   = 0.4
.param tstart = 0.6n
.param trel   = 0.64n
.param offset = 0
.csparam half = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
vss     vss     0  0
vdd     vdd     0  {vdd}
vdd25   vdd25   0  {vdd25}
vbiasen bias_en 0  {vdd}
vfllen  fll_en  0  {vdd}
vfllclr fll_clr 0  0
vsspden sspd_en 0  0
vtune   vtune   0  0.6
vtsspd  vt_sspd 0  0.6
vrst    rst     0  pulse({vdd} 0 1n {tedge} {tedge} 1 2)

* ------------------------------------------------------------------------------
* Reference through 50 ohm
* ------------------------------------------------------------------------------
* The series step puts the operating point at the mean of the square wave, so
* the input coupling of refbuf starts charged.
vref    ref_a   0        pulse({-vamp} {vamp} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vrefm   ref_a   ref_src  pulse({-vamp} 0 0 10p 10p 1 2)
rref    ref_src ref_in   50

* ------------------------------------------------------------------------------
* Feedback clock and divider reset, shifted by the offset
* ------------------------------------------------------------------------------
vfbck   fbck_src 0       pulse(0 {vdd} {trel+0.75*tck+offset} {tedge} {tedge} {tck/2-tedge} {tck})
rfbck   fbck_src fb_ck   50
vdivrst div_rst  0       pulse({vdd} 0 {trel+offset} {tedge} {tedge} 1 2)

* ------------------------------------------------------------------------------
* Blocks as in the top level
* ------------------------------------------------------------------------------
xbias   bias_en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 vss bias
xrefbuf ref_in  ck_ref  vdd vss refbuf
xcoil   tankp   tankn   vdd25 coil
xsspd   tankp   tankn   ck_ref sspd_en ib_sspd vt_sspd vdd vss sspd
xdiv4r  ck_ref  vss     clk_ref4 ref_q0 ref_q1 vdd vss tspc_div4
xdiv6   fb_ck   div_rst fb400 vdd vss tspc_div6
xdiv4f  fb400   div_rst clk_fb4 fb_q0 fb_q1 vdd vss tspc_div4
xpfd    ck_ref  fb400   rst up dn vdd vss pfd
xdz     up      dn      fll_en fll_clr vtune flag ib_dz vdd vss dzpump

* ------------------------------------------------------------------------------
* Top-level wire loads
* ------------------------------------------------------------------------------
xwtankp tankp   vss     cparasitic c=8f
xwtankn tankn   vss     cparasitic c=8f
xwckref ck_ref  vss     cparasitic c=12f
xwfb400 fb400   vss     cparasitic c=5f

.options method=trap
* The first plain Newton step returns NaN at ff and -40 C in decks that hold
* the bias core and the pfd, and no stepping method recovers from it, so that
* step is skipped.
.options noopiter

.control
set num_threads=1
let tref   = 2.5e-9
let t1     = 4.05e-9
let t2     = t1 + tref
let tstop  = t2 + 50e-12
let qmin   = 2e-15
let step   = 8e-12
let span   = 500e-12
let failed = 0

* ------------------------------------------------------------------------------
* Bisection on the deck's side
* ------------------------------------------------------------------------------
* Every transient leaves its plot, so loop state is kept in the const plot and
* each result is carried over in a shell variable. The offset moves the source
* of the feedback clock, and the figure is the edge spacing measured at ck_ref
* and fb400, so the delay of the feedback path drops out.
*
* The first trial, at the widest spacing, also gives the switch kick: the
* charge of the pulse less its mean current times its width at half that
* current, which is what the switches add at their edges whatever the width.
let lo = 0
let hi = span
let hi_spacing = 0
let trial = hi
let probe = 1
while probe > 0
  let offset_now = side*trial
  alterparam offset = $&offset_now
  reset
  tran 5p $&tstop
  let ipump  = side*i(vtune)
  let qcycle = 1
  let tref_edge = -1
  let tfb_edge  = -1
  meas tran qcycle integ ipump from=$&t1 to=$&t2
  meas tran tref_edge when v(ck_ref)=$&half rise=1 from=$&t1 to=$&t2
  let fb_from = tref_edge - span - 0.2e-9
  let fb_to   = tref_edge + span + 0.2e-9
  meas tran tfb_edge  when v(fb400)=$&half rise=1 from=$&fb_from to=$&fb_to
  let spacing = tfb_edge - tref_edge
  let bad = 0
  if qcycle = 1 or tref_edge < 0 or tfb_edge < 0
    let bad = 1
  end
  let kick = 0
  if trial = span
    let ipeak = 0
    let ta    = -1
    let tb    = -1
    let iflat = 0
    let tr    = -1
    let tf    = -1
    meas tran ipeak max ipump from=$&t1 to=$&t2
    let level = ipeak/2
    meas tran ta when ipump=$&level rise=1 from=$&t1 to=$&t2
    meas tran tb when ipump=$&level fall=1 from=$&ta to=$&t2
    let tc = ta + (tb - ta)/4
    let td = tb - (tb - ta)/4
    meas tran iflat avg ipump from=$&tc to=$&td
    let level = iflat/2
    meas tran tr when ipump=$&level rise=1 from=$&t1 to=$&t2
    meas tran tf when ipump=$&level fall=1 from=$&tr to=$&t2
    let kick = qcycle - iflat*(tf - tr)
    if ta < 0 or tb < 0 or tr < 0 or tf < 0 or iflat <= 0
      let bad = 1
    end
    let flat_ua  = iflat*1e6
    let width_ps = (tf - tr)*1e12
    echo "pump $&flat_ua uA for $&width_ps ps"
  end
  set qtext = "$&qcycle"
  set stext = "$&spacing"
  set ktext = "$&kick"
  set btext = "$&bad"
  setplot const
  destroy all
  let q = $qtext
  let spacing = $stext
  if $btext = 1
    echo "error: a measurement failed at offset $&offset_now"
    let failed = 1
  end
  let spacing_ps = spacing*1e12
  let charge_fc  = q*1e15
  echo "edge spacing $&spacing_ps ps, charge $&charge_fc fC"
  if trial = span
    let kick_side = $ktext
    let hi_spacing = spacing
    if q < qmin
      echo "error: no pump charge at the widest spacing"
      let failed = 1
    end
  else
    if q > qmin
      let hi = trial
      let hi_spacing = spacing
    else
      let lo = trial
    end
  end
  let trial = (lo + hi)/2
  if hi - lo <= step
    let probe = 0
  end
end
let result = abs(hi_spacing)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let deadzone_ps = result*1e12
let kick_fc     = abs(kick_side)*1e15
if failed = 0
  echo "deadzone_ps = $&deadzone_ps"
  echo "kick_fc = $&kick_fc"
end
.endc
