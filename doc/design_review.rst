.. ==============================================================================
.. design_review.rst  review findings of the PLL plan
.. ==============================================================================

==================================
pinsampler design review findings
==================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner. Every finding below was fixed in the plan, and no requirement was eased. The last column tells whether the test or run that covers the finding exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - With the sampler pump and the helper pump on together, the sampler holds the phase at a lock point outside the dead zone, the flag fires every cycle and handover never comes.
     - blocks cold lock
     - The pumps never run together. The sspd pump is off during FLL and handover swaps the two in one clk_ref4 cycle. The helper pump is 400 uA, and FLL times out into cal_fail.
     - model with the RTL, cold lock over one VCO period of divider offset from both sides; logic bench handover case
     - no
   * - R2
     - A fixed 90 ps delay-and-AND gate is shorter than the pfd's own reset pulse (0.21 to 0.48 ns), so up and dn both pass in lock and the flag never clears.
     - blocks cold lock
     - The gate delay replicates the pfd reset path plus the window, giving 90 ps nominal and at least 63 ps at every corner.
     - dzpump bench, row deadzone at every corner, and the planted missing-delay fault
     - yes
   * - R3
     - The binary search can leave the target a whole band step from the preset point, out of reach of the weak side of the band, and the count cannot see a 6 MHz shortfall.
     - misses cold lock
     - vtmon at 0.25 V and 0.95 V is read 0.5 us into FLL and steps the band, at most twice, then cal_fail. The feedback divide-by-4 supplies two Gray low bits, giving 9.4 MHz a count.
     - model with the RTL swept across band edges; logic bench cases one count beyond each end band
     - no
   * - R4
     - A plain three-flop Johnson divider has the 010 and 101 loop, so it can wake from standby dividing by 2.
     - misses relock
     - Self-correcting feedback D0 = !Q2 & (Q0 | !Q1), and dividers held in reset until the VCO has run 64 ns.
     - tspc_div6 bench from each of its 8 states, rows div6_start and div6_ratio at every corner
     - yes
   * - R5
     - A tank with 0.6 V of swing and bases 1 V below the collectors puts 2.45 V across the pair, beyond vce_max of 1.6 V, and a directly driven CML clock pair saturates.
     - blocks the design
     - Tank swing at most 0.4 V peak per side, npn or sg13_hv tails on 2.5 V, emitter followers ahead of each CML clock pair.
     - vce_max_v of the vco bench, row vco_breakdown at every corner
     - yes
   * - R6
     - With a detector gain of 8 uA/rad the closed-loop bandwidth reaches 16 to 19 MHz at the high-gain corners, and read as crossover the fast corner falls to 4.9 MHz.
     - misses bandwidth
     - Bandwidth is the closed-loop -3 dB frequency. K_pd is 5.5 uA/rad, the tail current rises with temperature, Kvco spread includes its coupling capacitor, and a 2-bit Gm trim is kept in reserve.
     - model rows bandwidth_low, bandwidth_high and phase_margin at every corner
     - no
   * - R7
     - The clock crossing of the feedback count reads plus or minus one in lock, so exact windows delay the lock flag and send a wake back into FLL.
     - misses relock
     - A difference of one count is never an error. Lock and loss follow the running difference, with loss at two counts or a vtmon trip, and locked is asserted 0.5 us after a wake.
     - logic bench case sweeping the clk_fb4 to clk_ref4 offset; relock case of the model
     - no
   * - R8
     - A stopped reference freezes the logic in LOCKED while the held sspd pump walks Vtune.
     - degrades loss-of-lock
     - A watchdog on clk_fb4 clears locked, turns both pumps off and raises ref_lost after 16 cycles without a clk_ref4 toggle.
     - logic bench case that stops the reference
     - no
   * - R9
     - A sampler that loads the tank more while tracking than while holding frequency-modulates the VCO at fref, and a bench with a fixed-frequency source cannot see it.
     - misses the spur row
     - The spur bench runs the real vcocore with the switching sspd and its dummy and reads the phase modulation from the VCO's zero crossings.
     - spur bench at every corner
     - no
   * - R10
     - A 300 ns transistor loop costs about 15 minutes a corner, and a fault on that row reruns it at every corner.
     - degrades CI margin
     - The loop runs 250 ns from a 30 ps error, faults aim at short benches, and each bench prints its CPU time.
     - cpu_s of the loop bench and the CI wall time; the loop takes about an hour a corner, so the finding stands open as loop_cpu_time on the pending list
     - yes

2. Second review of the plan
============================

A second reading of the plan found the cases below. All of them concern the control logic, which is not built yet. Each rule is written into the logic's description in the datasheet and stands on the pending list until the logic and its cases exist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - S1
     - The Johnson low bits and the Gray upper count do not form one Gray code. At each wrap a low bit and an upper bit change a flip-flop delay apart, so a clk_ref4 sample in that gap reads four counts low and the loss rule trips in lock.
     - loses lock
     - A second upper count is kept on the opposite clk_fb4 edge, and the sampled Johnson bits select the stable copy.
     - logic case with delay between the low and upper bits
     - no
   * - S2
     - The search rule "count at least 1024" can settle Vtune just above the 0.25 V vtmon threshold, so a drift of 1 MHz or the standby droop declares loss of lock.
     - disturbs the clock
     - The search uses "count at least 1020", which centres Vtune near 0.6 V, and a loss raised by vtmon always steps the band in FLL.
     - model with the RTL over Vtune end points; logic case of a vtmon loss
     - no
   * - S3
     - The register bus is sampled on clk_ref4, which the converter's controller cannot see, so a one-cycle write can be missed or store mixed data.
     - breaks register access
     - A buffered clk_ref4 is brought out as the bus clock, and the flow constrains the bus against that port.
     - logic bench driving the bus from the output clock; flow constraints
     - no
   * - S4
     - A reference step from 392 to 408 MHz needs more than two band steps in FLL, and standby during the first SEARCH keeps a trial code, so an allowed reference ends in cal_fail.
     - misses the reference range
     - When two band steps are not enough, PRESET and SEARCH run once more before cal_fail, and a wake goes to PRESET unless the kept band had reached lock.
     - model with the RTL stepping the reference across the range; logic case of standby during SEARCH
     - no
