* ==============================================================================
* pinsampler_analog.spice  analog top level of the PLL
* ==============================================================================
* The control inputs are the logic's outputs. The logic itself is not part of
* this subcircuit yet.

.subckt pinsampler_analog ref_in out_i out_ib out_q out_qb
+ b0 b1 b2 b3 preset bias_en vco_en sspd_en fll_en fll_clr drv_en div_rst vtmon_en
+ fll_flag vt_low vt_high clk_ref4 ref_q0 ref_q1 clk_fb4 fb_q0 fb_q1 vtune
+ vdd vdd25 vss

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------
xbias    bias_en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 vss bias
xrefbuf  ref_in ck_ref vdd vss refbuf

* ------------------------------------------------------------------------------
* Sampling loop
* ------------------------------------------------------------------------------
xvco     tankp tankn vtune b0 b1 b2 b3 ib_vco vco_en vdd vdd25 vss vco
xsspd    tankp tankn ck_ref sspd_en ib_sspd vtune vdd vss sspd
xfilter  vtune preset vdd vss loopfilter
xmonitor vtune vtmon_en vt_low vt_high vdd vss vtmon

* ------------------------------------------------------------------------------
* Phase generator and output drivers
* ------------------------------------------------------------------------------
xdiv1    tankp tankn ip in qp qn ib_div1 vdd25 vss cml_div2
xdrvi    ip in out_i out_ib ib_drvi drv_en vdd25 vss cml_driver
xdrvq    qp qn out_q out_qb ib_drvq drv_en vdd25 vss cml_driver

* ------------------------------------------------------------------------------
* Feedback path of the helper and the counters
* ------------------------------------------------------------------------------
xdiv2    ip in f2p f2n f2qp f2qn ib_div2 vdd25 vss cml_div2
xdummy   qp qn d2p d2n d2qp d2qn ib_dummy vdd25 vss cml_div2
xconvert f2p f2n fb2g4 vdd vss cml2cmos
xdiv6    fb2g4 div_rst fb400 vdd vss tspc_div6
xdiv4fb  fb400 div_rst clk_fb4 fb_q0 fb_q1 vdd vss tspc_div4
xdiv4ref ck_ref vss clk_ref4 ref_q0 ref_q1 vdd vss tspc_div4
xpfd     ck_ref fb400 div_rst up dn vdd vss pfd
xhelper  up dn fll_en fll_clr vtune fll_flag ib_dz vdd vss dzpump

* ------------------------------------------------------------------------------
* Estimated wire loads of the top-level routes
* ------------------------------------------------------------------------------
xwtankp  tankp  vss cparasitic c=8f
xwtankn  tankn  vss cparasitic c=8f
xwckref  ck_ref vss cparasitic c=12f
xwip     ip     vss cparasitic c=6f
xwin     in     vss cparasitic c=6f
xwqp     qp     vss cparasitic c=6f
xwqn     qn     vss cparasitic c=6f
xwvtune  vtune  vss cparasitic c=10f
xwfb400  fb400  vss cparasitic c=5f
.ends pinsampler_analog
