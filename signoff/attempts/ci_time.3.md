# Sign-off time, attempt 3

Tried: the settling and step runs of the loop bench leave out the two output drivers with their clock trees, which the divider models feed from ideal sources, and hold the helper pump's 31 standard cells at the 9 levels that fll_en low sets in lock, read from two operating points of the helper (up and dn both low, both high); its switches, tails, mirrors, dummy follower and capacitors stay as drawn. A 20 ns slice of the tt settling deck took 51.9 CPU s whole, 42.6 s without the drivers and 25.4 s without the helper's logic as well. The loop bench's model fit leaves out the oscillator's restart and the helper, which a run that stays in lock does not read (model.fit --locked). The pump_mirror fault fails pump_enable_typical, one run of the pump-enable bench, in place of cold lock at tt, one run of the model bench. The stepped runs recorded at tt (tests/cases/settling_tt.json) were taken again from the loop bench as it stands.

Figure: the clean-clone run of commit 8345e67 took 35 minutes on 8 cores (2155 s for the whole of .ci/run) and 211.5 CPU minutes (the sign-off 210.8), against 40 minutes and 180 CPU minutes: the wall time is met, the CPU time is not. The loop bench took 1284, 1248 and 1424 CPU s at tt, slow and fast against 2124, 2080 and 2915 in the clean-clone run of commit cf3d5c9, its settling runs 313, 304 and 348 s, its step runs 115, 112 and 111 s, its model fits 168, 190 and 174 s. The model bench took 292 to 352 CPU s a run, six runs. The faults took 248 s after the spec phase (1862 s). A second clean-clone run, of commit 06759f5, whose benches are those of 8345e67 and whose figures were all identical to it, took 42 minutes (2551 s) and 252.5 CPU minutes (the sign-off 251.8): every bench took 15 to 30 % more CPU time (the loop bench 1448, 1415 and 1660 s, the model bench 342 to 437 s a run), so the time on this machine moves by about a fifth from run to run. In both runs the spec phase ended with the vco bench's slow -40 C point running alone for its last 10 minutes, because the sign-off starts that point after the corners' own runs.

Analysis: the 31 CPU minutes left over the aim lie in runs that the rows read. The loop bench's three runs a corner are the transistor loop itself (ten-cycle run 384 to 470 s a corner, with every block on transistors at a 3 ps step); the model bench runs its fit at six points, one of which (slow at temp=105, for the relock rows) repeats the slow corner's run, whose own temperature is 105 C; the vco bench runs 37 oscillator transients a point at four points; and the faults rerun the model bench at tt for the fit slip. Shortening any of these moves or drops a row's figure. The aim is recorded as out of reach after three attempts, with the run of commit 8345e67 as its best.

Runs: `.ci/run` on clean clones of commits 8345e67 and 06759f5 with an empty HOME and CI=true (exit 0 both; SIGNOFF OPEN for both configurations, spec 51 of 52 and faults 5 of 5 in pinsampler).
