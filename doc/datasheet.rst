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

RESULTS

5. Lock and relock behaviour
============================

LOCK_TEXT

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

VERIFICATION
