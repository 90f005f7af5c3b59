# div6_start_cold, attempt 4

Tried: the bias block's npn at selft=0 (from the repair of the corner starts), and the tspc_div6 deck's operating point searched without noopiter, which had skipped the first Newton step and then left the search at NaN at slow and -40 C.

Figure: settle_cycles 1 (at most 3), ratio 5.998, at slow and -40 C. The same deck gives settle 1 at slow and at fast, so the row is met.

Run: schematic, `signoff sim signoff/pinsampler.toml tspc_div6 --corner slow` (which also runs slow at -40 C) and `--corner fast`.
