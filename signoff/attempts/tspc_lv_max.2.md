# tspc_lv_max, attempt 2

Tried: keepers on the TSPC stages on top of attempt 1. An NMOS keeper on y (0.3/0.13 um and 0.15/0.5 um, with and without a short keeper on qb) and, separately, the qb keeper shortened to 0.15/0.13 um.

Figure: any NMOS keeper on y made a stage drop edges (ratio 7.0 with settle 4, or no count at all). The short qb keeper alone gave lv_max_v 1.3562 V at tt in start state 000, ratio 6.0012.

Run: schematic, development copies of the tspc_div6 bench's composed deck at tt with edited cell netlists, start state 000 only.
