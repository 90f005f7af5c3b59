# tspc_lv_max, attempt 3

Tried: attempt 1 with the short qb keeper, 6 fF cap_cmim on the x and y nodes of tspc_div4, and short keepers on x and y, drawn in both schematics.

Figure: lv_max_v 1.32145 V at tt over all eight start states (settle 1, ratio 6.00197), against 1.32. At fast and -40 C it was 1.41424 V. In the sign-off bench the operating point failed at tt, and at slow and -40 C three start states did not count, so the change was reverted.

Run: schematic, `signoff sim signoff/pinsampler.toml tspc_div6 --corner tt` and `--corner slow --at temp=-40` on the edited cells, and development runs of the composed deck at tt and fast.
