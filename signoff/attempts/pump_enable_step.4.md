# Vtune step at the sampler pump enable, attempt 4

Tried: the enable wiring in layout/sspd.py moved out of the pump. The trunks of enxb, enx and enb run down the right side of the cell at x = 11.7, 12.6 and 13.5 um, clear of every pump track, and enb keeps a short trunk at x = 1.8 um from ch2 to ch4 only. enxb has its own segment on the ckt track of ch3. Grounded trunks at x = 3.6 and 5.7 um (ch4 to ch8) take the places of enx and enxb beside db and pg, so those nodes keep their capacitance. The couplings from the enable nets to the pump nodes fell from 20.6 to 2.9 fF (enx to db from 9.53 to 0.12 fF, enxb to pg from 3.47 to 0.19 fF). DRC and LVS pass, and the area is unchanged.

Figure: 1.88 mV at tt, 2.88 mV at slow and 2.58 mV at fast, against 5 mV. The row is met.

Run: `signoff sim signoff/pinsampler.toml pump_enable --corner tt|slow|fast -j 1` on the extraction of the changed layout, with `signoff run signoff/sspd.toml` for DRC, LVS and the kick rows (tank_kick 0.359 / 0.551 / 0.252 fC, load_change 1.98 / 1.34 / 2.33 %).
