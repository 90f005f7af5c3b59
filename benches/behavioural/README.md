# Behavioural loop pieces

loop_models.spice holds the behavioural tank and CML divider of the loop bench's settling run. The bench fits them at each corner to its own transistor runs and writes their instances into a copy of the top level, in place of the vco and cml_div2 instances. The TSPC dividers of that copy are XSPICE Johnson counters with their fitted delay and input load, written by the bench itself. Every other block stays on transistors.

| Model | Follows | Fitted from |
|---|---|---|
| tank_model | the excess phase of the oscillator, integrated from f against Vtune | oscillator runs at Vtune around lock, the tank capacitance from the frequency shift of an added 100 fF, amplitude and common mode from the ten-cycle run |
| cml_model | the oscillator phase divided by 2 or 4 | the phase, levels and edge rate of each output pair in the ten-cycle run |

loop_behavioural.sp closes the sub-sampling loop with B-source blocks (excess-phase VCO, sample and hold, gm pump) around the R1, C1 and C2 filter, and releases it from a 30 ps phase step. It is a development aid that fixes the sign, the lock point and the filter before the transistor loop, and no sign-off row reads it. The deck needs only the parameter vdd from its header, writes loop.txt in its run folder and prints residual_ps, drift_ps_per_cycle, cycles_per_ref and power_mw through benches/loopmeasure.py.
