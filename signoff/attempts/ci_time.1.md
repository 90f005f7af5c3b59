# Sign-off time, attempt 1

Tried: the loop bench's settling run, step run, the rest of the ten-cycle run and its model fit run side by side (four processes), with the CML fits and the tank refit from the top-level probe and the TSPC fits from a deck of their own, so that the settling run no longer waits for the ten-cycle run. The converter is folded into the divider model, which took 19 % of a settling cycle. The dead-zone bench is split by side, so that its fault reruns one side. The faults are aimed at rows at tt only (cold_lock_typical, deadzone_up_typical, reference_spur_typical, model_agreement_recorded).

Figure: the clean-clone sign-off run of commit 22ee978 took 70 minutes on 8 cores (4233 s for the whole of .ci/run) and 425.8 CPU minutes, against 40 minutes and 180 CPU minutes. The loop bench took 2580, 2587 and 3837 CPU s at tt, slow and fast, and the model bench 428 to 471 CPU s a run. The step run, the model fit and the 16 relock wakes, added in the same change, cost more than the side-by-side runs saved.

Run: `.ci/run` on a clean clone of commit 22ee978 with an empty HOME (exit 0).
