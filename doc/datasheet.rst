.. ==============================================================================
.. datasheet.rst  pinsampler datasheet
.. ==============================================================================

=====================
pinsampler datasheet
=====================

1. Design
=========

pinsampler is a 9.6 GHz integer-N sub-sampling PLL on IHP SG13G2 that clocks a time-interleaved ADC. The 392 to 408 MHz reference samples the differential VCO directly through the sspd, so no divider sits in the lock path and the detector and pump noise are not multiplied by N squared. The sampled voltage drives a differential-pair transconductance pump, enabled only while the sampler holds, into a kit rppd and cap_cmim filter. A cross-coupled npn13G2 LC VCO with a 4-bit cap_cmim bank tunes from the filter through six thick-oxide varactor sections a side, whose gates are AC-coupled to the tank and biased at spread levels, so Kvco stays near 200 MHz/V over the Vtune window where the band search leaves the loop. A CML divide-by-2 generates I, Q, Ib and Qb at 4.8 GHz, and two CML drivers AC-couple them into the converter's clock trees.

A second CML divide-by-2, a CML-to-CMOS converter and a TSPC divide-by-6 bring the VCO down to 400 MHz for the frequency-locked helper: a pfd of kit flip-flops and a dead-zone pump. The helper steers the VCO into the detector's capture range and is then switched off, so the two pumps never run together. TSPC divide-by-4 stages on the reference and on the 400 MHz feedback give the 100 MHz clocks of the control logic and its counter. The control logic (section 6) starts the loop, searches the band and hands over from the helper to the detector.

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

The analog top level (spice/pinsampler_analog.spice) takes the control logic's outputs as ports, because the logic is not yet placed beside it. Its ports are listed below, and the logic's own ports are in section 6.3.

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

The figures below come from the kit's models at the corners of the sign-off configuration (tt: 1.2 V, 2.5 V, 27 C; slow: ss, 1.14 V, 2.375 V, 105 C, wcs passives and npn; fast: ff, 1.26 V, 2.625 V, -40 C, bcs). The sampler and pump is the one drawn block, and every bench that holds it (vco, dzpump, quadrature, pump_enable, leakage, loop, model, spur, sspd_kick) simulates its extracted layout with the other blocks as schematics. The figures of those benches come from runs of commit a28cad8, whose circuits, benches and model are those of this datasheet: vco, loop, model and sspd_kick from `signoff sim CONFIG BENCH --corner CORNER`, the others from the clean-clone sign-off run of that commit. The tspc_div6 bench holds no sampler, and its figures come from the clean-clone sign-off run of commit 2772980 on the same circuits. Every sign-off run that .ci/run starts repeats them all. The crossing runs of the second table were made with `signoff sim signoff/pinsampler.toml BENCH --corner CORNER --at ...` on the schematic sampler before it was drawn, with two exceptions on the extracted sampler: the VCO rows at slow and -40 C come from the vco deck of this datasheet's commit (with the start level of its dummy node, Design notes section 9.14) run at that crossing on the extraction of commit a28cad8, and the relock row is the model bench's run at 105 C at every corner.

The table gives the figures against their limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Bench
   * - lowest VCO frequency (GHz)
     - 8.850
     - 8.470
     - 9.274
     - at most 9.40
     - vco
   * - highest VCO frequency (GHz)
     - 10.379
     - 9.973
     - 10.817
     - at least 9.80
     - vco
   * - least band overlap (% of a step)
     - 74.1
     - 52.9
     - 89.8
     - at least 30
     - vco
   * - Kvco over Vtune 0.35 to 0.85 V (MHz/V)
     - 197 to 206
     - 195 to 216
     - 195 to 207
     -
     - vco
   * - coil Q at 9.6 GHz, differential
     - 11.08
     - 10.38
     - 11.46
     - 10 to 12
     - vco
   * - worst npn Vce in the VCO (V)
     - 1.373
     - 1.379
     - 1.430
     - at most 1.6
     - vco
   * - worst thin-oxide gate voltage on the tank (V)
     - 1.244
     - 1.183
     - 1.304
     - at most 1.32
     - vco
   * - helper dead zone (ps)
     - 127.4
     - 173.9
     - 109.2
     - at least 63
     - dzpump
   * - helper switch kick (fC)
     - 3.05
     - 2.72
     - 5.53
     - at most 8
     - dzpump
   * - divide-by-6 start, worst of 8 states (cycles)
     - 1
     - 1
     - 1
     - at most 3
     - tspc_div6
   * - divide-by-6 ratio
     - 5.998
     - 6.002
     - 6.001
     - 5.99 to 6.01
     - tspc_div6
   * - worst voltage across a thin-oxide device of the dividers (V)
     - 1.453
     - 1.339
     - 1.425
     - at most 1.32, not met
     - tspc_div6
   * - quadrature error without mismatch (deg)
     - 0.022
     - 0.081
     - 0.037
     - at most 2
     - quadrature
   * - quadrature error, worst of 20 mismatch samples (deg)
     - 1.416
     -
     -
     - at most 2
     - quadrature
   * - Vtune step at pump enable (mV)
     - 5.83
     - 4.76
     - 7.15
     - at most 5, not met at tt and fast
     - pump_enable
   * - standby leakage into vtune (nA)
     - 0.028
     - 0.097
     - 0.055
     - at most 1
     - leakage
   * - reference spur, larger sideband (dBc)
     - -56.99
     - -54.45
     - -58.94
     - at most -42
     - spur
   * - charge kicked into the tank per clock edge (fC)
     - 0.349
     - 0.564
     - 0.243
     - at most 0.5, not met
     - sspd_kick
   * - tank load change between track and hold (%)
     - 1.99
     - 1.33
     - 2.34
     - at most 10
     - sspd_kick
   * - loop settled timing error, last 20 reference cycles (ps)
     - 1.952
     - 2.424
     - 1.749
     - at most 5
     - loop, settling run
   * - timing drift in lock (ps per reference cycle)
     - 0.0499
     - 0.0487
     - 0.0660
     - at most 0.1
     - loop, settling run
   * - VCO cycles per reference cycle, last 20 cycles
     - 24.00047
     - 24.00047
     - 24.00067
     - 23.99 to 24.01
     - loop, settling run
   * - VCO cycles in ten reference cycles from a 30 ps error
     - 239.927
     - 239.939
     - 239.924
     - 239.5 to 240.5
     - loop, ten-cycle run
   * - correction of the timing error in ten cycles (%)
     - 23.5
     - 19.3
     - 24.6
     - at least 10
     - loop, ten-cycle run
   * - model against the transistor runs (%)
     - 5.9
     - 10.4
     - 7.1
     - at most 20
     - loop
   * - power of both supplies with output drive (mW)
     - 71.77
     - 62.06
     - 82.33
     - at most 120
     - loop, settling run
   * - cold lock (us)
     - 13.60
     - 13.76
     - 14.12
     - at most 20
     - model
   * - closed-loop bandwidth over 392 to 408 MHz (MHz)
     - 8.47 to 10.79
     - 7.89 to 9.58
     - 7.40 to 9.21
     - 5 to 12
     - model
   * - phase margin, worst over 392 to 408 MHz (deg)
     - 58.6
     - 57.3
     - 59.1
     - at least 55
     - model

The block benches were also run at the crossings of the specification's ranges, slow at -40 C and fast at 105 C with the low supplies (1.14 V, 2.375 V). The table gives those runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - fast, 105 C
     - fast, 105 C, 1.14 V, 2.375 V
     - Limit
     - Bench
   * - lowest / highest VCO frequency (GHz)
     - 8.488 / 9.996
     -
     - 9.282 / 10.853
     - at most 9.40 / at least 9.80
     - vco
   * - least band overlap (% of a step)
     - 53.3
     -
     - 105.6
     - at least 30
     - vco
   * - quadrature error without mismatch (deg)
     - 0.070
     - 0.037
     - 0.019
     - at most 2
     - quadrature
   * - divide-by-6 start (cycles) and thin-oxide stress (V)
     - 1 and 1.365
     -
     - 1 and 1.301
     - at most 3 and 1.32
     - tspc_div6
   * - helper dead zone (ps)
     - 176.6
     - 108.2
     -
     - at least 63
     - dzpump
   * - Vtune step at pump enable (mV)
     - 0.704
     -
     - 1.071
     - at most 5
     - pump_enable
   * - standby leakage into vtune (nA)
     -
     - 0.307 (tt: 0.146)
     - 1.82, not met
     - at most 1
     - leakage
   * - relock after 100 us of standby (us)
     -
     - 0.287 (tt: 0.273, slow: 0.360)
     -
     - at most 1.0
     - model

The reference spur is read by the spur bench from a closed sub-sampling loop of vcocore, the drawn sampler (extracted), refbuf, loopfilter, bias and the cml_div2 load, started near lock at each corner. The larger sideband at fref is taken from the tank's zero crossings over two reference cycles after the first, at a 0.5 ps step (a 0.25 ps run at tt moved it by 0.02 dB). On the extracted sampler at tt it reads -57.0 dBc. A development run of the same bench on the schematic sampler, before it was drawn and before its track-clock inverter was widened, read -70.9 dBc. On an earlier extraction of the same floorplan, a fit of each half-cycle of the phase put the difference in the tank's load between the track and hold phases (1.1 MHz of VCO frequency, -61 dBc) and in unequal kicks at the two clock edges (-63.5 dBc). The Vtune ripple at fref is 0.48 mV at tt, which through the measured Kvco alone gives -77.5 dBc. The jitter is not estimated yet, and stands on the pending list with every other open item.

5. Lock and relock behaviour
============================

The loop bench runs two shorter runs at each corner in place of the whole transistor loop, which took 45 CPU minutes at tt. Both start from a band search and a Vtune found by secant steps on the oscillator with its real loads, and from an operating point solved with Vtune and the filter's zero node held by .ic and the dividers in reset, without uic.

* The settling run keeps every block on transistors except the oscillator and the dividers, which are behavioural models fitted to the bench's own short transistor runs at that corner. The loop settles, then the reference, with real 100 ps edges through 50 ohm, steps by 30 ps. The run lasts until the timing error has settled, and its last 20 reference cycles give the residual, the drift, the cycle count and the power.
* The ten-cycle run holds every block on transistors and starts in lock with a 30 ps timing error. It counts the VCO cycles over ten reference cycles and the share of the error that the loop has removed.

The loop model is fitted to the same corner and run from the same phase step, and its timing error is compared with both runs (model_error_pct). At tt the bench picked band 6 with Vtune at 0.387 V in lock, its settling run took 1088 CPU seconds, and the whole bench 2030. At slow it picked band 2 at 0.397 V and took 1920 CPU seconds in all, and at fast band 11 at 0.382 V and 2977 CPU seconds, 1904 of them in a settling run of 328 ns. These figures come from `signoff sim signoff/pinsampler.toml loop --corner CORNER` runs of commit a28cad8, with the extracted sampler.

The figure below shows the lock transient of the tt settling run and the ten-cycle run of that loop bench run (doc/plots/plot_lock.py on their traces).

.. image:: plots/lock_transient.png

The whole transistor loop is the main job (`make loop` at tt, `make loop-corners` at slow and fast). It starts from lock with a 30 ps timing error and runs until the error has settled, at most 160 reference cycles. Its run at tt (`make loop`, that is `signoff sim signoff/pinsampler.toml loop --corner tt` with PINSAMPLER_LOOP=whole, on the schematic sampler before it was drawn, with the loop bench as it was before its top-level decks stepped gmin, which gives the same operating point at tt within 1e-16 V) picked band 6, started 37.4 ps from the settled timing and settled within 130 ns. Over its last 20 reference cycles the timing varied by 1.061 ps (residual_ps, at most 5), drifted by 0.039 ps per cycle, the VCO ran 23.99949 cycles per reference cycle, and both supplies drew 71.6 mW. Ten cycles after the start it had counted 239.893 VCO cycles and removed 29.8 % of the error. The model on that corner's fitted parameters followed its timing within 14.9 %. The run took 2721 CPU seconds. The whole loop has not been run with the drawn sampler, and the whole runs at slow and fast (`make loop-corners`) were started on the schematic sampler but had not finished, so the whole loop is measured at tt on the schematic sampler only.

Cold lock, relock, bandwidth and phase margin come from the loop model of section 7 driven by the RTL of section 6. Cold lock is taken from the release of rst_n, with the band at mid-code and Vtune preset, until the timing error stays within 5 ps, at 392, 404 and 408 MHz and in the relock case at 400 MHz. Relock follows 100 us of standby at 105 C, with Vtune drooping by the fitted leakage.

6. Control logic
================

The control logic (rtl/pinsampler_logic.sv) is synthesisable SystemVerilog clocked by clk_ref4, the 100 MHz output of the reference divide-by-4. It starts the loop from reset, searches the band, hands over from the helper to the sub-sampling detector, watches the lock and keeps the band through standby. The controller of the converter reaches it through a register bus timed by pclk, a copy of clk_ref4 brought out as a port.

6.1 Sequence
------------

The sequencer moves through the states below. Times are at fref = 400 MHz, so one clk_ref4 cycle is 10 ns.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Analog controls
     - Leaves when
   * - 0
     - RESET
     - everything off, dividers in reset
     - enable is set and standby is low
   * - 1
     - PRESET
     - VCO on, preset holds Vtune at 0.6 V, band 1000
     - 50 cycles (0.5 us) have passed, the dividers are released after 7
   * - 2
     - SEARCH
     - VCO on, preset
     - four trial bits are decided, 272 cycles each (10.88 us)
   * - 3
     - FLL
     - helper pump on, vtmon on
     - vtmon reads inside its window 50 cycles after entry; a trip steps the band
   * - 4
     - HANDOVER
     - helper pump on, flag cleared and watched
     - the dead-zone flag stays low for 66 cycles; a flag returns to FLL
   * - 5
     - LOCKED
     - sampler pump on, helper off, drivers on
     - a loss of lock or a vtmon trip returns to FLL
   * - 6
     - STANDBY
     - everything off except the kept band; Vtune droops on the filter
     - standby is released
   * - 7
     - WAKE
     - VCO on, dividers released after 7 cycles, sampler pump on
     - 11 cycles (0.11 us), then LOCKED with locked asserted 0.5 us later
   * - 8
     - FAIL
     - everything off, cal_fail set
     - enable is cleared

The enables are decoded from the next state and registered, so the helper pump and the sampler pump change on the same clk_ref4 edge and never run together.

The band search is binary from code 1000. Each trial bit waits 16 cycles for the VCO and counts feedback edges over a 256-cycle window. The VCO is fast enough when the count is at least 1020 of the 1024 expected at exactly 24 fref, and code 0 is the highest band, so a fast trial keeps its bit set. The rule at 1020 rather than 1024 centres Vtune near 0.6 V in the chosen band.

In FLL, vtmon is read 50 cycles after entry. A trip moves the band one code toward the target, at most twice. A third step, a step past an end code or 800 cycles in FLL and HANDOVER together send the sequence back through PRESET and SEARCH once more, and only a second failure sets cal_fail. A loss of lock raised by vtmon in LOCKED also steps the band. A wake from standby goes to WAKE only when the kept band had reached lock, and to PRESET otherwise.

6.2 Counting and lock detection
-------------------------------

The feedback count is a Johnson divide-by-4 (fb_q0 and fb_q1 from the analog top level) below a Gray-coded upper count on clk_fb4. The upper count is also captured on the opposite clk_fb4 edge, and the Johnson bits sampled on clk_ref4 select whichever copy was stable, so a sample taken between a low-bit change and an upper-bit change never reads four counts low.

In LOCKED the running difference between the feedback count and four counts per clk_ref4 cycle is watched. A difference of one count either way is the ambiguity of the crossing and never an error. A difference of two counts is a loss of lock. locked is asserted after four clean windows of 64 cycles. A watchdog on clk_fb4 sets ref_lost after 16 clk_fb4 cycles without a clk_ref4 toggle, clears locked, and the sequence returns to FLL when the reference comes back.

6.3 Ports
---------

The logic's ports are listed below. The analog controls carry the names of the ports of the analog top level.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rst_n
     - in
     - asynchronous reset, released synchronously on each clock
   * - standby
     - in
     - standby request, ORed with the register bit
   * - clk_ref4, clk_fb4, fb_q0, fb_q1
     - in
     - divided reference, divided feedback and its Johnson bits
   * - vt_low, vt_high, fll_flag
     - in
     - vtmon outputs and the helper's dead-zone flag, synchronised inside
   * - band[3:0], preset, bias_en, vco_en, sspd_en, fll_en, fll_clr, drv_en, div_rst, vtmon_en
     - out
     - analog controls
   * - locked, cal_fail, ref_lost
     - out
     - status
   * - pclk
     - out
     - bus clock, clk_ref4 passed through for a buffer in the flow
   * - psel, penable, pwrite, paddr[3:0], pwdata[15:0], prdata[15:0]
     - in, out
     - register bus, no wait states

6.4 Registers
-------------

The register map is given below. Unused addresses and bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Field
     - Access
     - Reset
   * - 0x0
     - CONTROL
     - 0, 1, 2, 7:4
     - enable, standby, override, manual_band
     - rw
     - 1, 0, 0, 1000
   * - 0x1
     - STATUS
     - 3:0, 7:4, 8, 9, 10
     - state, band, locked, cal_fail, ref_lost
     - ro
     - 0
   * - 0x2
     - COUNT
     - 11:0
     - feedback count of the last search window
     - ro
     - 0
   * - 0x3
     - EVENTS
     - 0, 1, 2
     - reference lost, lock lost, second search
     - w1c
     - 0

With override set the search is skipped and manual_band is used, and a vtmon trip goes straight to FAIL.

7. Loop model
=============

The loop model (model/) advances the PLL one reference period at a time. It holds no time step of its own: between charge events the filter and the pump's poles form one linear system, which is propagated exactly. The same fitted parameters drive the RTL testbench (cold lock, relock, band choice) and the linear loop (bandwidth and phase margin).

7.1 Equations
-------------

The VCO phase φ is counted in cycles. The reference edge t_k samples it, and the held differential voltage is

    v_h(k) = G · a(b, Vt) · sin(2π φ(t_k)) + v_os

where G is the held gain, v_os the held offset and a(b, Vt) the tank amplitude in band b at Vtune Vt relative to the amplitude at which G was fitted. With the reference stopped, the hold capacitors keep the last sample.

The pump's static current I_s(v) is a fitted cubic in the held voltage. The pump sees v_h for the hold part D of the period and a shorted input for the rest, and its output passes two real poles τ_1 and τ_2 into vtune. Over a steady period the mean current is Ī(φ) = D · I_s(G a sin(2π φ) + v_os) + (1 − D) · I_s(0). The stable lock points are the phases where Ī(φ) falls through zero as φ rises, and the detector gain is K_pd = |dĪ/dφ| / 2π. A pump offset larger than the swing of Ī leaves no lock point.

The filter has R1 from vtune to the zero node, C1 on the zero node and C2 on vtune:

    C2(Vt) · dVt/dt = i_pump + i_helper + i_leak − (Vt − Vz) / R1
    C1 · dVz/dt     = (Vt − Vz) / R1

C2 holds the varactors' share and is a table in Vt. While preset is asserted, the preset level drives the zero node through its switch resistance.

The VCO frequency is F(b, Vt), interpolated in a 16 by 49 table (code 0 is the highest band), and φ is its integral. A feedback edge falls every 24 VCO cycles. The first edge after div_rst is released comes after 0 to 24 cycles, drawn from a seeded generator.

The helper is a tri-state pfd. A pulse of width w passes the helper current I_h for w − t_dz only, and any pulse that passes charge sets the sticky fll_flag, which fll_clr clears. In standby only the leakage i_leak(Vt) reaches vtune, so Vtune droops at about i_leak / (C1 + C2).

The open-loop gain at an operating point is

    L(s) = K_pd · H_p(s) · Z(s) · 2π Kvco / s · exp(−s / (2 f_ref))

with Z(s) the filter's impedance, H_p(s) the two pump poles and the exponential standing for the hold of half a reference period on average. No divider sits in the loop. The bandwidth is the closed-loop −3 dB frequency of L / (1 + L), and the phase margin is taken at the unity-gain crossover of L.

7.2 Fitted values
-----------------

Each corner is fitted from its own block runs, which the model bench runs itself through the corner's header and netlist, and nothing is shared between benches. The table gives the fitted values (params.json) of the model bench's runs of commit a28cad8 (`signoff sim signoff/pinsampler.toml model --corner CORNER`), with the extracted sampler and the other blocks as schematics; slow runs at 105 C, its own temperature, and the 105 C runs of tt and fast feed the relock row. Kvco and the pump slope are read off the fitted curves at 0.6 V and at zero held voltage, and K_pd is the held gain times the pump slope times the hold fraction.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt 27 C
     - slow 105 C
     - fast -40 C
     - tt 105 C
     - fast 105 C
   * - Kvco in band 8 at 0.6 V (MHz/V)
     - 198
     - 180
     - 222
     - 196
     - 222
   * - held gain G (mV)
     - 127.8
     - 97.0
     - 126.3
     - 133.7
     - 161.1
   * - pump slope (uS)
     - 110.8
     - 107.0
     - 109.8
     - 131.5
     - 108.4
   * - pump poles (ns)
     - 0.29, 4.29
     - 0.34, 6.01
     - 0.18, 3.78
     - 0.27, 4.43
     - 0.42, 3.94
   * - K_pd (uA/rad)
     - 7.07
     - 5.20
     - 6.92
     - 8.79
     - 8.73
   * - R1 (kohm), C1 (pF)
     - 4.00, 35.1
     - 4.45, 38.6
     - 3.57, 31.6
     - 4.05, 35.1
     - 3.65, 31.6
   * - C2 at 0.2 and 1.0 V (pF)
     - 1.09, 0.91
     - 1.14, 0.96
     - 1.04, 0.86
     - 1.10, 0.92
     - 1.06, 0.89
   * - standby leakage (nA)
     - 0.03
     - 0.10
     - 0.06
     - 0.15
     - 0.31
   * - helper dead zone (ps), current (uA)
     - 154, 415
     - 264, 331
     - 99, 394
     - 168, 547
     - 117, 659
   * - preset level (V)
     - 0.597
     - 0.583
     - 0.621
     - 0.607
     - 0.635

The loop figures of those runs are given below.

.. list-table::
   :header-rows: 1

   * - Run
     - cold_lock_us
     - relock_us
     - bandwidth (MHz)
     - phase margin (deg)
     - CPU (s)
   * - tt 27 C
     - 13.60
     - 0.315
     - 8.47 to 10.79
     - 58.6
     - 306
   * - slow 105 C
     - 13.76
     - 0.360
     - 7.89 to 9.58
     - 57.3
     - 324
   * - fast -40 C
     - 14.12
     - 0.343
     - 7.40 to 9.21
     - 59.1
     - 322
   * - tt 105 C
     - 13.49
     - 0.273
     - 10.99 to 14.00
     - 55.5
     - 311
   * - fast 105 C
     - 12.93
     - 0.287
     - 9.90 to 12.67
     - 56.1
     - 283

The bandwidth rows are judged at each corner's own temperature. Note that tt and fast at 105 C reach 14.0 and 12.7 MHz, over the 12 MHz of the bandwidth row, because their tank amplitude and with it K_pd are the largest of all runs. These are not corners of the sign-off, and they stand on the pending list. The drawn sampler's wider track-clock inverter raised the pump slope from 88 to 111 uS at tt, more than its wiring cut the held gain (149 to 128 mV), so every bandwidth rose against the schematic sampler's.

The model holds no noise, so it gives no jitter yet. The loop follows a moving reference up to about K_pd Kvco / (C1 + C2), 35 MHz/us at the VCO at tt, and slips cycles above it.

8. Area and layout
==================

The sampler and pump (sspd) is the one drawn block. It is placed by layout/sspd.py from the kit's own PCells, checked with the kit's KLayout DRC deck and by LVS against its schematic, and extracted by Magic with capacitance only. Every bench that holds the sspd simulates that extraction. The other blocks are schematic netlists with estimated wire loads.

.. image:: plots/sspd_layout.png
   :width: 30%

The cell measures 31.42 um by 118.7 um (3730 um2) and holds 407 fF of wiring capacitance in all. The tank inputs vcop and vcon come down from the top edge on TopMetal1 onto the coupling capacitors. Below them the two samplers lie mirror-symmetric about the vertical axis, each hold capacitor beside its switch and the dummy's capacitor beside the hold capacitor. The switch clocks ckt and ckc run down the axis on Metal4 between grounded Metal4 trunks, and a grounded Metal3 track parts the hold nodes from the other tracks. The bias resistors and the clock and enable inverters follow, then the pump (tails, cascodes, mirrors, output switches and the dummy follower) with the vcm and dummy-node capacitors over it. vtune, ibias, vdd and vss leave at the bottom edge on Metal4, and ck_ref and en enter from the left edge on Metal3.

The table gives the wiring capacitance of the sampler's own nodes, from the extraction of commit a28cad8 (`signoff extract signoff/sspd.toml sspd`).

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Node
     - Wiring (fF)
   * - sp, sn (coupled input)
     - 5.72, 5.78
     - ckt, ckc (switch clocks)
     - 20.8, 18.4
   * - hp, hn (hold)
     - 4.08, 4.09
     - vcm
     - 22.0
   * - dp, dn (dummy hold)
     - 2.93, 2.93
     - vdum (dummy node)
     - 25.0
   * - gp, gn (pump input)
     - 7.00, 6.97
     - vtune
     - 9.06

The sampler's own sign-off, `signoff run signoff/sspd.toml`, requires zero DRC errors, an LVS match and its rows from the kick bench, and plants a hold capacitor's top plate on the wrong net, which LVS must catch. The area of the other blocks is not drawn yet.

9. Verification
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
     - 16 bands and a Vtune sweep with the bias block, the switching sspd, both dividers, the drivers with their trees and the Q dummy on the tank
     - vco_low_end, vco_high_end, band_overlap, vco_breakdown, vco_gate_stress, coil_q and the three cold rows
   * - dzpump
     - deck
     - pfd and dzpump on the bias block, fed by refbuf and the tspc_div6 feedback, with the sampler on ck_ref; dead zone by bisection on both signs, switch kick
     - deadzone, helper_kick
   * - tspc_div6
     - deck
     - bias, cml_div2 and cml2cmos ahead of tspc_div6, started from each of its 8 states, loaded by the pfd, tspc_div4 and standard-cell inputs
     - div6_start, div6_ratio, div6_start_cold, tspc_lv_max
   * - quadrature
     - deck
     - VCO, bias, sspd, both dividers, the Q dummy and both drivers into four clock trees, at the corners and in 20 mismatch samples
     - quadrature_corners, quadrature_mismatch, quadrature_cold
   * - pump_enable
     - deck
     - sspd, refbuf, loopfilter and bias with zero input while the pump is enabled
     - pump_enable_step
   * - leakage
     - deck
     - standby operating point with every block's vtune pin on its own source, at 0.2, 0.6 and 1.0 V
     - vtune_leakage, vtune_leakage_hot
   * - loop
     - command
     - the settling run and the ten-cycle run of section 5, and the model against both
     - lock_typical, lock_corners, lock_count, lock_drift, ten_cycle_count, ten_cycle_correction, model_agreement, power
   * - model
     - command
     - the fit of section 7 at the corner, the RTL on the model from reset, and the linear loop
     - cold_lock, relock, relock_stretch, bandwidth_low, bandwidth_high, phase_margin
   * - spur
     - command
     - vcocore with the coil, the switching sspd and its dummy, refbuf through 50 ohm, loopfilter, bias and the cml_div2 load, as a closed sub-sampling loop started near lock; sidebands at fref from the tank's zero crossings, and Vtune ripple through the measured Kvco
     - reference_spur
   * - logic
     - command
     - 16 cocotb cases of the RTL on Icarus around the nominal model, and a reset test
     - logic_bench, logic_search_fails, logic_reset
   * - sspd_kick (signoff/sspd.toml)
     - deck
     - the sspd alone on a 0.3 V tank at 24 fref, locked by its mean pump current, clocked through 50 ohm with 30 ps edges; charge into the tank at each clock edge and the tank load in each phase
     - tank_kick, load_change

The logic bench runs the RTL under cocotb on Icarus around the loop model with its typical parameters (model/nominal.json, written by the fit). Its cases are cold lock at 392, 400 and 408 MHz, relock, standby during SEARCH, a reference beyond reach on each side, an FLL time-out, a stopped reference, a vtmon loss, a reference step across the range, a band step, handover, the Gray crossing with the low bits delayed against the upper bits, a sweep of the feedback offset in lock and the register bus. The reset test checks that no output is unknown after reset.

The planted faults are patches that the sign-off applies to a copy of the tree. Each must fail its row.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it plants
     - Row it must fail
   * - no_deadzone_delay
     - the dead-zone gates tied to the undelayed pfd pulses
     - deadzone
   * - band_search
     - the band search's comparison inverted
     - logic_bench
   * - pump_mirror
     - the sink mirror of the sampler pump at twice its width, in the schematic and the layout alike, which removes the lock point
     - cold_lock
   * - hold_cap_net (signoff/sspd.toml)
     - the top plate of the hold capacitor CHP wired to the dummy's hold node in the layout
     - LVS
   * - spur_load_modulation
     - 40 fF switched onto one tank side by ck_ref in the track phase of the spur bench
     - reference_spur

The measurement code and the model have pytest cases with known answers: the loop bench's timing measures (a sine at exactly 24 fref, a known timing modulation, a free-running VCO 2 MHz off, which must fail, and missing or garbled input), the spur measure (a phase-modulated tone of index 0.01 rad, which must read -46.02 dBc, amplitude and phase modulation with either sideband the larger, Vtune ripple through a known Kvco, and missing, short, NaN or garbled input, which must fail), the model (a linear loop with a known bandwidth and margin, the fit functions on synthetic input) and the logic harness.

Every open row and every part not built yet stands in signoff/pending with its reason.
