# Standby leakage at fast, 105 C, 1.14 V and 2.375 V, attempt 2

Tried: follower load widths between the committed 16 um and attempt 1, in a development copy of the leakage deck with ammeters on every dzpump terminal on vtune.

Figure: dzpump -0.986, -0.890 and -0.776 nA at 48, 64 and 96 um, about 1.16, 1.07 and 0.96 nA in total with the other blocks, and no operating point at 192 um. At 1.26 V, 96 um found no operating point either, so no width both meets 1 nA at the crossing and converges at fast and 105 C.

Run: schematic, development copy of the leakage deck at fast, 105 C, 1.14 V and 2.375 V, and at 1.26 V.
