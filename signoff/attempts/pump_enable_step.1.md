# Vtune step at the sampler pump enable, attempt 1

Tried: with the drawn sampler, the three enable inverters (MEIP and MEIN, MEBP and MEBN, MECP and MECN) three times wider on a copy of the extraction, so that the steering switches of the pump change over faster against the 17 to 29 fF of drawn wiring on en, enb, enx and enxb.

Figure: 5.96 mV at tt, against 5.83 mV with the drawn sizes and the row's 5 mV. The step does not come from the enable edges.

Run: the pump_enable deck of the clean-clone sign-off run of commit a28cad8 at tt, rerun in a work folder on a copy of its cells with the sizes above.
