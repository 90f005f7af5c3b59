.. ==============================================================================
.. datasheet.rst  pinsampler datasheet
.. ==============================================================================

=====================
pinsampler datasheet
=====================

1. Design
=========

pinsampler is a 9.6 GHz integer-N sub-sampling PLL on IHP SG13G2 that clocks a time-interleaved ADC. The 392 to 408 MHz reference samples the differential VCO directly through the sspd, so no divider sits in the lock path and the detector and pump noise are not multiplied by N squared. The sampled voltage drives a differential-pair transconductance pump, enabled only while the sampler holds, into a kit rppd and cap_cmim filter. A cross-coupled npn13G2 LC VCO with a 4-bit cap_cmim bank and a split sg13_lv_nmos varactor tunes from the filter. A CML divide-by-2 generates I, Q, Ib and Qb at 4.8 GHz, and two CML drivers AC-couple them into the converter's clock trees.

A second CML divide-by-2, a CML-to-CMOS converter and a TSPC divide-by-6 bring the VCO down to 400 MHz for the frequency-locked helper: a pfd of kit flip-flops and a dead-zone pump. The helper steers the VCO into the detector's capture range and is then switched off, so the two pumps never run together. TSPC divide-by-4 stages on the reference and on the 400 MHz feedback give the 100 MHz clocks of the control logic and its counter.

2. Frequency plan and supplies
==============================

The table gives each clock at the ends of the reference range.

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Frequency
   * - fref
     - ref_in through refbuf
     - 392 to 408 MHz
   * - fVCO
     - vcocore
     - 24 fref, 9.408 to 9.792 GHz
   * - I, Q, Ib, Qb
     - cml_div2 #1, cml_driver
     - 4.704 to 4.896 GHz
   * - feedback
     - cml_div2 #2, cml2cmos, tspc_div6
     - 392 to 408 MHz
   * - clk_ref4, clk_fb4
     - tspc_div4
     - 98 to 102 MHz

The 1.2 V supply (vdd) feeds the reference buffer, sampler, pump, filter, monitor, the varactor bias, the CMOS dividers, the helper and the logic. The 2.5 V supply (vdd25) feeds the VCO core, both CML dividers and the drivers. Each supply may sit 5% either way, and the junction temperature runs from -40 to 105 C.

3. Ports
========

The analog top level (spice/pinsampler_analog.spice) takes the control logic's outputs as ports until the logic is built. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - in
     - reference from a 50 ohm source, terminated on chip by 50 ohm rppd and AC-coupled
   * - out_i, out_ib, out_q, out_qb
     - out
     - 4.8 GHz phases, AC-coupled CML, one clock tree each
   * - b0 to b3
     - in
     - VCO band code, code 0 is the highest band
   * - preset
     - in
     - forces Vtune to 0.6 V
   * - bias_en, vco_en, sspd_en, fll_en, drv_en, vtmon_en
     - in
     - enables of the bias, VCO, sampler pump, helper pump, drivers and monitor
   * - fll_clr, fll_flag
     - in, out
     - clear and sticky flag of the helper pump
   * - div_rst
     - in
     - holds the dividers and the pfd in reset
   * - vt_low, vt_high
     - out
     - Vtune below 0.25 V, above 0.95 V
   * - clk_ref4, ref_q0, ref_q1, clk_fb4, fb_q0, fb_q1
     - out
     - 100 MHz clocks and Johnson state bits of the two divide-by-4 stages
   * - vtune
     - inout
     - loop filter node, for test
   * - vdd, vdd25, vss
     - supply
     - 1.2 V, 2.5 V, ground

4. Performance
==============

All figures below come from schematic netlists with the kit's models at the corners of the sign-off configuration (tt: 1.2 V, 2.5 V, 27 C; slow: ss, 1.14 V, 2.375 V, 105 C, wcs passives and npn; fast: ff, 1.26 V, 2.625 V, -40 C, bcs). No block is extracted yet. The loop figures come from the loop bench in the sign-off run started by .ci/run, and the block figures from `signoff sim signoff/pinsampler.toml BENCH` on the same netlists.

The table gives the measured figures against their limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Bench
   * - lowest VCO frequency (GHz)
     - 8.861
     - 8.430
     - 9.331
     - at most 9.40
     - vco
   * - highest VCO frequency (GHz)
     - 10.42
     - 9.925
     - 10.95
     - at least 9.80
     - vco
   * - least band overlap (% of a step)
     - 65.7
     - 35.3
     - 102.5
     - at least 30
     - vco
   * - Kvco at the band for 9.6 GHz, 0.2 to 1.0 V (MHz/V)
     - 191
     - 188
     - 207
     -
     - vco
   * - VCO core power from vdd25 (mW)
     - 10.96
     - 10.39
     - 10.62
     -
     - vco
   * - worst npn Vce in the VCO (V)
     - 1.37
     - 1.37
     - 1.51
     - at most 1.6
     - vco
   * - helper dead zone (ps)
     - 101.6
     - 140.6
     - 74.2
     - at least 63
     - dzpump
   * - divide-by-6 start, worst of 8 states (cycles)
     - 1
     - 1
     - 1
     - at most 3
     - tspc_div6
   * - quadrature error without mismatch (deg)
     - 0.85
     - 1.11
     - 0.69
     - at most 2
     - quadrature
   * - loop settled timing error, last 20 reference cycles (ps)
     - 0.25
     - not measured
     - not measured
     - at most 5
     - loop
   * - VCO cycles per reference cycle
     - 23.9999
     - not measured
     - not measured
     - 23.99 to 24.01
     - loop
   * - power of both supplies with output drive (mW)
     - 51.9
     -
     -
     - at most 120
     - loop

The quadrature error under fixed-seed mismatch is not met yet. Its 20 samples read 4 to 78 degrees and four of them find no operating point, which points at the divider under mismatch or at the bench's edge pairing rather than at a real phase error of that size. The reference spur, the loop model's rows and the logic's rows are not measured yet.

5. Lock and relock behaviour
============================

The whole transistor loop locks at tt. The loop bench finds band 7 by a binary search at Vtune 0.6 V and sets Vtune by secant steps on the VCO with its tank loads. It then solves the top level's operating point with Vtune held by a source and the sampler pump off, and starts the loop from that point with the pump on, the reference through 50 ohm with 100 ps edges and each output into its clock tree. The first sampling edge is placed 30 ps behind a falling zero crossing of the tank. Measured against the settled timing, the start error is 11 ps, because the sampler holds its zero about 19 ps after the mid-swing of its switch clock, where that edge is timed. The start from the held operating point throws Vtune to 0.8 V within the first 4 ns, so the loop slips two VCO cycles before it settles (the plot wraps the timing to one VCO period). After 250 ns the timing varies by 0.25 ps about its mean over the last 20 reference cycles, the VCO runs 23.9999 cycles per reference cycle, Vtune settles at 0.536 V and both supplies draw 51.9 mW. The run took 55 minutes of CPU on one thread. This is a noiseless transient, so the residual is no random jitter.

The figure below shows the lock transient of that run (doc/plots/plot_lock.py on its lock.csv).

.. image:: plots/lock_transient.png

At slow the top level finds no operating point, and at fast the first transient of the band search stops, both at the npn of the bias core, so the loop is not yet measured at those corners.

Cold lock, relock from standby, bandwidth, phase margin and jitter are figures of the edge-by-edge loop model, which is not built yet. They stand on the pending list.

6. Control logic
================

The control logic is not built yet. It will run on clk_ref4 with the states RESET, PRESET, SEARCH, FLL, HANDOVER, LOCKED, STANDBY and WAKE, and it must keep the rules below, which came from reviewing the plan.

* The feedback count crosses into clk_ref4 in Gray code. A second upper count is kept on the opposite clk_fb4 edge, and the sampled Johnson bits of the feedback divide-by-4 select whichever copy is stable, so a sample taken between a low-bit and an upper-bit change never reads four counts low.
* The band search uses the rule "count at least 1020", so that Vtune lands near 0.6 V rather than just above the vtmon threshold, and a loss of lock raised by vtmon always steps the band in FLL.
* The register bus is timed by a buffered clk_ref4 that is brought out as a port, and the flow constrains the bus against that port.
* When two band steps in FLL do not bring Vtune inside the vtmon window, PRESET and SEARCH run once more before cal_fail is set. A wake from standby goes to PRESET unless the kept band had reached lock.
* A difference of one count between the reference and feedback counts is never an error. Loss of lock is a difference of two counts or a vtmon trip.

7. Area
=======

No block is drawn yet, so no area is given. The sspd is the first block to be drawn.

8. Verification
===============

Sign-off is `signoff run signoff/pinsampler.toml`, whose configuration includes the locked limits unchanged and adds the project's own rows. Its benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it measures
     - Rows
   * - vco
     - deck
     - 16 bands at Vtune 0.2, 0.6 and 1.0 V with the bias block, the switching sspd and cml_div2 on the tank
     - vco_low_end, vco_high_end, band_overlap, vco_breakdown
   * - loop
     - command
     - band search and Vtune at the corner, the top level's operating point with Vtune held, then 250 ns of the whole transistor loop with the sampler pump on
     - lock_typical, lock_corners, lock_count, power, model_agreement
   * - dzpump
     - deck
     - pfd and dzpump from refbuf edges, offset swept by bisection on both signs
     - deadzone
   * - tspc_div6
     - deck
     - cml2cmos and tspc_div6 started from each of the 8 states, loaded by tspc_div4 and a pfd input
     - div6_start, div6_ratio
   * - quadrature
     - deck
     - VCO, bias, sspd, both dividers and both drivers into four clock trees, at the corners and in 20 mismatch samples
     - quadrature_corners, quadrature_mismatch

The planted fault tests/faults/no_deadzone_delay.patch ties the dead-zone gates to the undelayed pulses. It must fail the deadzone row, and it does.

The measurement code of the loop bench (benches/loopmeasure.py) has 37 pytest cases with known answers: a sine at exactly 24 fref, a known timing modulation, signals at 12 and 48 fref, inverted signals and swapped edges, unequal values in both orders, and missing, empty or garbled input, which must fail.

Every open row and every part not built yet stands in signoff/pending with its reason. The block benches have not been run at the crossings of the specification's ranges (slow and cold, fast and hot at low supply), except the bias block's own development deck.
