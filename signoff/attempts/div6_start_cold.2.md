# div6_start_cold, attempt 2

Tried: the bench clocked by its real neighbours (bias, cml_div2 and cml2cmos) and loaded by the pfd, tspc_div4 and standard-cell inputs, with the TSPC output pull-up MP4 at 1 um, at slow and -40 C.

Figure: every start state counted wrong, settle_cycles 5 to 6 and ratio 3.5 or 7.0. The 1 um pull-up could not lift qb past the inverter threshold within a high clock phase against the keeper, so the keeper restored the old state when the clock fell.

Run: schematic, `signoff sim signoff/pinsampler.toml tspc_div6 --corner slow --at temp=-40`, stopped once the miscount was clear.
