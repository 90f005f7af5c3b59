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

The figures below come from the kit's models at the corners of the sign-off configuration (tt: 1.2 V, 2.5 V, 27 C; slow: ss, 1.14 V, 2.375 V, 105 C, wcs passives and npn; fast: ff, 1.26 V, 2.625 V, -40 C, bcs). Every figure of the first table comes from the clean-clone sign-off run of commit 168bc21 (`.ci/run`, which runs `signoff run` on every configuration), whose circuits, benches and model are those of this datasheet, except the logic rows, which come from `signoff sim` runs of the logic and flow benches of this design, and the Kvco row, which comes from the vco deck's runs of commit c2ca55a on the same VCO. The vco deck now saves only the vectors that it reads, with every figure bit-identical in signoff sim runs at tt, tt -40 C and slow -40 C. The Source column says what was simulated. "extracted" marks a bench that holds the drawn sampler and pump as its capacitance-only extraction and every other block as its schematic with estimated wire loads, "schematic" one without the sampler, "model" the loop model fitted at that corner and driven by the RTL, and "routed" the logic after the OpenROAD flow. The relock row is judged at 105 C, so its tt and fast figures come from the model bench's runs at 105 C. The logic and flow rows have no corner of their own, and the flow times its slow and fast Liberty corners in one run.

The table gives the figures against their limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Bench
     - Source
   * - lowest VCO frequency (GHz)
     - 8.850
     - 8.470
     - 9.274
     - at most 9.40
     - vco
     - extracted
   * - highest VCO frequency (GHz)
     - 10.379
     - 9.974
     - 10.818
     - at least 9.80
     - vco
     - extracted
   * - least band overlap (% of a step)
     - 74.1
     - 52.8
     - 89.9
     - at least 30
     - vco
     - extracted
   * - Kvco over Vtune 0.35 to 0.85 V (MHz/V)
     - 197 to 206
     - 195 to 216
     - 195 to 207
     -
     - vco
     - extracted
   * - coil Q at 9.6 GHz, differential
     - 11.09
     - 10.38
     - 11.41
     - 10 to 12
     - vco
     - extracted
   * - worst npn Vce in the VCO (V)
     - 1.374
     - 1.379
     - 1.430
     - at most 1.6
     - vco
     - extracted
   * - worst thin-oxide gate voltage on the tank (V)
     - 1.244
     - 1.183
     - 1.304
     - at most 1.32
     - vco
     - extracted
   * - helper dead zone, up and dn pulses (ps)
     - 127.4, 224.2
     - 166.0, 302.7
     - 101.3, 164.3
     - at least 63
     - dzpump_up, dzpump_dn
     - extracted
   * - helper switch kick, up and dn pulses (fC)
     - 2.98, 0.37
     - 1.85, 2.90
     - 5.45, 3.58
     - at most 8
     - dzpump_up, dzpump_dn
     - extracted
   * - helper charge in a cycle at rest, edges coinciding, worst of 8 mismatch samples (fC)
     - 0.058
     - 0.002
     - 0.007
     - at most 2, flag low
     - dzpump_lock
     - extracted
   * - divide-by-6 start, worst of 8 states (cycles)
     - 1
     - 1
     - 1
     - at most 3
     - tspc_div6
     - schematic
   * - divide-by-6 ratio
     - 5.998
     - 6.002
     - 6.001
     - 5.99 to 6.01
     - tspc_div6
     - schematic
   * - worst voltage across a thin-oxide device of the dividers (V)
     - 1.453
     - 1.339
     - 1.425
     - at most 1.32, not met
     - tspc_div6
     - schematic
   * - quadrature error without mismatch (deg)
     - 0.022
     - 0.081
     - 0.037
     - at most 2
     - quadrature
     - extracted
   * - quadrature error, worst of 20 mismatch samples (deg)
     - 1.416
     - fails
     -
     - at most 2, not met at slow
     - quadrature
     - extracted
   * - Vtune step at pump enable (mV)
     - 1.89
     - 2.90
     - 2.66
     - at most 5
     - pump_enable
     - extracted
   * - standby leakage into vtune (nA)
     - 0.028
     - 0.097
     - 0.055
     - at most 1
     - leakage
     - extracted
   * - reference spur, larger sideband (dBc)
     - -56.98
     - -54.45
     - -58.93
     - at most -42
     - spur
     - extracted
   * - charge kicked into the tank per clock edge (fC)
     - 0.359
     - 0.551
     - 0.252
     - at most 0.5, not met
     - sspd_kick
     - extracted
   * - tank load change between track and hold (%)
     - 1.98
     - 1.34
     - 2.33
     - at most 10
     - sspd_kick
     - extracted
   * - power of refbuf, sspd and bias (mW)
     - 2.48
     -
     -
     - at most 3
     - power
     - extracted
   * - loop settled timing error, last 20 reference cycles (ps)
     - 2.412
     - 2.441
     - 1.613
     - at most 5
     - loop, settling run
     - extracted
   * - timing drift in lock (ps per reference cycle)
     - 0.0479
     - 0.0435
     - 0.0490
     - at most 0.1
     - loop, settling run
     - extracted
   * - VCO cycles per reference cycle, last 20 cycles
     - 24.00046
     - 24.00041
     - 24.00047
     - 23.99 to 24.01
     - loop, settling run
     - extracted
   * - VCO cycles in ten reference cycles from a 30 ps error
     - 239.912
     - 239.918
     - 239.908
     - 239.5 to 240.5
     - loop, ten-cycle run
     - extracted
   * - correction of the timing error in ten cycles (%)
     - 28.2
     - 25.5
     - 29.7
     - at least 10
     - loop, ten-cycle run
     - extracted
   * - model against the transistor runs (%)
     - 7.1
     - 11.2
     - 6.2
     - at most 20
     - loop
     - extracted and model
   * - power of both supplies with output drive (mW)
     - 71.77
     - 62.06
     - 82.33
     - at most 120
     - loop, ten-cycle run
     - extracted
   * - cold lock (us)
     - 13.42
     - 14.00
     - 14.16
     - at most 20
     - model
     - model
   * - relock after 100 us of standby at 105 C (us)
     - 0.435
     - 0.532
     - 0.345
     - at most 1.0 (stretch 0.5)
     - model
     - model
   * - closed-loop bandwidth over 392 to 408 MHz (MHz)
     - 6.60 to 8.35
     - 5.45 to 6.60
     - 6.46 to 8.01
     - 5 to 12
     - model
     - model
   * - phase margin, worst over 392 to 408 MHz (deg)
     - 61.6
     - 62.2
     - 60.6
     - at least 55
     - model
     - model
   * - integrated jitter at 4.8 GHz, 10 kHz to 40 MHz (ps rms)
     - 0.099
     - 0.133
     - 0.092
     - at most 1.5 (stretch 1.2)
     - model
     - model, estimate from .noise and the ISF
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     -
     -
     - 0
     - logic
     - RTL on the model
   * - logic DRC and electrical violations after routing
     - 0, 0
     -
     -
     - 0
     - flow
     - routed
   * - logic setup and hold slack at slow and at fast (ns)
     - 3.201, 0.159 and 4.134, 0.096
     -
     -
     - at least 0
     - flow
     - routed

The figure below shows the tuning curves of the vco bench's run at tt (doc/plots/plot_tuning.py on its vco_tuning.dat).

.. image:: plots/tuning_curves.png

The block benches were also run at the crossings of the specification's ranges, slow at -40 C and fast at 105 C with the low supplies (1.14 V, 2.375 V). The sign-off run of commit c2ca55a holds the slow, -40 C runs of the tspc_div6 and quadrature benches, and the 105 C runs of the leakage bench and of the model bench at tt and fast, and those entries come from it. The slow, -40 C entries of the vco bench come from the `signoff sim` run of this datasheet's vco deck at that crossing. The helper's entries come from `signoff sim` of the dzpump_up, dzpump_dn and dzpump_lock benches of commit 86f2b81 at the crossings, with the extracted sampler. The other entries were made with `signoff sim signoff/pinsampler.toml BENCH --corner CORNER --at ...` on the schematic sampler before it was drawn. The table gives those runs.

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
     - 53.2
     -
     - 105.6
     - at least 30
     - vco
   * - quadrature error without mismatch (deg)
     - 0.074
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
   * - helper dead zone, the narrower side (ps)
     - 168.3
     - 108.0
     - 120.1
     - at least 63
     - dzpump_up, dzpump_dn
   * - helper charge a cycle at rest, worst of 8 mismatch samples (fC)
     - 0.001
     - 0.203
     - 0.062
     - at most 2, flag low
     - dzpump_lock
   * - Vtune step at pump enable (mV)
     - 0.704
     -
     - 1.071
     - at most 5
     - pump_enable
   * - standby leakage into vtune (nA)
     -
     - 0.302 (tt: 0.145)
     - 1.82, not met
     - at most 1
     - leakage
   * - relock after 100 us of standby (us)
     -
     - 0.287 (tt: 0.273, slow: 0.360)
     -
     - at most 1.0
     - model

The reference spur is read by the spur bench from a closed sub-sampling loop of vcocore, the drawn sampler (extracted), refbuf, loopfilter, bias and the cml_div2 load, started near lock at each corner. The larger sideband at fref is taken from the tank's zero crossings over two reference cycles after the first, at a 0.5 ps step (a 0.25 ps run at tt moved it by 0.02 dB). A development run of the same bench on the schematic sampler, before it was drawn and before its track-clock inverter was widened, read -70.9 dBc. On an earlier extraction of the same floorplan, a fit of each half-cycle of the phase put the difference in the tank's load between the track and hold phases (1.1 MHz of VCO frequency, -61 dBc) and in unequal kicks at the two clock edges (-63.5 dBc). The Vtune ripple at fref is 0.48 mV at tt, which through the measured Kvco alone gives -77.5 dBc.

4.1 Power
---------

The power of each block at tt is given below, read from the block's own supply sources in the bench named. The vco, quadrature, tspc_div6 and power benches give their blocks' figures in the clean-clone sign-off run of commit c2ca55a, and the logic's estimate comes from the flow bench of the same run. The analog blocks add up to 71.85 mW, against 71.77 mW that the loop bench's ten-cycle run of the whole analog top level on transistors draws over its ten counted reference cycles.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Power (mW)
     - Plan (mW)
     - Bench
   * - vcocore
     - 2.5 V
     - 11.79
     - 15
     - vco
   * - cml_div2 #1 (I/Q)
     - 2.5 V
     - 9.61
     - 20
     - quadrature
   * - cml_div2 #2 (feedback)
     - 2.5 V
     - 9.47
     - 10
     - quadrature
   * - cml_div2, Q dummy
     - 2.5 V
     - 9.47
     -
     - quadrature
   * - cml_driver I and Q
     - 2.5 V
     - 13.77 each, 27.54 in all
     - 25
     - quadrature
   * - bias
     - 2.5 V and 1.2 V
     - 1.866 and 0.183
     -
     - power
   * - refbuf
     - 1.2 V
     - 0.262
     -
     - power
   * - sspd (extracted)
     - 1.2 V
     - 0.173
     -
     - power
   * - refbuf, sspd and bias together
     -
     - 2.48
     - 3
     - power
   * - cml2cmos
     - 1.2 V
     - 0.931
     -
     - tspc_div6
   * - tspc_div6, tspc_div4 (two)
     - 1.2 V
     - 0.172, 0.022 each
     -
     - tspc_div6
   * - pfd, dzpump (disabled), vtmon, loopfilter
     - 1.2 V
     - 0.096, 0.199, 0.043, below 0.001
     -
     - power
   * - cml2cmos, dividers, pfd, dzpump and vtmon together
     - 1.2 V
     - 1.49
     - 3.5
     - tspc_div6, power
   * - analog blocks on 2.5 V
     -
     - 69.75
     -
     -
   * - analog blocks on 1.2 V
     -
     - 2.10
     -
     -
   * - control logic (estimate)
     - 1.2 V
     - 3.39 (fast), 2.21 (slow)
     - 0.5
     - flow

The CML drivers draw 2.5 mW over their line of the plan, and the Q dummy divider, which balances the load on the Q outputs of the first divider, has no line of its own. The whole still stays at 75 mW with the logic, against the 120 mW of the power row. The disabled dzpump keeps its reference branch and its dummy followers on, because its enable gates only the pump's foot switches. The logic's figure is the flow's power analysis with OpenSTA's default activity of 0.1 transitions per clock period at each input, not an activity from a logic run, and it lies well over the plan's estimate of 0.5 mW. It stands on the pending list.

4.2 Phase noise and jitter
--------------------------

The integrated jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench makes it at each corner, at the band and Vtune where the RTL settles the loop at 400 MHz (model/README.md, section 4, gives the method).

The VCO's impulse sensitivity function comes from one transient of the oscillator with its sampler, first divider and wire loads, kicked 20 times by 5 fC two cycles apart, and each kick's lasting phase shift is read from the zero crossings. The noise currents into the tank come from .noise at six points of the cycle, with the tank held at its instantaneous voltages. White noise at the carrier enters through the effective ISF, and flicker at 100 kHz through its mean value. The sampler's held kT/C and the pump's output noise come from .noise of the sspd, refbuf's noise over its edge slew gives white edge jitter that the loop multiplies like the reference, and R1 adds 4kT/R1. Each source is shaped by the fitted linear loop at the corner, taken at 9.6 GHz and referred to the 4.8 GHz outputs, and integrated from 10 kHz to 40 MHz. The reference source, the dividers and the drivers are left out.

The table gives the estimate by source, from the model bench runs of the clean-clone sign-off run of commit 0048571 (extracted sampler, other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 27 C
     - slow 105 C
     - fast -40 C
     - Limit
   * - integrated jitter at 4.8 GHz, 10 kHz to 40 MHz (ps rms)
     - 0.0991
     - 0.1330
     - 0.0925
     - at most 1.5 (stretch 1.2)
   * - of it VCO (ps)
     - 0.0733
     - 0.0938
     - 0.0712
     -
   * - of it sampler and pump (ps)
     - 0.0641
     - 0.0909
     - 0.0569
     -
   * - of it reference buffer (ps)
     - 0.0032
     - 0.0038
     - 0.0027
     -
   * - of it R1 (ps)
     - 0.0181
     - 0.0242
     - 0.0151
     -
   * - ISF, rms and mean
     - 0.707, +0.008
     - 0.709, +0.019
     - 0.706, -0.026
     -
   * - free-running VCO at 1 MHz from 9.6 GHz (dBc/Hz)
     - -106.6
     - -105.6
     - -106.8
     -
   * - held kT/C (mV rms), reference edge jitter (fs rms)
     - 0.663, 14.0
     - 0.734, 19.3
     - 0.590, 11.7
     -

The runs at 105 C of tt and fast give 0.0873 and 0.0968 ps. Slow is the worst corner because its K_pd is the lowest and with it the bandwidth, so more of the VCO's noise is left unsuppressed. The VCO and the sampler's pump share the noise around the 8 to 10 MHz bandwidth, and the pump's flicker sets the floor below 100 kHz. The mean of the ISF is uncertain to about 0.05, and enters only the flicker part of the VCO, which the loop suppresses. The estimate lies inside the plan's budget of 0.2 ps, whose dividers and drivers (0.06 ps) it does not hold. The figure below shows the phase noise by source at the slow corner (doc/plots/plot_phase_noise.py on the phase_noise.json of that sign-off run's model bench at slow).

.. image:: plots/phase_noise.png

5. Lock and relock behaviour
============================

The loop bench runs shorter runs at each corner in place of the whole transistor loop, which took 45 CPU minutes at tt. They start from a band search and a Vtune found by secant steps on the oscillator with its real loads, and from an operating point solved with Vtune and the filter's zero node held by .ic and the dividers in reset, without uic.

* The ten-cycle run holds every block on transistors and starts in lock with a 30 ps timing error. Its first reference period, with the sampler pump still off, is the probe of the top level. The run then counts the VCO cycles over ten reference cycles and the share of the error that the loop has removed, and gives the power of both supplies over those cycles.
* The settling run keeps the loop's blocks on transistors (refbuf, sspd, loopfilter, vtmon, bias and pfd) except the oscillator and the dividers, and leaves out what the locked loop cannot see. The output drivers are left out with their clock trees, because the divider models drive them from ideal sources; their bias outputs stay open, as those of the modelled dividers do. The helper pump is off in lock (fll_en low), so its switches, tails, mirrors, dummy follower and capacitors stay as drawn and its 33 standard cells stand as the 9 levels that en holds; the bench reads those levels from two operating points of the helper, with up and dn both low and both high, and fails if any of them moves or sits off a rail. The oscillator is a phase-domain model behind the tank's capacitance, with the bench's own tuning curve, offset, swing and common mode refitted on the probe. The CML dividers follow the VCO phase with the edges and levels of the probe, and the TSPC stages are Johnson counters with the delays of their own short run, the divide-by-6 stage clocked by its CML pair through the delay of cml2cmos and itself. The loop settles, then the reference, with real 100 ps edges through 50 ohm, steps by 30 ps. The run lasts until the timing error has settled, and its last 20 reference cycles give the residual, the drift and the cycle count.
* The step run is the same deck. Once it has settled it steps the reference by 5 ps, inside the detector's linear range, and 10 edges later the model VCO by 5 MHz.

The settling run, the step run, the rest of the ten-cycle run and the fit of the model run side by side. The model is fitted by model.fit, the decks and code of the model bench, at the bench's corner, so that the model check covers the fit that makes the model rows. The runs start in lock and stay there, so the fit leaves out the oscillator's restart and the helper (model.fit --locked), and the model refuses a VCO restart or an enabled helper on such a fit (tests/test_model.py). The model runs through each step from lock with the run's first error and meets every later event as the run did. Over the 10 edges after each step, the largest difference between the model's and the run's timing error, each taken from its own error just ahead of the step, is given in percent of what the run has taken out of the open-loop error by the last edge. The distance between the model's lock timing and the run's is given in percent of a quarter VCO period, the distance from the lock point to the detector's peak. model_error_pct is the worst of the four. A loop of 0.7 or 1.3 times the gain reads 25 to 30 % and a Kvco of the wrong sign 197 % (tests/test_model_agreement.py), and the lock timings of the two, the timing of the sampling edge against the VCO's rising crossing, are printed.

The settling and step runs at tt are also kept in tests/cases/settling_tt.json (`make recorded`), so that the model bench can hold its own fit at tt to them without a transistor run (model_agreement_recorded). The record carries a SHA-256 digest of every source that made it: the schematics, the SPICE files above them, the layout script of each drawn cell, the behavioural models and the loop bench's own code, read from the working tree by their paths in the project, so that neither the clone's path nor a file's time stamp enters it. The model bench computes the same digest, and a record whose digest differs is not read. The bench then prints a note naming the files that changed and no recorded_error_pct, so the row fails until the record is made again in the commit that changes those files. The model's own code is left out of the digest, because the model fit is what is held to the record.

The table below gives the loop bench's runs in the clean-clone sign-off run of commit 168bc21, with the extracted sampler and the other blocks as schematics. The CPU figures were taken with the sign-off's other benches running beside them on 8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band, Vtune in lock (V)
     - 6, 0.3867
     - 2, 0.3965
     - 11, 0.3817
   * - residual, last 20 cycles (ps)
     - 2.412
     - 2.441
     - 1.613
   * - drift (ps per cycle)
     - 0.0479
     - 0.0435
     - 0.0490
   * - VCO cycles per reference cycle
     - 24.00046
     - 24.00041
     - 24.00047
   * - settled within 5 ps after the 30 ps step (ns), run (ns)
     - 67.1, 292.8
     - 74.7, 287.9
     - 64.6, 317.7
   * - ten-cycle count, correction (%)
     - 239.912, 28.2
     - 239.918, 25.5
     - 239.908, 29.7
   * - power, ten-cycle run (mW)
     - 71.77
     - 62.06
     - 82.33
   * - lock timing, run and model (ps)
     - 22.67, 23.36
     - 33.31, 32.63
     - 15.36, 16.99
   * - model error, 30 ps / 5 ps / 5 MHz steps (%)
     - 2.4 / 5.1 / 7.1
     - 11.2 / 3.0 / 7.9
     - 3.0 / 3.4 / 5.9
   * - model error, lock timing (%)
     - 2.7
     - 2.6
     - 6.2
   * - model_error_pct (%)
     - 7.1
     - 11.2
     - 6.2
   * - CPU: tuning, detector, TSPC stages (s)
     - 69, 19, 28
     - 60, 18, 29
     - 82, 18, 34
   * - CPU: ten-cycle, settling, step runs (s)
     - 274, 192, 73
     - 282, 189, 68
     - 339, 227, 69
   * - CPU: model fit, whole bench (s)
     - 100, 807
     - 117, 819
     - 100, 940

The figure below shows the lock transient of the tt settling run and the ten-cycle run of that loop bench run (doc/plots/plot_lock.py on their traces).

.. image:: plots/lock_transient.png

The whole transistor loop is the main job (`make loop` at tt, `make loop-corners` at slow and fast). It starts from lock with a 30 ps timing error and runs until the error has settled, at most 160 reference cycles. Its run at tt (`make loop`, that is `signoff sim signoff/pinsampler.toml loop --corner tt` with PINSAMPLER_LOOP=whole, on the schematic sampler before it was drawn, with the loop bench as it was before its top-level decks stepped gmin, which gives the same operating point at tt within 1e-16 V) picked band 6, started 37.4 ps from the settled timing and settled within 130 ns. Over its last 20 reference cycles the timing varied by 1.061 ps (residual_ps, at most 5), drifted by 0.039 ps per cycle, the VCO ran 23.99949 cycles per reference cycle, and both supplies drew 71.6 mW. Ten cycles after the start it had counted 239.893 VCO cycles and removed 29.8 % of the error. The model on that corner's fitted parameters followed its timing within 14.9 %, by the earlier measure in percent of the start error and on the loop bench's own parameters of that time. The run took 2721 CPU seconds. The whole loop has not been run with the drawn sampler, and the whole runs at slow and fast (`make loop-corners`) were started on the schematic sampler but had not finished, so the whole loop is measured at tt on the schematic sampler only.

Cold lock, relock, bandwidth and phase margin come from the loop model of section 7 driven by the RTL of section 6. Cold lock is taken from the release of rst_n, with the band at mid-code and Vtune preset, until the timing error stays within 5 ps, at 392, 404 and 408 MHz and in the relock case at 400 MHz.

Standby stops the VCO, because the sequencer drops vco_en in STANDBY, and keeps the band while Vtune droops on the filter by the fitted leakage. WAKE enables the VCO again, holds the dividers in reset for 7 clk_ref4 cycles and enables the sampler pump from the eighth. The VCO builds up from noise within 3 ns and runs within 40 ppm of its settled frequency once it has (section 7.3), so the sampler first finds it at an arbitrary phase. The relock case therefore runs 100 us of standby at 105 C once and wakes 16 times from the loop as that standby left it, with the VCO phase at the first sample stepped in sixteenths of a cycle from the stable lock point, so that the detector's unstable point, half a cycle away, is among them. Each wake runs for 1.5 us, relock is the time from the release of standby until the timing error stays within 5 ps, and relock_us is the worst of the 16.

The table below gives the relock case of the model bench runs `signoff sim signoff/pinsampler.toml model --corner C` at tt, slow and fast (model, on the extracted sampler and the other blocks as schematics), each at the corner's own temperature and at 105 C. The wake phase is the VCO phase at the first sample, in cycles from the stable lock point. The slow corner's own temperature is 105 C, so its row stands for both.

.. list-table::
   :header-rows: 1

   * - Run
     - relock_us, worst of 16 (us)
     - best (us)
     - wake phase of the worst (cycles)
   * - tt 27 C
     - 0.430
     - 0.100
     - 0.5
   * - tt 105 C
     - 0.435
     - 0.100
     - 0.5
   * - slow 105 C
     - 0.532
     - 0.100
     - 0.5
   * - fast -40 C
     - 0.403
     - 0.100
     - 0.5
   * - fast 105 C
     - 0.345
     - 0.100
     - 0.5

Every worst case is the wake on the detector's unstable point, where the pump current is near zero and the loop must first drift off the point before it pulls the phase in. A wake on the lock point is within 5 ps from its first sample, about 0.1 us after the release of standby, when WAKE enables the sampler pump.

The figure below shows the relock case of the model bench at tt and 105 C in the clean-clone sign-off run of commit c2ca55a (doc/plots/plot_relock.py on its relock.csv and relock.json), before the wakes were stepped. After release the band search holds Vtune at the preset level while it counts, the helper then pulls the VCO to 24 fref, and the detector takes over at handover and settles the timing within 5 ps 13.13 us after release. Standby then keeps the band, stops the VCO and lets Vtune droop for 100 us. That model restarted the VCO at once, at full amplitude and at a phase drawn from its seed, which the sampler found 45 ps from its lock point. The loop pulls the phase back with a dip of Vtune and is within 5 ps 0.273 us after wake. The relock case now writes its trace up to the end of the wake on the lock point.

.. image:: plots/relock.png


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
     - a loss of lock or a vtmon trip returns to FLL, and the third before lock has held for 4096 cycles (40.96 us) goes to PRESET or FAIL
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
     - enable is cleared (standby is ignored)

The enables are decoded from the next state and registered, so the helper pump and the sampler pump change on the same clk_ref4 edge and never run together.

The band search is binary from code 1000. Each trial bit waits 16 cycles for the VCO and counts feedback edges over a 256-cycle window. The VCO is fast enough when the count is at least 1020 of the 1024 expected at exactly 24 fref, and code 0 is the highest band, so a fast trial keeps its bit set. The rule at 1020 rather than 1024 centres Vtune near 0.6 V in the chosen band.

In FLL, vtmon is read 50 cycles after entry. A trip moves the band one code toward the target, at most twice. A third step, a step past an end code or 800 cycles in FLL and HANDOVER together send the sequence back through PRESET and SEARCH once more, and only a second failure sets cal_fail. A loss of lock raised by vtmon in LOCKED also steps the band. A wake from standby goes to WAKE only when the kept band had reached lock, and to PRESET otherwise.

Each loss of lock or vtmon trip in LOCKED is counted, and the third is treated as a failure, so it starts the second search or sets cal_fail. The count clears once locked has been held for 4096 cycles (LOSS_WINDOW in rtl/sequencer.sv, with MAX_LOSSES at 2). That is about ten times the 3.7 us of a relock from FLL, and a step of the reference across the whole range costs a single loss. The mark of the second search is cleared by the same held lock rather than by the assertion of locked, so a loop that keeps losing lock ends in FAIL.

Standby has no effect in FAIL, so cal_fail stays set until rst_n is asserted or enable is written to 0 in CONTROL. Writing enable back to 1 starts the sequence again from PRESET.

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

With override set the search is skipped and manual_band is used, and a vtmon trip or a third loss of lock goes straight to FAIL.

6.5 Implementation
------------------

The logic is synthesised and laid out by the kit's stock OpenROAD flow (flow/run.sh with flow/config.mk) on the IHP SG13G2 standard cells. It is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run, with a 5 % early and late derate, clk_ref4 at 100 MHz and clk_fb4 at its fastest, 102 MHz. The register bus is constrained against pclk, the buffered clk_ref4 brought out of the block, with 30 % of the period for the controller on each side and no hold margin of its own. The two clock domains are asynchronous, and the inputs from the analog blocks are levels caught by two-flop synchronisers, bounded at 5 ns and left without hold checks. The table gives the routed block's figures from the flow bench run `signoff sim signoff/pinsampler.toml flow` of this design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - DRC violations after routing
     - 0
     - 0
   * - slew, capacitance and fanout violations
     - 0
     - 0
   * - setup and hold slack at slow (ns)
     - 3.201, 0.159
     - at least 0
   * - setup and hold slack at fast (ns)
     - 4.134, 0.096
     - at least 0
   * - standard cells (without fill)
     - 1560
     -
   * - cell area, block area (um2)
     - 26269, 62903 (251 um square)
     -
   * - power at 100 MHz, default activity (mW)
     - 3.39 at fast, 2.21 at slow
     -
   * - flow run time (CPU s, wall s on two threads)
     - 717, 466
     -

The flow puts a buffer cell on pclk, and the flow bench fails if pclk is driven by anything else. The power is OpenSTA's estimate with 0.1 transitions per clock period at each input. The figure below shows the routed block (`make flow-plot`, layout/plot.py on the flow's 6_final.gds).

.. image:: plots/logic_layout.png
   :width: 40%

7. Loop model
=============

The loop model (model/) advances the PLL one reference period at a time. It holds no time step of its own: between charge events the filter and the pump's poles form one linear system, which is propagated exactly. The same fitted parameters drive the RTL testbench (cold lock, relock, band choice) and the linear loop (bandwidth and phase margin).

7.1 Equations
-------------

The VCO phase φ is counted in cycles. The reference edge t_k samples it, and the held differential voltage is

    v_h(k) = G · a(b, Vt) · sin(2π φ(t_k)) + v_os

where G is the held gain, v_os the held offset and a(b, Vt) the tank amplitude in band b at Vtune Vt relative to the amplitude at which G was fitted. With the reference stopped, the hold capacitors keep the last sample.

The pump's static current I_s(v) is a fitted cubic in the held voltage. The pump sees v_h for the hold part D of the period and a shorted input for the rest, and its output passes two real poles τ_1 and τ_2 into vtune. Over a steady period the mean current is Ī(φ) = D · I_s(G a sin(2π φ) + v_os) + (1 − D) · I_s(0). The stable lock points are the phases where Ī(φ) falls through zero as φ rises, and the detector gain is K_pd = \|dĪ/dφ\| / 2π. A pump offset larger than the swing of Ī leaves no lock point.

The filter has R1 from vtune to the zero node, C1 on the zero node and C2 on vtune:

    C2(Vt) · dVt/dt = i_pump + i_helper + i_leak − (Vt − Vz) / R1
    C1 · dVz/dt     = (Vt − Vz) / R1

C2 holds the varactors' share and is a table in Vt. While preset is asserted, the preset level drives the zero node through its switch resistance.

The VCO frequency is F(b, Vt), interpolated in a 16 by 49 table (code 0 is the highest band), and φ is its integral. A feedback edge falls every 24 VCO cycles. The first edge after div_rst is released comes after 0 to 24 cycles, drawn from a seeded generator.

The helper is a tri-state pfd. A pulse of width w passes the helper current I_h for w − t_dz only, and any pulse that passes charge sets the sticky fll_flag, which fll_clr clears. In standby only the leakage i_leak(Vt) reaches vtune, so Vtune droops at about i_leak / (C1 + C2).

The VCO stops while vco_en is low. After vco_en rises it stays silent, with no phase, no feedback edges and v_h = v_os, until its envelope e(t) first gives the detector a lock point at the amplitude a(b, Vt) · e(t). From then on v_h carries the factor e(t), and the frequency is

    F(b, Vt) · (1 + ε_r · exp(−t / τ_th))

with t taken from the rise of vco_en, ε_r the restart error and τ_th the thermal time constant of the tail npn. e(t) and ε_r come from the restart run of the fit (section 7.3).

The open-loop gain at an operating point is

    L(s) = K_pd · H_p(s) · Z(s) · 2π Kvco / s · exp(−s / (2 f_ref))

with Z(s) the filter's impedance, H_p(s) the two pump poles and the exponential standing for the hold of half a reference period on average. No divider sits in the loop. The bandwidth is the closed-loop −3 dB frequency of L / (1 + L), and the phase margin is taken at the unity-gain crossover of L.

7.2 Fitted values
-----------------

Each corner is fitted from its own block runs, which the model bench runs itself through the corner's header and netlist, and nothing is shared between benches. The table gives the fitted values (params.json) of the model bench's runs in the clean-clone sign-off run of commit 168bc21, with the extracted sampler and the other blocks as schematics; slow runs at 105 C, its own temperature, and the 105 C runs of tt and fast feed the relock row. Kvco and the pump slope are read off the fitted curves at 0.6 V and at zero held voltage, and K_pd is the held gain times the pump slope times the hold fraction.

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
     - 130.0
     - 101.8
     - 126.1
     - 137.1
     - 163.7
   * - pump slope (uS)
     - 81.5
     - 70.2
     - 92.3
     - 80.9
     - 97.1
   * - pump poles (ns)
     - 0.51, 3.40
     - 0.70, 4.06
     - 0.35, 3.15
     - 0.57, 3.52
     - 0.48, 3.25
   * - K_pd (uA/rad)
     - 5.30
     - 3.59
     - 5.81
     - 5.55
     - 7.95
   * - R1 (kohm), C1 (pF)
     - 4.39, 35.1
     - 4.89, 38.6
     - 3.92, 31.6
     - 4.45, 35.1
     - 4.01, 31.6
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
     - 150, 414
     - 259, 340
     - 93, 391
     - 162, 543
     - 111, 653
   * - preset level (V)
     - 0.597
     - 0.583
     - 0.621
     - 0.607
     - 0.635

The loop figures and the jitter estimate of those runs are given below.

.. list-table::
   :header-rows: 1

   * - Run
     - cold_lock_us
     - relock_us
     - bandwidth (MHz)
     - phase margin (deg)
     - jitter_ps
     - CPU (s), of it noise
   * - tt 27 C
     - 13.424
     - 0.430
     - 6.60 to 8.35
     - 61.6
     - 0.0991
     - 198, 25
   * - slow 105 C
     - 14.002
     - 0.532
     - 5.45 to 6.60
     - 62.2
     - 0.1330
     - 219, 28
   * - fast -40 C
     - 14.161
     - 0.403
     - 6.46 to 8.01
     - 60.6
     - 0.0925
     - 210, 26
   * - tt 105 C
     - 13.576
     - 0.435
     - 6.89 to 8.81
     - 61.2
     - 0.1054
     - 217, 32
   * - fast 105 C
     - 13.459
     - 0.345
     - 9.74 to 12.54
     - 57.7
     - 0.0985
     - 209, 30

The bandwidth rows are judged at each corner's own temperature. Fast at 105 C reaches 12.54 MHz, over the 12 MHz of the bandwidth row, because its tank amplitude and with it K_pd are the largest of all runs (K_pd 7.95 uA/rad against 3.59 at slow), and tt at 105 C stays within the row at 8.81 MHz. These are not corners of the sign-off, and the fast case stands on the pending list. The sampler deck of the fit slides its phase by 1/32 of a VCO period each reference cycle, where it slid by 1/8 before. The slower slide lets the pump settle at each phase, and the pump slope it gives is 81.5 uS at tt against 110.7 uS, which lowered every K_pd by about a quarter and brought the model to within 6.1 to 20.0 % of the transistors on the 5 ps step (design notes 8.9). R1 was then raised from 4.0 to 4.4 kohm, so that the least bandwidth at slow is 5.45 MHz (design notes 8.10).

The model's jitter estimate is described in section 4.2. The loop follows a moving reference up to about K_pd Kvco / (C1 + C2), 35 MHz/us at the VCO at tt, and slips cycles above it.

7.3 VCO restart
---------------

The fit measures the restart of the VCO in a run of its tuning deck (the VCO with the switching sampler, the first divider and the tank wires, fed by the running bias block) at the tuning point of the swept band next to lock. The operating point is solved with vco_en low, vco_en then rises in 50 ps, and the tank starts from a kick of 0.1 mV a side, about its thermal noise. The run lasts one reference period longer than a tuning run (4.15 ns at the 3 ps step), so that its frequency window from 3.35 to 4.15 ns sits at the same phase of the reference as the tuning run's. The tank envelope is the amplitude of each cycle relative to its mean in that window, and the restart error is the window's frequency against the tuning run's.

The error then decays with the thermal time constant of the VCO's tail npn (npn13G2 with Nx = 8), 5.4 ns from the rth and cth of the kit's model card. A 20 ns run of the same deck in band 7 at 0.6 V (tt and 105 C, extracted sampler), read over whole reference periods, fell from +47 ppm at 3.75 ns to within 11 ppm of the tuning run from 8.75 ns on, at about 4.5 ns a time constant, and confirms the decay. A full microsecond of the deck would cost over an hour of CPU, so the errors at 100 ns and 1 us follow from the decay and are not simulated.

The table below gives the restart figures of the model bench runs of section 5 (`signoff sim signoff/pinsampler.toml model --corner C`, model). The window reads the frequency to about 5 ppm.

.. list-table::
   :header-rows: 1

   * - Run
     - band, Vtune (V)
     - tank at 90 % (ns)
     - error at 3.75 ns (ppm)
     - error at 100 ns (ppm)
     - error at 1 us (ppm)
   * - tt 27 C
     - 7, 0.6
     - 2.54
     - +4.3
     - below 1e-6
     - below 1e-6
   * - tt 105 C
     - 7, 0.8
     - 2.32
     - +13.7
     - below 1e-6
     - below 1e-6
   * - slow 105 C
     - 3, 0.8
     - 2.74
     - -8.3
     - below 1e-6
     - below 1e-6
   * - fast -40 C
     - 12, 0.6
     - 2.43
     - +37.7
     - below 1e-6
     - below 1e-6
   * - fast 105 C
     - 12, 0.8
     - 1.90
     - +24.6
     - below 1e-6
     - below 1e-6

The tank builds up within 3 ns at every corner, long before WAKE enables the sampler pump seven clk_ref4 cycles (70 ns) after the VCO, and the restart error has decayed by then, so the sampler finds a settled VCO at an arbitrary phase. The model holds the VCO silent until its envelope first gives the detector a lock point, which in these runs is 1.2 to 2.0 ns after enable.

The model gives the sampler pump's enable as the pump's fitted current at zero input rising through its two poles. With no tank signal this moves Vtune by 3.42, 5.72, 3.05, 4.86 and 1.56 mV in 100 ns at the Vtune of lock in the runs of the table, because the fitted cubic carries 0.24 to 0.87 uA at zero input. The pump_enable bench measures 1.89, 2.90 and 2.66 mV at tt, slow and fast in the clean-clone sign-off run of commit 0048571. Its step also holds a short dip from the charge that the enable couples into the pump, which the model leaves out.

8. Area and layout
==================

Two parts are laid out. The sampler and pump (sspd) is drawn by layout/sspd.py from the kit's own PCells, checked with the kit's KLayout DRC deck and by LVS against its schematic, and extracted by Magic with capacitance only, and every bench that holds the sspd simulates that extraction. The control logic is placed and routed by the OpenROAD flow (section 6.5). The other analog blocks are schematic netlists with estimated wire loads, and are not drawn. The table gives the area of each laid-out part.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area (um2)
     - Source
   * - sspd
     - 31.42 um by 118.7 um
     - 3730
     - drawn, DRC and LVS clean (signoff/sspd.toml)
   * - control logic
     - 251 um by 251 um block, 1560 cells
     - 62903 (26269 of cells)
     - routed by the OpenROAD flow, no DRC violation

.. image:: plots/sspd_layout.png
   :width: 30%

The sspd holds 409 fF of wiring capacitance in all. The tank inputs vcop and vcon come down from the top edge on TopMetal1 onto the coupling capacitors. Below them the two samplers lie mirror-symmetric about the vertical axis, each hold capacitor beside its switch and the dummy's capacitor beside the hold capacitor. The switch clocks ckt and ckc run down the axis on Metal4 between grounded Metal4 trunks, and a grounded Metal3 track parts the hold nodes from the other tracks. The bias resistors and the clock and enable inverters follow, then the pump (tails, cascodes, mirrors, output switches and the dummy follower) with the vcm and dummy-node capacitors over it. The enable nets run down the right side of the cell, clear of the pump's mirror nodes, with grounded trunks beside those nodes (Design notes section 9.15). vtune, ibias, vdd and vss leave at the bottom edge on Metal4, and ck_ref and en enter from the left edge on Metal3.

The table gives the wiring capacitance of the sampler's own nodes, from the extraction of the clean-clone sign-off run of commit c2ca55a.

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
     - 23.7
   * - gp, gn (pump input)
     - 7.00, 6.97
     - vtune
     - 9.05
   * - db (mirror input)
     - 28.9
     - pg (mirror gate)
     - 25.8

The sampler's own sign-off, `signoff run signoff/sspd.toml`, requires zero DRC errors, an LVS match and its rows from the kick bench, and plants a hold capacitor's top plate on the wrong net, which LVS must catch.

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
   * - dzpump_up, dzpump_dn
     - deck
     - pfd and dzpump on the bias block, fed by refbuf and the tspc_div6 feedback, with the sampler on ck_ref; dead zone by bisection on one side each (one body, benches/dzpump.inc, on the blocks of benches/dzpump_blocks.inc), switch kick
     - deadzone_up, deadzone_dn, helper_kick_up, helper_kick_dn
   * - dzpump_lock
     - deck
     - the same blocks with the reference and feedback edges coinciding, fll_clr let go after the first cycle, in 8 mismatch samples at each corner; the largest charge of the next four cycles and the flag
     - helper_lock_charge, helper_lock_flag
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
     - pump_enable_step, pump_enable_typical
   * - leakage
     - deck
     - standby operating point with every block's vtune pin on its own source, at 0.2, 0.6 and 1.0 V
     - vtune_leakage, vtune_leakage_hot
   * - power
     - deck
     - bias, refbuf, sspd, loopfilter, vtmon, pfd and dzpump in lock, each on its own supply sources
     - power_reference_sampler_bias
   * - loop
     - command
     - the ten-cycle, settling and step runs of section 5 side by side, and the model of model.fit against the settling and step runs
     - lock_typical, lock_corners, lock_count, lock_drift, ten_cycle_count, ten_cycle_correction, model_agreement, power
   * - model
     - command
     - the fit of section 7 at the corner, the RTL on the model from reset, the linear loop, the noise estimate of section 4.2, and at tt the fit held to the loop bench's stepped runs recorded at tt (tests/cases/settling_tt.json), read only while the digest of the sources that made them matches
     - cold_lock, cold_lock_typical, relock, relock_slow, relock_stretch, relock_stretch_slow, bandwidth_low, bandwidth_high, phase_margin, jitter, jitter_stretch, model_agreement_recorded
   * - spur
     - command
     - vcocore with the coil, the switching sspd and its dummy, refbuf through 50 ohm, loopfilter, bias and the cml_div2 load, as a closed sub-sampling loop started near lock; sidebands at fref from the tank's zero crossings, and Vtune ripple through the measured Kvco
     - reference_spur
   * - flow
     - command
     - the OpenROAD flow of section 6.5 on rtl/, read from the flow's own reports
     - flow_violations, flow_electrical, setup_slow, hold_slow, setup_fast, hold_fast
   * - logic
     - command
     - 18 cocotb cases of the RTL on Icarus around the nominal model, and a reset test
     - logic_bench, logic_search_fails, logic_reset
   * - sspd_kick (signoff/sspd.toml)
     - deck
     - the sspd alone on a 0.3 V tank at 24 fref, locked by its mean pump current, clocked through 50 ohm with 30 ps edges; charge into the tank at each clock edge and the tank load in each phase
     - tank_kick, load_change

The logic bench runs the RTL under cocotb on Icarus around the loop model with its typical parameters (model/nominal.json, written by the fit). Its cases are cold lock at 392, 400 and 408 MHz, relock, standby during SEARCH, a reference beyond reach on each side, an FLL time-out, standby pulses in FAIL and a restart, a stopped reference, a vtmon loss, a band step, a reference step across the range, repeated losses of lock from a slipping feedback count, handover, the Gray crossing with the low bits delayed against the upper bits, a sweep of the feedback offset in lock and the register bus. The reset test checks that no output is unknown after reset.

The planted faults are patches that the sign-off applies to a copy of the tree. Each must fail its row. A fault reruns its row's bench at every corner of the row, so each circuit fault fails a row that repeats its own at tt alone (deadzone_up_typical, pump_enable_typical, cold_lock_typical, reference_spur_typical). The unbalanced pump mirror is planted twice, once against the pump-enable bench and once against the model, whose fit reads the pump's offset from the extraction and so finds no lock point. The fit slip fails the model bench's fit held to the recorded stepped runs, not model_agreement itself, whose fault would rerun the loop bench at three corners, and it stands on the pending list so.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it plants
     - Row it must fail
   * - no_deadzone_delay
     - the dead-zone gates tied to the undelayed pfd pulses
     - deadzone_up_typical
   * - band_search
     - the band search's comparison inverted
     - logic_bench
   * - pump_mirror
     - the sink mirror of the sampler pump at twice its width, in the schematic and the layout alike, which removes the lock point and pulls Vtune when the pump is enabled with zero input
     - pump_enable_typical
   * - pump_mirror_lock
     - the same patch as pump_mirror
     - cold_lock_typical
   * - hold_cap_net (signoff/sspd.toml)
     - the top plate of the hold capacitor CHP wired to the dummy's hold node in the layout
     - LVS
   * - spur_load_modulation
     - 40 fF switched onto one tank side by ck_ref in the track phase of the spur bench
     - reference_spur_typical
   * - fit_slip
     - the sampler fit of model.fit reading the tank from one side, which doubles the fitted loop gain
     - model_agreement_recorded

The measurement code and the model have pytest cases with known answers: the loop bench's timing measures (a sine at exactly 24 fref, a known timing modulation, a free-running VCO 2 MHz off, which must fail, and missing or garbled input), the model check (the share of a step taken out, in either order of a gain error, a frequency step's ramp, the lock timing wrapped by a VCO period, loops of 0.7 and 1.3 times the gain, held or Kvco, which must read over 20 %, a Kvco of the wrong sign, which must read over 150 %, a garbled recorded run, which must fail, and the digest of a record's sources, which must match for a copy of the sources at another path and refuse a record after a changed or removed source, or one without a digest), the spur measure (a phase-modulated tone of index 0.01 rad, which must read -46.02 dBc, amplitude and phase modulation with either sideband the larger, Vtune ripple through a known Kvco, and missing, short, NaN or garbled input, which must fail), the model (a linear loop with a known bandwidth and margin, the fit functions on synthetic input, the VCO restart on a waveform of known build-up and frequency error, the wake on the lock point and on the unstable point, and the worst of the wakes in either order), the ngspice log judge (a singular matrix recovered past notices, and a transient operating point where holds matter, which must fail), the noise estimate (a white phase-noise floor with a known integral, a 1/f^2 slope, the ISF of a sinusoidal tank with its amplitude recovery, the closed-loop shaping of a known loop, and missing or garbled ngspice output, which must fail), the flow bench's report reading (known slacks at each corner for setup and hold, a known DRC count, and missing, empty or garbled reports, which must fail) and the logic harness.

Every open row and every part not built yet stands in signoff/pending with its reason. Two rows of the project's own stay unmet after three recorded attempts each (signoff/attempts/) and are marked out of reach with their best figures: the thin-oxide stress of the TSPC dividers (tspc_lv_max, 1.453 V at tt) and the sampler's tank kick (tank_kick, 0.551 fC at slow). Every locked row is met in the sign-off, whose quadrature mismatch samples run at tt alone. At slow the quadrature error with mismatch fails the specification's 2 degrees in a fixed-seed mismatch run of the current build (quadrature_slow_samples).

9.1 Sign-off time
-----------------

The sign-off is aimed at 180 CPU minutes and 40 minutes on 8 cores, so that a 2-core machine lands within CI's 120 minutes. `.ci/run` prints its wall time and CPU minutes, and `make test` prints the sign-off's own. The clean-clone run of commit 168bc21 took 26 minutes (1546 s for the whole of .ci/run) and 153.7 CPU minutes (the sign-off 153.1), so both aims are met, and a 2-core machine would need about 77 minutes. It holds the helper's rest bench (dzpump_lock, 24 runs of about 38 CPU s) beside the benches of commit c155223, whose run took 25 minutes and 147.1 CPU minutes, and that of commit 5ae9b20 30 minutes and 151.3 CPU minutes. The relock rows at slow read the slow corner's own run, which took one model bench run out, and the pump_mirror_lock fault added one model bench run at tt (203 CPU s, without the noise estimate). Earlier clean-clone runs of nearly the same benches took 211.5 CPU minutes (commit 8345e67), 252.5 (06759f5) and 269.6 (6e94db2), each with other simulations beside it on the machine, so the CPU time moves by a fifth or more from run to run, and the margin of the CPU aim is about that much.

The table gives each bench's CPU time a run against the plan's share. The loop, model, spur and flow figures are their own cpu_s in the run of commit 168bc21. The other benches were timed by `/usr/bin/time` around `signoff sim` of the bench as it stands, one run at a time on a machine that other simulations loaded to between 1 and 12, and a `signoff sim` at tt or slow also runs that corner's -40 C point where the bench has one.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - Plan's share (CPU s a run)
   * - loop
     - tt, slow, fast
     - 807, 819, 940
     - 1200
   * - model
     - tt, slow, fast; tt and fast at 105 C (and at tt once more for the pump_mirror_lock fault)
     - 198, 219, 210; 217, 209 (161)
     - 300
   * - vco
     - tt with tt at -40 C; slow at -40 C
     - 1027 for the two; 555
     - 300
   * - quadrature
     - tt with 20 samples and tt at -40 C
     - 540
     - 30 a sample
   * - tspc_div6
     - tt with tt at -40 C; slow with slow at -40 C
     - 362 for the two; 394 for the two
     -
   * - dzpump_up, dzpump_dn
     - tt, fast; tt
     - 88, 88; 85
     -
   * - dzpump_lock
     - 8 samples at each of tt, slow and fast
     - 301 for the 8 at tt
     -
   * - pump_enable
     - tt (and at tt once more for the pump_mirror fault)
     - 51
     -
   * - spur
     - tt, slow, fast
     - 113, 116, 118
     - 180
   * - flow
     - once
     - 266
     - 600
   * - sspd_kick (signoff/sspd.toml)
     - tt
     - 36
     -

In the run of commit 168bc21 the spec phase took 1342 s and the faults 173 s. Within the loop bench the ten-cycle runs took 274, 282 and 339 CPU s (tt, slow, fast), the settling runs 192, 189 and 227 s, the step runs 73, 68 and 69 s and the model fits 100, 117 and 100 s.

Within the loop bench the settling run, the step run, the rest of the ten-cycle run and the fit of the model run side by side, so its wall time is that of the tuning, the probe and the longest of those four.
