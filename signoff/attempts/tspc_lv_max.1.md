# tspc_lv_max, attempt 1

Tried: the gate of MPX in each TSPC stage moved from x to the clock (0.5/0.13 um), so the node s between MN2 and MN3 is precharged in the low clock phase instead of floating after the clock falls.

Figure: lv_max_v 1.3788 V at tt in start state 000 (was 1.4527), with the divider still dividing by 6 (settle 0, ratio 6.0019). The worst node moved to qb0 at 1.372 V. With the bench's options, the deck's operating point failed at tt and at slow and -40 C, so the change was not kept.

Run: schematic, a development copy of the tspc_div6 bench's composed deck at tt with the edited cell netlist, start state 000 only.
