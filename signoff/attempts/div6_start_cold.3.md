# div6_start_cold, attempt 3

Tried: MP4 at 2 um in every TSPC stage. A development deck of the divider alone at ss and -40 C then divided correctly (settle 0, ratio 6.0015), and the bench at tt, slow, fast and fast 105 C with 1.14 V met both divider rows.

Figure: no value in the bench at slow and -40 C. Its first operating point failed with NaN in the bias core's npn thermal node and in nodes of the kit flip-flops of the pfd load.

Run: schematic, `signoff sim signoff/pinsampler.toml tspc_div6 --corner slow --at temp=-40`, on the bias block before its npn ran with selft=0.
