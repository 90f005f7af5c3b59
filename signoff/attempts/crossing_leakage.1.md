# Standby leakage at fast, 105 C, 1.14 V and 2.375 V, attempt 1

Tried: the dzpump's dummy-node follower load MBL1/MBL2 widened from 16/0.5 um to 128/0.5 um (8 fingers), to lower MBL2's saturation voltage so the follower reaches Vtune = 1.0 V at the low supply.

Figure: 0.884 nA total into vtune at the crossing (dzpump -0.705 nA), against 1.82 nA before. At fast and 105 C with 1.26 V the leakage deck then found no operating point, so the change was reverted.

Run: schematic, `signoff sim signoff/pinsampler.toml leakage --corner fast --at temp=105 --at vdd=1.14 --at vdd25=2.375`, and the same at fast with --at temp=105.
