* ==============================================================================
* dzpump_blocks.inc  helper, its detector and their drivers
* ==============================================================================
* The pump is enabled through the operating point, so its bias and idle
* steering are settled before the first edge. The pfd lets go of its reset
* before the ck_ref edge at 2.05 ns, and that cycle arms the replica flip-flops
* in dzpump.
*
* The feedback clock and the reset of the feedback dividers move together with
* the offset, so tspc_div6 always leaves reset at the same clock edge and its
* output edge moves by exactly the offset.
*
* The sampler's pump output sits on its own 0.6 V source, so the measured
* charge is the helper's alone.
* The deck that includes this file drives fll_clr.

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

