* ==============================================================================
* loop_models.spice  behavioural tank and CML divider of the settling run
* ==============================================================================
* Both follow the excess phase of the oscillator, a node in radians that
* integrates 2 pi (f - f0). The total phase is 2 pi f0 t plus that node, and
* v(tankn)-v(tankp) rises through zero where it equals pi.

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------
* Each side carries the tank's own capacitance, driven through rsource from a
* sine whose gain and lead undo that RC, so a sampler kick moves the tank by
* its charge over ctank and the undisturbed tank holds the fitted swing.

.subckt tank_model tankp tankn phase vss
+ f0=9.6e9 amplitude=0.5 common=2.5 ctank=1.5p rsource=6.7 gain=1.0 lead=0.0
bsourcep sourcep vss v = {common} + {gain*amplitude/2}*sin(2*pi*{f0}*time + v(phase) + {lead})
bsourcen sourcen vss v = {common} - {gain*amplitude/2}*sin(2*pi*{f0}*time + v(phase) + {lead})
rsourcep sourcep tankp {rsource}
rsourcen sourcen tankn {rsource}
ctankp   tankp   vss   {ctank}
ctankn   tankn   vss   {ctank}
.ends tank_model

* ------------------------------------------------------------------------------
* CML divider output pair
* ------------------------------------------------------------------------------
* outp-outn rises through zero where the oscillator phase equals edge, modulo
* 2 pi ratio. sharpness sets the slope at the crossing against a plain sine.

.subckt cml_model phase outp outn vss
+ f0=9.6e9 ratio=2 edge=0 high=2.5 low=2.2 sharpness=1.0
boutp outp vss v = {(high+low)/2} + {(high-low)/(2*tanh(sharpness))}*tanh({sharpness}*sin((2*pi*{f0}*time + v(phase) - {edge})/{ratio}))
boutn outn vss v = {(high+low)/2} - {(high-low)/(2*tanh(sharpness))}*tanh({sharpness}*sin((2*pi*{f0}*time + v(phase) - {edge})/{ratio}))
.ends cml_model
