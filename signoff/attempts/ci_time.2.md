# Sign-off time, attempt 2

Tried: the loop and model benches listed first in the configuration, so that the sign-off starts their runs first. The dead-zone bench aims each probe from the charges already measured, on the offsets that bisection would probe (3 transients a side in place of 7). The divide-by-6 bench stops seven of its eight start states after their fifth output edge. The sampler's kick bench runs on from the pass of its lock search that locks, in place of a second run from the operating point. The spur bench solves with KLU. The settling run ended once its last 21 errors sat within 4 ps in place of 2.5 ps. KLU was also tried in the vco, dead-zone, divide-by-6, quadrature, pump-enable, power, kick and model fit decks, and dropped there, because it moved figures or failed operating points (design notes, section 13.7). A profile of the settling deck gave 46 % of a cycle to the dzpump and 23 % to the CML drivers with their trees.

Figure: the clean-clone run of commit 8e4f00f took 46 minutes (2769 s for the whole of .ci/run) and 283.8 CPU minutes, against 40 minutes and 180 CPU minutes. The loop bench took 1923, 1929 and 2976 CPU s at tt, slow and fast. The 4 ps bound ended the settling runs at tt and slow 40 cycles earlier (585 and 609 CPU s), but at fast the drift bound held the run to the same edge as before (1340 CPU s), so the wall time did not move, and the residual read the step's undershoot (3.565 and 2.904 ps). The 2.5 ps bound was put back.

Run: `.ci/run` on a clean clone of commit 8e4f00f with an empty HOME (exit 0; SIGNOFF OPEN for both configurations, spec 51 of 52 and faults 5 of 5 in pinsampler).
