# Vtune step at the sampler pump enable, attempt 2

Tried: with the drawn sampler, the track-clock inverter (MCBP, MCBN) back to one finger of its three on a copy of the extraction, to see whether its wider clock edges, which came with the layout, cause the step.

Figure: 5.82 mV at tt, against 5.83 mV with the drawn sizes. A probe of the same deck showed vdum at 597.99 mV against Vtune at 600.00 mV before enable, and the pump's ps and ns nodes moving by 10 and 8 mV in the 5 ns after it, so the step is not a follower offset shared at enable either.

Run: the pump_enable deck of the clean-clone sign-off run of commit a28cad8 at tt, rerun in a work folder on a modified copy of its cells, and once with measures of vdum, ps and ns added.
