pinsampler behavioural sub-sampling loop, 30 ps phase step at lock
* ==============================================================================
* loop_behavioural.sp  behavioural sub-sampling loop from a phase step
* ==============================================================================

* ------------------------------------------------------------------------------
* Loop parameters
* ------------------------------------------------------------------------------

.param pi         = 3.14159265358979
.param fref       = 400e6
.param f0         = {24*fref}
.param kvco       = 200e6
.param vt0        = 0.6
.param avco       = 0.25
.param vcm        = 0.6
.param gm         = 44u
.param itail      = 50u
.param r1         = 5k
.param c1         = 20p
.param c2         = 0.8p
.param ron        = 50
.param chold      = 20f

* A positive step puts the VCO early.
.param step_ps    = 30

* The loop locks where the held voltage falls through zero, so theta_lock puts a
* falling crossing on the sampling instant. That instant is the mid-swing of the
* falling reference edge (1.3 ns into the period), delayed 5 ps by the 50 ohm
* source into cref and 1.5 ps more until the switch lets go. The held voltage
* lags the tank by atan(2 pi f0 ron chold).
.param tsample    = {1.3n + 6.5p}
.param lag        = {atan(2*pi*f0*ron*chold)}
.param theta_lock = {pi + lag - 2*pi*(f0*tsample - floor(f0*tsample))}
.param theta_step = {theta_lock + 2*pi*f0*step_ps*1e-12}

* ------------------------------------------------------------------------------
* Reference, 100 ps edges through 50 ohm
* ------------------------------------------------------------------------------

vref   ref_src 0 pulse(0 {vdd} 0 100p 100p 1.15n {1/fref})
rref   ref_src ref 50
cref   ref 0 100f

* Track while ref is high, hold and pump while it is low. The tanh width of
* 30 mV keeps both switches smooth over about 2.5 ps of the edge.
.func track() {0.5*(1 + tanh((v(ref) - vdd/2)/0.03))}
.func hold()  {1 - track()}

* ------------------------------------------------------------------------------
* VCO as an excess-phase integrator
* ------------------------------------------------------------------------------

* The phase is kept as the excess over 2 pi f0 t, because a node that climbs to
* 15000 rad would get a voltage tolerance of several radians.
btheta 0 theta  i = {2*pi*kvco}*(v(vtune) - vt0)
ctheta theta 0  1

bvcop  vcop 0   v = vcm + avco/2*sin(2*pi*f0*time + v(theta))
bvcon  vcon 0   v = vcm - avco/2*sin(2*pi*f0*time + v(theta))

* ------------------------------------------------------------------------------
* Sample and hold
* ------------------------------------------------------------------------------

bswp   vcop hp  i = track()*(v(vcop) - v(hp))/ron
bswn   vcon hn  i = track()*(v(vcon) - v(hn))/ron
chp    hp 0     {chold}
chn    hn 0     {chold}
rleakp hp vcop  1T
rleakn hn vcon  1T

* ------------------------------------------------------------------------------
* Pump, supplied from vpump
* ------------------------------------------------------------------------------

* The output current is drawn from vpump together with a 50 uA tail while the
* pump is enabled, so the supply current stays one-signed.
vpump  vsup 0   {vdd}
bpump  vsup vtune i = gm*(v(hp) - v(hn))*hold()
btail  vsup 0   i = itail*hold()

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------

rfilt  vtune zero {r1}
cfilt1 zero 0   {c1}
cfilt2 vtune 0  {c2}

.ic v(vtune)={vt0} v(zero)={vt0} v(theta)={theta_step}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.options method=trap reltol=1e-4
.tran 1p 250n 0 1p

.control
set num_threads=1
run
rusage trantime
wrdata loop.txt v(vcop)-v(vcon) v(ref) v(vtune) i(vpump) v(vsup)

* The measurement script is looked up on the source path, because the deck runs
* in a run folder. ngspice mangles a bare && in shell, so it goes inside sh -c.
foreach dir $sourcepath
  shell sh -c "test -f $dir/benches/loopmeasure.py && python3 $dir/benches/loopmeasure.py loop.txt:1 loop.txt:2 --supply loop.txt:5 loop.txt:4 > figures.txt"
end
shell cat figures.txt
.endc

.end
