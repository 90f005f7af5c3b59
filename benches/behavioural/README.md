# Behavioural sub-sampling loop

loop_behavioural.sp closes the sub-sampling loop with B-source blocks (excess-phase VCO, sample and hold, gm pump) around the R1, C1 and C2 filter, and releases it from a 30 ps phase step. It is a development aid that fixes the sign, the lock point and the filter before the transistor loop, and no sign-off row reads it. The deck needs only the parameter vdd from its header, writes loop.txt in its run folder and prints residual_ps, cycles_per_ref and power_mw through benches/loopmeasure.py.
