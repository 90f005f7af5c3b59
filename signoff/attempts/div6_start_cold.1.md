# div6_start_cold, attempt 1

Tried: the tspc_div6 bench as it stood after the first loop, with the divider clocked by ideal sines, at slow and -40 C (`signoff sim signoff/pinsampler.toml tspc_div6 --corner slow --at temp=-40`).

Figure: no value. The operating point failed in start state 100, and in the other seven states fb400 never crossed 0.57 V.

Run: schematic, the tspc_div6 bench on the netlists of the first loop.
