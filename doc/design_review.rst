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
     - handover case yes, offset sweep no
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
     - yes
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
     - yes
   * - R7
     - The clock crossing of the feedback count reads plus or minus one in lock, so exact windows delay the lock flag and send a wake back into FLL.
     - misses relock
     - A difference of one count is never an error. Lock and loss follow the running difference, with loss at two counts or a vtmon trip, and locked is asserted 0.5 us after a wake.
     - logic bench case sweeping the clk_fb4 to clk_ref4 offset; relock case of the model
     - yes
   * - R8
     - A stopped reference freezes the logic in LOCKED while the held sspd pump walks Vtune.
     - degrades loss-of-lock
     - A watchdog on clk_fb4 clears locked, turns both pumps off and raises ref_lost after 16 cycles without a clk_ref4 toggle.
     - logic bench case that stops the reference
     - yes
   * - R9
     - A sampler that loads the tank more while tracking than while holding frequency-modulates the VCO at fref, and a bench with a fixed-frequency source cannot see it.
     - misses the spur row
     - The spur bench runs the real vcocore with the switching sspd and its dummy and reads the phase modulation from the VCO's zero crossings.
     - spur bench at every corner (row reference_spur); planted case spur_load_modulation, which switches 40 fF onto one tank side in the track phase and must fail that row
     - yes
   * - R10
     - A 300 ns transistor loop costs about 15 minutes a corner, and a fault on that row reruns it at every corner.
     - degrades CI margin
     - The loop runs 250 ns from a 30 ps error, faults aim at short benches, and each bench prints its CPU time.
     - cpu_s of every part of the loop bench and the CI wall time; the whole loop took 45 CPU minutes at tt, so the sign-off runs the settling run and the ten-cycle run in its place
     - yes

2. Second review of the plan
============================

A second reading of the plan found the cases below. All of them concern the control logic, and each rule is written into the logic's description in the datasheet.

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
     - yes
   * - S2
     - The search rule "count at least 1024" can settle Vtune just above the 0.25 V vtmon threshold, so a drift of 1 MHz or the standby droop declares loss of lock.
     - disturbs the clock
     - The search uses "count at least 1020", which centres Vtune near 0.6 V, and a loss raised by vtmon always steps the band in FLL.
     - model with the RTL over Vtune end points; logic case of a vtmon loss
     - yes
   * - S3
     - The register bus is sampled on clk_ref4, which the converter's controller cannot see, so a one-cycle write can be missed or store mixed data.
     - breaks register access
     - A buffered clk_ref4 is brought out as the bus clock, and the flow constrains the bus against that port.
     - logic bench driving the bus from the output clock; the flow's setup and hold rows, with the bus constrained against pclk and the bench's check that a buffer cell drives pclk
     - yes
   * - S4
     - A reference step from 392 to 408 MHz needs more than two band steps in FLL, and standby during the first SEARCH keeps a trial code, so an allowed reference ends in cal_fail.
     - misses the reference range
     - When two band steps are not enough, PRESET and SEARCH run once more before cal_fail, and a wake goes to PRESET unless the kept band had reached lock.
     - model with the RTL stepping the reference across the range; logic case of standby during SEARCH
     - yes

3. Review of the first transistor loop
======================================

The first loop, locked at tt only, was read at a design review: its netlists, benches, lock waveform and open items, with short single-block runs to confirm each case. The findings and their repairs are listed below. Figures are from the schematic, in the bench named in the last column at the corner given there.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The loop bench stopped at slow (no operating point) and at fast (first transient), and 4 of the 20 quadrature mismatch samples stopped at the bias core's npn.
     - blocks the corners
     - The oscillator deck's kick is 5 mV instead of 0.2 V. The TSPC stages keep their dynamic nodes on keepers, so the top level's operating point converges with static clocks. The bias core's npn run with selft=0 (they self-heat 0.4 K at most), which removes the NaN that their thermal nodes carried into every later stepping, and a 0.3 uA trickle removes the core's zero-current state. A disabled bias block no longer floats node dx. The loop bench's top-level decks skip the first Newton iteration and step gmin by a factor of 3, and fail a run that falls back to the transient operating point, which drops the .ic holds. The quadrature samples' failure at -40 C is reduced to 1 of 20 and stays open.
     - loop bench at tt, slow and fast; quadrature_mismatch over 20 samples; pump_enable and leakage from a plain operating point at every corner
   * - F1b
     - The tt loop run started with uic, the sampler's pg node at 0 V, and Vtune jumped from 0.441 to 0.77 V, slipping two cycles.
     - distorts the loop figures
     - Every transistor start of the loop bench is solved as an operating point with Vtune and the filter's zero node held by .ic, no uic, dividers in reset, and released from there.
     - ten-cycle run of the loop bench (start error 32 ps at tt) and the whole run of make loop
   * - F2
     - A free-running VCO 1.9 MHz off 24 fref passed residual_ps (4.95) and cycles_per_ref (24.0048).
     - passes an unlocked loop
     - The loop bench prints the fitted timing drift over the window in ps per reference cycle.
     - row lock_drift (at most 0.1 ps per cycle) at every corner; pytest case with a VCO 2 MHz off, which must fail
   * - F3
     - With zero input, enabling the sampler pump dipped Vtune by 71 mV and left it 10 mV low.
     - disturbs handover and wake
     - The pump bias stays on while the pump is off, and its current is steered into a dummy node that follows Vtune, so enable only moves the current.
     - pump_enable bench, row pump_enable_step (at most 5 mV) at every corner
   * - F4
     - In standby 5.0 nA leaked into vtune at tt 105 C and 32.5 nA at fast 105 C, mostly through the dzpump's thin-oxide switches.
     - misses relock
     - The dzpump steers its current between each vtune switch and a dummy switch held at Vtune by a follower, and in standby both sources are cut at their supply end, so every device on vtune sits near zero drain-source voltage.
     - leakage bench, rows vtune_leakage and vtune_leakage_hot; the model's relock row takes its droop from the fitted leakage
   * - F5
     - The quadrature bench measured a start-up transient (78 degrees at 3 ns, 19 at 11.6 ns), and a balanced start still left 5 to 7 degrees from clock-pair offset.
     - misses quadrature
     - The bench starts from a defined state and fails a sample whose trees have not settled. The divider's clocks are capacitor-coupled onto bases biased from one shared node, matched devices are repeated instances, and a biased dummy divider loads Q.
     - quadrature_mismatch over 20 samples and quadrature_corners
   * - F6
     - Kvco was about 330 MHz/V below Vtune 0.6 V and 14 to 28 MHz/V above 0.7 V, where the band search leaves the loop.
     - misses bandwidth
     - Six varactor sections a side, gates AC-coupled and biased from a vdd25 ladder of 0.95 to 2.0 V, channels on Vtune. The loop filter was re-sized for the new Kvco (R1 4.0 kohm, C1 35 pF, C2 0.6 pF).
     - model rows bandwidth_low, bandwidth_high and phase_margin at every corner; vco_gate_stress
   * - F7
     - vco.sp loaded the dividers with ideal 20 fF, dzpump.sp drove the pfd from a second refbuf with 75 fF for the sampler, tspc_div6.sp was clocked by ideal sines.
     - hides loading
     - Each bench carries its real neighbouring cells: the divider, drivers, trees and Q dummy on the tank; bias, sampler, tspc_div6 feedback and tspc_div4 around the helper; bias, cml_div2 and cml2cmos ahead of the divider.
     - the vco, dzpump and tspc_div6 benches
   * - F8
     - The coil's Q was 10.9 at 27 C, 8.5 at 105 C and 14.4 at -40 C.
     - misses the coil's range
     - The coil model carries the resistance coefficient of a conductor in skin effect and a substrate loss branch, giving 10.4 to 11.5 over temperature.
     - row coil_q (10 to 12) at every corner
   * - F9
     - TSPC outputs overshot to 1.43 V, the helper pump kicked 25 to 30 fC at every switch opening, and the dzpump bench had an ideal bias.
     - stresses devices, disturbs FLL
     - The helper pump steers its current with compensating switches (kick 1.8 to 5.5 fC) and its bench runs on the bias block. The TSPC overshoot comes from the y node of each stage, left floating and pulled below ground by clock feedthrough, and is not mended.
     - row helper_kick (at most 8 fC); dzpump bench; tspc_div6.lv_max_v with row tspc_lv_max, open on the pending list
   * - F10
     - At ss, low supplies and -40 C the vco bench stopped in 54 of 74 transients, tspc_div6 counted by 7 or failed its operating point, and the quadrature bench had no operating point.
     - blocks the cold corner
     - The vco deck runs every point at slow and -40 C. The TSPC output pull-up is 2 um, so the stage lifts its output against the keeper in one clock phase. The divider deck searches its operating point without noopiter. The quadrature bench starts at slow and -40 C.
     - rows vco_low_end_cold, vco_high_end_cold, band_overlap_cold, div6_start_cold and quadrature_cold on the slow corner at -40 C

4. Review of the drawn sampler
==============================

The sspd was drawn, checked by DRC and LVS, and its capacitance-only extraction was simulated in every bench that holds it. The findings below come from those runs. Figures are from the extracted layout in the bench named in the last column, at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A hold capacitor's top plate wired to the wrong net leaves a sampler that still simulates, with a held signal shared into the dummy's node.
     - breaks the detector unseen
     - LVS of the drawn sampler against its schematic on every sign-off run.
     - planted layout fault hold_cap_net, which must fail LVS
   * - L2
     - With the drawn wiring (7 fF on gp and gn, 18 fF on each switch clock) and the schematic's clock inverters, the held signal at slow fell from 0.118 V to 0.061 V and the model's pump fit missed by 13.8%, so the model bench gave no figure at slow.
     - blocks the slow corner
     - The track-clock inverter is three times wider (MCBP 6 um, MCBN 3 um, three fingers each), which gives 0.092 V held and a 9.6% fit at slow.
     - model bench at tt, slow and fast on the extraction; pump fit limit of 10% in the fit
   * - L3
     - The schematic's pump_mirror fault no longer reached the simulation, because every bench simulates the extracted sampler.
     - hides a circuit fault
     - The planted pump_mirror fault widens M5 in the schematic and in the layout script alike, so LVS still matches and the extraction carries the fault.
     - fault pump_mirror on row cold_lock
   * - L4
     - The dummy captures the tank through a path of other delay than the main sampler's, and the sampler kicks 0.564 fC into the tank at slow against 0.5 fC.
     - raises the spur
     - Not mended. The spur stays at -54.5 dBc or lower, 12.5 dB inside its row.
     - row tank_kick of the sampler's own sign-off, open
   * - L5
     - With the extracted sampler the pump enable moves Vtune by 5.83 mV at tt and 7.15 mV at fast, against 5 mV, where the schematic sampler gave 0.89 mV.
     - disturbs handover and wake
     - The enable trunks, which ran beside the pump's mirror nodes db and pg, are moved to the right side of the cell, and grounded trunks take their places. The step is 1.88, 2.88 and 2.58 mV at tt, slow and fast.
     - row pump_enable_step at every corner, met

5. Review of the built design
=============================

Every row of the specification was met at tt, slow and fast when the built design was reviewed by working cases through its benches, model and logic. The findings G2, G3, G4, G8 and G9 are mended as listed below. G1 (loop gain over temperature), G5 (the VCO's top end with a drawn tank), G6 (quadrature against drawn asymmetry) and G7 (thin-oxide stress in the TSPC dividers) change the plan and stand on the pending list (bandwidth_hot, tspc_lv_max and the items named there).

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G2
     - With the model's own functions at tt, band 6 and a 30 ps step, a Kvco of 0.5 times the fitted one read model_error 11.6 %, 1.8 times (17.5 MHz, 51 deg) 18.5 % and a Kvco of the wrong sign 1.2 %, all under the 20 % row. The settling run and the model took one tuning curve, the bench used its own parameter set, and the figure was taken in percent of a start error that the pump slews through.
     - hides a wrong loop gain
     - The loop bench fits its model with model.fit, the model bench's decks and code, at its own corner. It compares the model with a 30 ps step, a 5 ps step and a 5 MHz step of the model VCO, each over 10 edges in percent of what the run has taken out by then, and the lock timings in percent of a quarter VCO period. The check found the fit's detector gain 20 % high at tt, from a phase slide too fast for the pump's 4.3 ns pole, and the sampler deck now slides by 1/32 of a period (design notes 8.8, 8.9).
     - row model_agreement at every corner; tests/test_model_agreement.py (0.7 and 1.3 times the gain, held or Kvco, read over 20 %, a Kvco of the wrong sign 197 %); fault fit_slip on row model_agreement_recorded
   * - G3
     - Over 50 wake phases after 1 us of standby the RTL's wake relocked in 0.03 to 0.48 us against 0.315 us printed from one phase, and the model restarted the VCO at once at full amplitude and its old frequency, which the RTL, stopping the VCO in standby, contradicts.
     - understates relock
     - relock_us is the worst of 16 wakes over one VCO cycle of phase, the detector's unstable point among them. The model holds the VCO silent until the restart run's tank envelope gives a lock point and runs it off its curve by the measured restart error, which decays with the tail npn's thermal time constant.
     - rows relock and relock_stretch at 105 C; restart and wake cases of tests/test_model.py
   * - G4
     - LOCKED returned to FLL without bound, since each loss reset the step count, and a standby pulse in FAIL cleared cal_fail on leaving standby.
     - hides a failing loop
     - A third loss of lock before lock has held for 4096 clk_ref4 cycles starts the second search, and after it sets cal_fail. Standby has no effect in FAIL, and cal_fail holds until rst_n or enable written to 0.
     - logic bench cases repeated_loss and standby_in_fail
   * - G8
     - The sign-off took 45 to 64 minutes on 8 cores and 200 to 280 CPU minutes, so a 2-core machine would need 100 to 140 minutes against CI's 120.
     - blocks a landing on 2 cores
     - .ci/run prints its wall time and CPU minutes. The loop bench runs its settling run, its step run, the rest of its ten-cycle run and its model fit side by side. The faults fail rows at tt alone. The loop and model benches start first, and the dead-zone, divide-by-6, kick and spur benches repeat fewer runs. The settling and step runs leave out the output drivers and hold the disabled helper's logic, and the loop bench's model fit leaves out the restart and the helper. The clean-clone run of commit 8345e67 took 35 minutes and 211.5 CPU minutes, and that of commit 06759f5, with the same benches, 42 minutes and 252.5 CPU minutes, so the CPU time is missed in both and the wall time in the second (pending ci_time, out of reach after three recorded attempts, until the runs of section 6, H3, met both aims).
     - the times that .ci/run prints; datasheet section 9
   * - G9
     - Edges coinciding, the helper pumped every cycle in 1 of 8 mismatch samples at tt, 2 at slow: the re-arm clock met its flip-flop's reset recovery.
     - handover never completes
     - Two delay gates in series
     - rows helper_lock_charge, helper_lock_flag

6. Review of the model check, relock and sign-off time
======================================================

The model check, the relock figure and the sign-off time were reviewed after their repairs had landed, by reading the sign-off configuration, the pending list, the loop and model benches, the model's fit and restart, the sequencer and the tests, and by running .ci/run, `make loop` and `make loop-corners` from clean clones. H6 (the model against the whole transistor loop) has repairs of its own and is not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With pump_mirror aimed at pump_enable_typical, the three planted circuit faults (no_deadzone_delay, pump_mirror, spur_load_modulation) all failed rows of transistor benches, and the one fault on a model row was the fit slip, which is in model code.
     - leaves the model rows unguarded against circuits
     - The unbalanced pump mirror is planted a second time (pump_mirror_lock) against cold_lock_typical, cold lock at tt alone. The fit reads the pump's offset from the extraction, the fitted detector has no lock point, and cold lock reads 65 us, the length of the run, against 20 us (model bench at tt on the patched copy, 160 CPU s).
     - fault pump_mirror_lock on row cold_lock_typical
   * - H2
     - model_agreement_recorded held the model bench's fit to stepped runs recorded by an earlier commit's loop bench, with nothing tying the record to the circuits, so a changed circuit would fail the row for no fault or pass it on a stale record.
     - passes a stale model check
     - The record carries a SHA-256 digest of its sources (schematics, SPICE above them, layout scripts of the drawn cells, behavioural models and the loop bench's code), read from the working tree by project path. The model bench reads a record only while the digest matches, and otherwise prints a note naming the changed files and no recorded_error_pct.
     - tests/test_model_agreement.py: a matching record is read, a changed or removed source and a record without a digest are refused, and copies at two paths give one digest
   * - H3
     - The clean-clone .ci/run took 43 minutes and 258.6 CPU minutes, 129 minutes on a 2-core machine, and the model bench ran slow at 105 C a second time for the relock rows although the slow corner's own temperature is 105 C.
     - blocks a landing on 2 cores
     - The relock rows at slow read the slow corner's own run (the locked limits changed), which removes one model bench run, and the fault of H1 costs one model bench run at tt without its noise estimate. The clean-clone run of commit c155223 took 25 minutes and 147.1 CPU minutes, and that of commit 5ae9b20 30 minutes and 151.3 CPU minutes.
     - the times that .ci/run prints; datasheet section 9.1
   * - H4
     - The drawn sampler's track clock ckt reached 1.329 V at fast (kick bench, extracted) against the 1.32 V that a thin-oxide device may see, and no row judged it.
     - stresses thin oxide
     - Not mended in this build. The overshoot comes from the drawn wiring (ckc couples 6.8 fF into ckt, ck_ref 1.75 fF into ckb, which reaches 1.342 V). A repair with grounded tracks between the clock tracks and resized clock inverters reads 1.312 V at fast and cuts the tank kick below 0.19 fC, but moves the loop gain by 4 to 11 % and is not yet run in the loop and model benches.
     - pending sspd_clock_overshoot; the row sspd_lv_max on the extraction comes with the repair
   * - H5
     - benches/loop.py held 1.6k lines and 70 definitions (netlist parsing, deck pieces, an ngspice session, waveform helpers, the oscillator tuning, the behavioural deck, the divider fits, the transistor runs, the model comparison and the recording), and benches/model.py hid the model package, so the loop bench had to put the project root first on its path.
     - hinders review
     - The loop bench keeps its runs and figures (benches/loop.py) and imports toplevel.py (netlist, deck pieces and waveform helpers), spicerun.py (ngspice runs, progress and figures), behavioural_fits.py (oscillator, dividers, helper and detector fits) and agreement.py (the model comparison and the record). No module imports a bench, and the spur bench imports the same modules. The model bench is benches/model_bench.py.
     - loop, model and spur benches at tt before and after the split (`signoff sim`), every figure identical but CPU times, and recorded_error_pct, which the old record without a digest no longer gives
