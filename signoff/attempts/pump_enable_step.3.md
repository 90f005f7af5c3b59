# Vtune step at the sampler pump enable, attempt 3

Tried: the step traced in the extraction, then a copy of the extraction with the 37 wiring capacitances between the enable nets (en, enb, enx, enxb) and the pump's inner nodes removed, which stands for enable wiring routed away from the pump. The largest of them are enx to db (9.53 fF) and enxb to pg (3.47 fF): the Metal4 trunk of enx runs 0.6 um beside the trunk of db from the clock rows down to the sinks, and the trunk of enxb beside pg. At enable the mirror input db jumps by 34 mV and the mirror gate pg dips by 11 mV, and the pump pushes about 1.7 uA into vtune for the first reference cycles, decaying with the mirror's pole to 0.1 uA after 60 ns.

Figure: with those couplings removed, 1.98 mV at tt and 2.56 mV at fast, against 5.83 and 7.15 mV as drawn and the row's 5 mV. The row is met once the enable trunks are moved away from db and pg (or shielded by a grounded trunk) in layout/sspd.py; that layout change and its extraction are not made yet.

Run: the pump_enable deck of the clean-clone sign-off runs of commits a28cad8 and b2bdacc (the same sampler) at tt and fast, rerun in a work folder on a modified copy of its cells, and once at tt with the current into vtune and the pump's nodes written out.
