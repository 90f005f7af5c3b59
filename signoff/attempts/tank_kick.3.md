# Tank kick of the sampler, attempt 3

Tried: on copies of the extracted netlist, four sizings of the clock inverters (factors on the drawn widths of the ckb, ckt and cki inverters and the transmission gate): ckt inverter 3x; ckb 2x, ckt 3x, cki 2x and gate 2x; ckb 1.5x and ckt 3x; ckt 3x and cki 1.5x. The ckt inverter at 3x (MCBP 6 um, MCBN 3 um) was then drawn, because it also restores the held signal that the drawn clock wiring had cut (Design notes, section 9.9).

Figure: on the copies, 0.104, 0.570 and 0.155 fC at tt, slow and fast for the ckt inverter at 3x; 0.924, 0.698 and 0.620 fC for the second sizing; 0.825 fC at slow for the third; 0.851 fC at tt for the fourth. On the drawn and extracted layout with the ckt inverter at 3x: 0.349, 0.564 and 0.243 fC at tt, slow and fast. At slow both edges kick with one sign (-0.494 and -0.564 fC), so the rest is not capture skew alone.

Run: the kick deck on the modified extractions at tt, slow and fast in a work folder, then `signoff sim signoff/sspd.toml sspd_kick --corner C` on the drawn layout (C = tt, slow, fast).
