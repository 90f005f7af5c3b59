dzpump_dn dead zone and switch kick of the frequency helper, dn pulses
* ==============================================================================
* dzpump_dn.sp  helper dead zone and kick, dn pulses
* ==============================================================================
* The feedback edge comes before the reference edge, so the pfd fires dn.

.csparam side = -1
.include benches/dzpump.inc
.end
