# Tank kick of the sampler, attempt 1

Tried: on the schematic, before the layout was extracted, a stronger antiphase clock path (cki inverter MCCP 4 um and MCCN 2 um, transmission gate MCDN 3 um and MCDP 6 um), to bring the dummy's capture on the rising edge closer in time to the main sampler's capture on the falling edge.

Figure: 1.48 fC at tt, against 0.996 fC with the drawn sizes and the row's 0.5 fC. The dummy then captured earlier still, so the skew and the kick grew, and the change was dropped. A weaker cki pull-down (MCCN 0.5 um) reversed the sign and read 0.60 fC at tt.

Run: the kick deck benches/sspd_kick.sp on copies of the schematic netlist with the sizes above, at tt, in a work folder (a one-VCO-period window, which the final deck replaced by two periods).
