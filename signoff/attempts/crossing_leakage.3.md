# Standby leakage at fast, 105 C, 1.14 V and 2.375 V, attempt 3

Tried: a longer follower input pair MBN1/MBN2 (8/1, 16/1 and 12/1.5 um), with the load at 16 or 64 um.

Figure: dzpump -0.92 to -2.72 nA at the crossing, worse in every case, because the larger pair adds Vgs and gate leakage. The follower's shortfall of about 18 mV at the top of Vtune remains with any sizing, so the follower needs a structural change (for example equal drain voltages on the pair).

Run: schematic, development copy of the leakage deck at fast, 105 C, 1.14 V and 2.375 V.
