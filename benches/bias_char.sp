bias_char: bias output currents, compliance and start-up; vtmon thresholds and kickback
* ==============================================================================
* bias_char.sp  bias and vtmon characterisation at one corner
* ==============================================================================
* Ideal sources stand in for the supplies, the logic enables and the Vtune
* driver. The receiving blocks are replaced by their diode loads.

* ------------------------------------------------------------------------------
* Supplies, one set per block so each current is read alone
* ------------------------------------------------------------------------------
Vdd_b    vdd_b    0  {vdd}
Vdd25_b  vdd25_b  0  {vdd25}
Vdd_m    vdd_m    0  {vdd}
Vdd_s    vdd_s    0  {vdd}

* ------------------------------------------------------------------------------
* bias with diode loads
* ------------------------------------------------------------------------------
* en is high for DC analyses and starts the bias at 1 us in transient
Ven_b  en_b  0  dc {vdd}  pwl(0 0  1u 0  1.1u {vdd}  150u {vdd}  150.1u 0)

Xbias  en_b ib_vco ib_div1 ib_div2 ib_drvi ib_drvq ib_sspd ib_dz ib_dummy vdd_b vdd25_b 0  bias

Vm_vco   ib_vco   d_vco   0
Vm_div2  ib_div2  d_div2  0
Vm_drvi  ib_drvi  d_drvi  0
Vm_drvq  ib_drvq  d_drvq  0
Vm_dum   ib_dummy d_dum    0
Vm_sspd  ib_sspd  d_sspd  0
XQvco   d_vco   d_vco   0 0  npn13G2 Nx=1
XMdiv2  d_div2  d_div2  0 0  sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XMdrvi  d_drvi  d_drvi  0 0  sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMdrvq  d_drvq  d_drvq  0 0  sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMdum   d_dum   d_dum   0 0  sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XMsspd  d_sspd  d_sspd  0 0  sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* ib_div1 and ib_dz drive swept sources for compliance, and diode voltages otherwise
Vsw25  ib_div1  0  0.95
Vsw12  ib_dz    0  0.55

* ------------------------------------------------------------------------------
* vtmon on a slow ramp through the loop-filter resistance
* ------------------------------------------------------------------------------
* 5 kohm and 0.8 pF are R1 and C2 of the loop filter, with C1 taken as the source
Ven_m   en_m  0  dc {vdd}  pwl(0 {vdd}  200u {vdd}  200.1u 0)
Vramp   vramp 0  pwl(0 0  100u 1.2  200u 0)
Rfilt   vramp vtune  5k
Cfilt   vtune 0      0.8p
Xmon    vtune en_m low high vdd_m 0  vtmon
* the same network without vtmon gives the lag, so kickback is read as the difference
Rref    vramp vref  5k
Cref    vref  0     0.8p
Cl_low  low   0  10f
Cl_high high  0  10f

* step response from mid-range to each side
Vstep   vstep 0  pwl(0 0.6  20u 0.6  20.01u 1.1  60u 1.1  60.01u 0.6  100u 0.6  100.01u 0.1  140u 0.1  140.01u 0.6)
Rstep   vstep vts  5k
Cstep   vts   0    0.8p
Xmon2   vts  vdd_s lows highs vdd_s 0  vtmon

.options method=trap

.control
set num_threads=1
set wr_singlescale
* ---------------- bias operating point ----------------
op
let i_vco  = i(vm_vco)*1e6
let i_div1 = i(vsw25)*1e6
let i_div2 = i(vm_div2)*1e6
let i_drvi = i(vm_drvi)*1e6
let i_drvq = i(vm_drvq)*1e6
let i_dum  = i(vm_dum)*1e6
let i_sspd = i(vm_sspd)*1e6
let i_dz   = i(vsw12)*1e6
let p_supply = -i(vdd_b)*v(vdd_b) - i(vdd25_b)*v(vdd25_b)
let i_out25  = i(vm_vco) + i(vsw25) + i(vm_div2) + i(vm_drvi) + i(vm_drvq) + i(vm_dum)
let i_out12  = i(vm_sspd) + i(vsw12)
let p_all    = p_supply*1e3
let p_own    = (p_supply - i_out25*v(vdd25_b) - i_out12*v(vdd_b))*1e3
let pin_vco  = v(d_vco)
let pin_sspd = v(d_sspd)
echo "ib_vco_ua = $&i_vco"
echo "ib_div1_ua = $&i_div1"
echo "ib_div2_ua = $&i_div2"
echo "ib_drvi_ua = $&i_drvi"
echo "ib_drvq_ua = $&i_drvq"
echo "ib_dummy_ua = $&i_dum"
echo "ib_sspd_ua = $&i_sspd"
echo "ib_dz_ua = $&i_dz"
echo "pin_npn_v = $&pin_vco"
echo "pin_nmos_v = $&pin_sspd"
echo "bias_own_power_mw = $&p_own"
echo "bias_total_power_mw = $&p_all"
let vce_q1 = v(xbias.qb)
let vce_q2 = v(xbias.c2)-v(xbias.e2)
let vbc_q2 = v(xbias.qb)-v(xbias.c2)
let vce_q4 = v(xbias.d1)-v(xbias.qb)
let vce_q5 = v(xbias.nc)-v(xbias.ec)
let vbc_q5 = v(xbias.dx)-v(xbias.nc)
echo "vce_q1_v = $&vce_q1"
echo "vce_q2_v = $&vce_q2"
echo "vbc_q2_v = $&vbc_q2"
echo "vce_q4_v = $&vce_q4"
echo "vce_q5_v = $&vce_q5"
echo "vbc_q5_v = $&vbc_q5"

* ---------------- currents against temperature ----------------
* swept downward from the hot end, because the cold-end operating point alone
* does not always converge at the slow process corner
dc temp 105 -40 -5
meas dc ivco_m40  find i(vm_vco)  at=-40
meas dc ivco_25   find i(vm_vco)  at=25
meas dc ivco_105  find i(vm_vco)  at=105
meas dc isspd_m40 find i(vm_sspd) at=-40
meas dc isspd_25  find i(vm_sspd) at=25
meas dc isspd_105 find i(vm_sspd) at=105
* the CML outputs sum a PTAT and a Vbe/R share, so they stay flat
meas dc idiv2_m40 find i(vm_div2) at=-40
meas dc idiv2_25  find i(vm_div2) at=25
meas dc idiv2_105 find i(vm_div2) at=105
let cml_spread_pct = 100 * (vecmax(i(vm_div2)) - vecmin(i(vm_div2))) / idiv2_25
echo "cml_spread_pct = $&cml_spread_pct"
let vbc5t = v(xbias.dx)-v(xbias.nc)
let vbc5max = vecmax(vbc5t)
echo "vbc_q5_max_over_temp_v = $&vbc5max"
let vce2t = v(xbias.c2)-v(xbias.e2)
let vbc2t = v(xbias.qb)-v(xbias.c2)
let vce2min = vecmin(vce2t)
let vce2max = vecmax(vce2t)
let vbc2max = vecmax(vbc2t)
echo "vce_q2_min_over_temp_v = $&vce2min"
echo "vce_q2_max_over_temp_v = $&vce2max"
echo "vbc_q2_max_over_temp_v = $&vbc2max"
wrdata temp_sweep.txt i(vm_vco) i(vm_sspd)

* ---------------- output compliance ----------------
dc vsw25 0 2.3 0.01
meas dc idiv1_ref find i(vsw25) at=0.9
let lim25 = 0.98*idiv1_ref
meas dc comp25_v when i(vsw25)=lim25 fall=last
meas dc idiv1_08 find i(vsw25) at=0.8
meas dc idiv1_10 find i(vsw25) at=1.0
let rout25 = 0.2/(idiv1_08-idiv1_10)/1e6
echo "rout_npn_outputs_mohm = $&rout25"
wrdata comp25.txt i(vsw25)
dc vsw12 0 1.1 0.005
meas dc idz_ref find i(vsw12) at=0.55
let lim12 = 0.98*idz_ref
meas dc comp12_v when i(vsw12)=lim12 fall=last
meas dc idz_04 find i(vsw12) at=0.4
meas dc idz_07 find i(vsw12) at=0.7
let rout12 = 0.3/(idz_04-idz_07)/1e6
echo "rout_nmos_outputs_mohm = $&rout12"
wrdata comp12.txt i(vsw12)

* ---------------- transient ----------------
tran 20n 210u 0 20n
* bias start-up and shut-down
meas tran ivco_fin  find i(vm_vco)  at=140u
meas tran isspd_fin find i(vm_sspd) at=140u
let ivco_90  = 0.9*ivco_fin
let isspd_90 = 0.9*isspd_fin
meas tran t_vco_on  when i(vm_vco)=ivco_90   rise=1
meas tran t_sspd_on when i(vm_sspd)=isspd_90 rise=1
meas tran ivco_off  find i(vm_vco)  at=160u
meas tran isspd_off find i(vm_sspd) at=160u
meas tran idd25_off find i(vdd25_b) at=160u
meas tran idd_off   find i(vdd_b)   at=160u
let vce2tr = v(xbias.c2)-v(xbias.e2)
let vce1tr = v(xbias.qb)
let vce4tr = v(xbias.d1)-v(xbias.qb)
let vbc2tr = v(xbias.qb)-v(xbias.c2)
let m1 = vecmax(vce2tr)
let m2 = vecmax(vce1tr)
let m3 = vecmax(vce4tr)
let m4 = vecmax(vbc2tr)
echo "vce_q2_max_tran_v = $&m1"
echo "vce_q1_max_tran_v = $&m2"
echo "vce_q4_max_tran_v = $&m3"
echo "vbc_q2_max_tran_v = $&m4"

* vtmon thresholds on the ramp
meas tran vdd_val find v(vdd_m) at=100u
let vmid = vdd_val/2
meas tran t_hi_up   when v(high)=vmid rise=1
meas tran t_hi_dn   when v(high)=vmid fall=1
meas tran t_lo_up   when v(low)=vmid  fall=1
meas tran t_lo_dn   when v(low)=vmid  rise=1
meas tran vth_hi_up find v(vtune) at=t_hi_up
meas tran vth_hi_dn find v(vtune) at=t_hi_dn
meas tran vth_lo_up find v(vtune) at=t_lo_up
meas tran vth_lo_dn find v(vtune) at=t_lo_dn
let kick = abs(v(vtune)-v(vref))
meas tran kick_v max kick from=1u to=199u
let kick_mv = kick_v*1e3
echo "vtmon_kickback_mv = $&kick_mv"
meas tran imon_avg avg i(vdd_m) from=1u to=199u
meas tran imon_off find i(vdd_m) at=209u
let p_mon = -imon_avg*vdd_val*1e3
echo "vtmon_power_mw = $&p_mon"

* vtmon step response
meas tran t_high_step when v(highs)=vmid rise=1 td=20u
meas tran t_low_step  when v(lows)=vmid  rise=1 td=100u
let d_high = (t_high_step-20u)*1e9
let d_low  = (t_low_step-100u)*1e9
echo "vtmon_high_delay_ns = $&d_high"
echo "vtmon_low_delay_ns = $&d_low"
wrdata tran.txt v(vtune) v(low) v(high) i(vm_vco) i(vm_sspd) v(en_b)
.endc
.end
