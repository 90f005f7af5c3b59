dzpump_up dead zone and switch kick of the frequency helper, up pulses
* ==============================================================================
* dzpump_up.sp  helper dead zone and kick, up pulses
* ==============================================================================
* The feedback edge comes after the reference edge, so the pfd fires up.

.csparam side = 1
.include benches/dzpump.inc
.end
