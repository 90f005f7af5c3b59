leakage standby leakage of every block on vtune
* ==============================================================================
* leakage.sp  standby leakage into vtune, block by block
* ==============================================================================
* Sign convention: a positive figure is current that a block drives into the
* vtune node, so it charges Vtune upward. Each block's vtune pin sits on its
* own 0 V source from the common node.

.include spice/vco.spice

* ------------------------------------------------------------------------------
* Supplies and standby controls
* ------------------------------------------------------------------------------
* Standby keeps the band and the bias. The VCO, both pumps, the monitor and the
* preset are off, and the pfd is held in reset.
vss     vss      0  0
vdd     vdd      0  {vdd}
vdd25   vdd25    0  {vdd25}
vbiasen bias_en  0  {vdd}
vvcoen  vco_en   0  0
vsspden sspd_en  0  0
vfllen  fll_en   0  0
vfllclr fll_clr  0  {vdd}
vpreset preset   0  0
vmonen  vtmon_en 0  0
vdivrst div_rst  0  {vdd}
vb0     b0       0  0
vb1     b1       0  0
vb2     b2       0  0
vb3     b3       0  {vdd}

* ------------------------------------------------------------------------------
* Reference and feedback held low
* ------------------------------------------------------------------------------
* The pump's off switches see the same voltages in either clock phase, so the
* reference is held still. The feedback input of the pfd sits low, as the
* divider held in reset leaves it.
vref    ref_src  0  0
rref    ref_src  ref_in 50
vfb     fb_src   0  0
rfb     fb_src   fb400  50

* ------------------------------------------------------------------------------
* Common Vtune and one ammeter per block
* ------------------------------------------------------------------------------
vtune   vtune     0  0.6
vasspd  vtune     vt_sspd    0
vafilt  vtune     vt_filter  0
vadz    vtune     vt_dzpump  0
vamon   vtune     vt_vtmon   0
vavco   vtune     vt_vco     0

* ------------------------------------------------------------------------------
* Blocks in their standby state
* ------------------------------------------------------------------------------
xbias   bias_en ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd vdd25 vss bias
xrefbuf ref_in  ck_ref vdd vss refbuf
xvco    tankp   tankn  vt_vco b0 b1 b2 b3 ib_vco vco_en vdd vdd25 vss vco
xsspd   tankp   tankn  ck_ref sspd_en ib_sspd vt_sspd vdd vss sspd
xfilter vt_filter preset vdd vss loopfilter
xmon    vt_vtmon vtmon_en vt_low vt_high vdd vss vtmon
xpfd    ck_ref  fb400  div_rst up dn vdd vss pfd
xhelper up      dn     fll_en fll_clr vt_dzpump fll_flag ib_dz vdd vss dzpump

* With the whole standby deck at 105 C every stepping method failed at the bias
* block's npn, so the helper's logic and the pfd start from the levels that
* en low and div_rst hold them at.
.nodeset v(up)=0 v(dn)=0 v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd}
.nodeset v(xpfd.both)=0 v(xpfd.both_late)=0 v(xpfd.reset_n)=0
.nodeset v(xhelper.en_n)={vdd} v(xhelper.clr_n)=0 v(xhelper.fire)=0
.nodeset v(xhelper.up_sharp)=0 v(xhelper.up_r1)=0 v(xhelper.up_r3)=0 v(xhelper.up_reset_n)=0
.nodeset v(xhelper.up_delay)=0 v(xhelper.up_clock)=0 v(xhelper.up_q_n)={vdd} v(xhelper.up_drive)=0
.nodeset v(xhelper.up_win)=0 v(xhelper.up_late)={vdd} v(xhelper.up_fire_n)={vdd} v(xhelper.up_fire)=0
.nodeset v(xhelper.up_on_n)={vdd} v(xhelper.up_on)=0 v(xhelper.up_comp)={vdd} v(xhelper.n_run)=0
.nodeset v(xhelper.dn_sharp)=0 v(xhelper.dn_r1)=0 v(xhelper.dn_r3)=0 v(xhelper.dn_reset_n)=0
.nodeset v(xhelper.dn_delay)=0 v(xhelper.dn_clock)=0 v(xhelper.dn_q_n)={vdd} v(xhelper.dn_drive)=0
.nodeset v(xhelper.dn_win)=0 v(xhelper.dn_late)={vdd} v(xhelper.dn_fire_n)={vdd} v(xhelper.dn_on)=0
.nodeset v(xhelper.dn_on_n)={vdd} v(xhelper.dn_comp)=0 v(xhelper.p_run_n)={vdd}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Currents at Vtune 0.2, 0.6 and 1.0 V
* ------------------------------------------------------------------------------
dc vtune 0.2 1.0 0.4
let points = 0
let points = length(v(vtune))
if points <> 3
  echo "error: the standby sweep did not reach all three Vtune levels"
  quit 1
end
let levels = v(vtune)
let sspd   = -i(vasspd)*1e9
let filter = -i(vafilt)*1e9
let dzpump = -i(vadz)*1e9
let vtmon  = -i(vamon)*1e9
let vco    = -i(vavco)*1e9

* ------------------------------------------------------------------------------
* Worst level of each block and of the total
* ------------------------------------------------------------------------------
let total = sspd + filter + dzpump + vtmon + vco
let leak_sspd_na   = sspd[0]
let leak_filter_na = filter[0]
let leak_dzpump_na = dzpump[0]
let leak_vtmon_na  = vtmon[0]
let leak_vco_na    = vco[0]
let vtune_leak_na  = abs(total[0])
let k = 0
while k < 3
  let level = levels[k]
  let value = total[k]
  echo "at Vtune $&level V the blocks leak $&value nA in all"
  if abs(sspd[k]) > abs(leak_sspd_na)
    let leak_sspd_na = sspd[k]
  end
  if abs(filter[k]) > abs(leak_filter_na)
    let leak_filter_na = filter[k]
  end
  if abs(dzpump[k]) > abs(leak_dzpump_na)
    let leak_dzpump_na = dzpump[k]
  end
  if abs(vtmon[k]) > abs(leak_vtmon_na)
    let leak_vtmon_na = vtmon[k]
  end
  if abs(vco[k]) > abs(leak_vco_na)
    let leak_vco_na = vco[k]
  end
  if abs(total[k]) > vtune_leak_na
    let vtune_leak_na = abs(total[k])
  end
  let k = k + 1
end
echo "leak_sspd_na = $&leak_sspd_na"
echo "leak_filter_na = $&leak_filter_na"
echo "leak_dzpump_na = $&leak_dzpump_na"
echo "leak_vtmon_na = $&leak_vtmon_na"
echo "leak_vco_na = $&leak_vco_na"
echo "vtune_leak_na = $&vtune_leak_na"
.endc
.end
