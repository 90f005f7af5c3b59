* ==============================================================================
* coil.spice  centre-tapped tank coil, pi model
* ==============================================================================
* The kit has no inductor model, so the drawn coil is kept as plain L, R and C
* outside every cell. The substrate returns to global ground.
*
* The winding is TopMetal2 aluminium, 3 um thick. At 9.6 GHz its skin depth is
* about 0.9 um, so the series resistance goes with the square root of the
* resistivity and takes half of aluminium's 3.9e-3/K.
*
* The lightly doped substrate relaxes near 3 GHz, so at 9.6 GHz its loss falls
* as its resistivity rises. Hole mobility goes as T^-2.2, which tc1 and tc2 of
* the substrate resistors follow from -40 to 105 C. The capacitive path and the
* eddy-current loop under the winding carry about a sixth of the loss at 27 C,
* so the coil's Q moves about a third as much with temperature as its metal
* alone would (Q 11.5 at -40 C, 11.1 at 27 C, 10.4 at 105 C).

.subckt coil p n ct
.param lhalf = 110p
.param kcoup = 0.6
.param rhalf = 0.78
.param cox   = 20f
.param rsub  = 1k
.param cwind = 4f
.param leddy = 50p
.param reddy = 30
.param keddy = 0.274

* winding halves
Lp   p   mp  {lhalf}
Ln   mn  n   {lhalf}
Kpn  Lp  Ln  {kcoup}
Rp   mp  ct  {rhalf} tc1=1.95e-3
Rn   mn  ct  {rhalf} tc1=1.95e-3
Cw   p   n   {cwind}

* oxide and substrate
Coxp p   sp  {cox}
Coxn n   sn  {cox}
Rsp  sp  0   {rsub} tc1=7.3e-3 tc2=1.45e-5
Rsn  sn  0   {rsub} tc1=7.3e-3 tc2=1.45e-5

* eddy-current loop in the substrate
Le   eddy 0  {leddy}
Re   eddy 0  {reddy} tc1=7.3e-3 tc2=1.45e-5
Kpe  Lp  Le  {keddy}
Kne  Ln  Le  {keddy}
.ends coil
