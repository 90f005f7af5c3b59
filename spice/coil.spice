* ==============================================================================
* coil.spice  centre-tapped tank coil, pi model
* ==============================================================================
* The kit has no inductor model, so the drawn coil is kept as plain L, R and C
* outside every cell. The substrate returns to global ground.

.subckt coil p n ct
.param lhalf = 110p
.param kcoup = 0.6
.param rhalf = 0.9
.param cox   = 20f
.param rsub  = 500
.param cwind = 4f

* winding halves
Lp   p   mp  {lhalf}
Ln   mn  n   {lhalf}
Kpn  Lp  Ln  {kcoup}
Rp   mp  ct  {rhalf} tc1=3.9e-3
Rn   mn  ct  {rhalf} tc1=3.9e-3
Cw   p   n   {cwind}

* oxide and substrate
Coxp p   sp  {cox}
Coxn n   sn  {cox}
Rsp  sp  0   {rsub}
Rsn  sn  0   {rsub}
.ends coil
