# Tank kick of the sampler, attempt 2

Tried: on the schematic, a faster track-clock path instead (the first inverter's PMOS MCAP and the second inverter's NMOS MCBN widened), in three steps: 4 um and 2 um, 3 um and 1.5 um, 3.5 um and 1.75 um.

Figure: 0.289, 0.274 and 0.312 fC at tt, slow and fast for 4 and 2 um; 0.297, 0.307 and 0.089 fC for 3 and 1.5 um; 0.140, 0.115 and 0.207 fC for 3.5 and 1.75 um, all under 0.5 fC on the schematic. On the extracted layout of that time the 3.5 and 1.75 um sizing read 0.457 fC at tt, and 2.75 and 1.375 um read 0.193, 0.796 and 0.286 fC at tt, slow and fast, because the drawn clock wiring (18 fF on ckt and on ckc) moves both capture instants. With ck_ref's duty off by 3 ps either way the best schematic sizing read 0.36 and 0.40 fC at tt.

Run: `signoff sim signoff/sspd.toml sspd_kick --corner C --schematic` for the drawn sizes, and the same deck on copies of the schematic netlist and of the extraction with the sizes above, at tt, slow and fast.
