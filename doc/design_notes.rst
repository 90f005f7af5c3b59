.. ==============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ==============================================================================

=========================
pinsampler design notes
=========================

Each note gives a failure met while the first transistor loop was built, its cause and its fix. Figures are from schematic simulation unless a note says otherwise.

1. Oscillator
=============

1.1 Coil Q of 3
   The second winding of the pi model was written backwards, so its mutual inductance subtracted. The winding now runs from its inner node to the tank node.

1.2 First tank at 23 GHz
   A 356 pH coil needs 1.3 to 1.8 pF per side. A fixed differential cap_cmim was added across the tank and the band bank was scaled up.

1.3 Base-bias sink above vce_max
   The npn that sank the base bias current hung across 1.9 V, and 1.67 V at fast. It was replaced by a diode npn and rppd leg whose current hardly moves with corner, which also holds the 0.45 V base drop at every corner.

1.4 Varactor gate above 1.32 V at fast
   The top tap of the varactor bias ladder and the gate swing were too high. Gate-to-vss cap_cmim dividers were added and the top tap set to 1.0 V. This capped the usable varactor range, so Kvco was about 330 MHz/V below Vtune 0.6 V and 14 to 28 MHz/V above 0.7 V at every corner. See 1.7 for the varactor that replaced it.

1.5 Band overlap of 4% at tt and 29% at slow
   The binary bank had unequal steps. Each bit's capacitor is trimmed from a least-squares fit of 1/f² against code.

1.6 Tail current of 6 mA overdrives the tank
   At 6 mA the tank swing passed 0.4 V per side. The tail is about 4.1 mA at tt.

1.7 Kvco knee at 0.6 V
   With Vtune on the gates, the gate rule of 1.32 V stopped the gate taps at 1.0 V and the varactors reached full depletion near Vtune 0.6 V. The varactor is now six sg13_hv_rf_nmos sections a side with their gates AC-coupled to the tank and biased from a vdd25 ladder of 0.95 to 2.0 V, and their channels on Vtune. Each section reaches its knee at a different Vtune, so Kvco is 199 to 206 MHz/V over 0.35 to 0.85 V at tt and the thin-oxide gates stay below 1.25 V.

1.8 Coil Q outside 10 to 12 over temperature
   The pi model scaled its series resistance with the bulk copper coefficient alone, so Q ran from 14.4 at -40 C to 8.5 at 105 C. At 9.6 GHz the current flows in a skin about as thick as the top metal, so the resistance moves less with temperature, and the substrate and eddy losses rise with it. The coil model now has a metal coefficient of 1.95e-3 per K and a substrate loss branch, which gives Q 11.47, 11.09 and 10.39 at -40, 27 and 105 C.

1.9 Oscillator deck stopping at fast
   The .ic kick of 0.2 V per side was held through the operating point without uic, so 0.30 A flowed in the coil and the first transient collapsed. A kick of 5 mV starts the tank within 1 ns at every corner.

1.10 Oscillator deck stopping at slow and -40 C
   At ss, low supplies and -40 C, 54 of 74 transients ended in "timestep too small", among them every point at Vtune 0.2 V. The deck now sets rshunt of 1e11 ohm, gmin of 1e-9 S and an abstol of 1 nA, and all 37 points run at every corner and at slow and -40 C. The device that held the step down was not isolated.

2. Sampler, pump and filter
===========================

2.1 Pump offset of -6 uA in hold
   Switching the output mirror gates to the rails during track left charge that took the hold phase to recover. The pump input is gated instead: the pair gates are parked at vcm in track, so zero input gives zero output.

2.2 Lock point moving with Vtune
   Output mirrors of L = 0.5 um gave +4 to -2 uA of offset across Vtune 0.2 to 1.0 V. The mirrors are L = 2 um with sg13_hv wide-swing cascodes, leaving about 1 uA.

2.3 Filter leakage of 37 nA at 105 C
   sg13_lv_nmos drains leak about 2.9 nA per um at slow. The preset switches and the cascodes on vtune are sg13_hv devices, and the filter leaks 0.1 nA.

2.4 Disabled pump leaking into vtune
   With en low the cascode bias floated and the output PMOS conducted. Both are now pulled off by en.

2.5 Held amplitude below plan
   The held amplitude is 0.16 V peak against 0.25 V, because more coupling would load the tank further. Gm was raised to 80 uS to keep K_pd at 5.7 uA/rad at tt, and K_pd spreads 4.4 to 7.3 uA/rad over corners.

2.6 Vtune kick at pump enable
   With en rising and zero input, the cascode bias took 12 ns to come up and Vtune dipped 71 mV, settling 10 mV low. The pump bias now stays on while the pump is off, with its pair parked and its output current steered into a dummy node that follows Vtune. At enable the current moves from the dummy node to vtune, and Vtune steps by 0.70, 0.72 and 0.87 mV at tt, slow and fast.

3. Phase generator
==================

3.1 Clock pair in forward base-collector bias
   The follower output sat too close to the data-pair emitters. A 300 ohm shift after each 0.4 mA follower fixed it.

3.2 Driver npn above vce_max
   Plain followers ahead of the pair left the off transistor above 1.6 V. A 100 ohm common-mode drop above the loads and 1 kohm drops above the follower sinks fixed it.

3.3 Quadrature error of 1.65 degrees
   The second divider loads I and nothing loaded Q. Smaller followers and clock pairs brought it to 0.85 degrees at tt, and a biased dummy divider on Q, fed by its own bias output (ib_dummy), balances the load.

3.4 Quadrature error under mismatch
   The bench measured a start-up transient. Each sample's operating point started latched, the output coupling capacitors discharged with a 6 ns time constant, and the error fell from 78 degrees at 3 ns to 19 degrees at 11.6 ns. With a balanced start, 5 to 7 degrees remained from about 30 mV of offset at the divider's clock pairs, which a large Nx does not average because the kit sets the npn mismatch per instance. The clocks are now capacitor-coupled onto bases biased from one shared node, the matched devices are repeated instances, and the bench starts from a defined state and fails a sample whose trees have not settled. The worst of 20 samples at tt is 1.16 degrees.

4. Feedback dividers
====================

4.1 Divide-by-6 counting by 7 at 4 GHz
   A three-high output stack behind a reset device stalled the held node. Reset moved to the precharge node, the output stack was cut to two devices and the gate of the feedback logic was made smaller.

4.2 Clock feedthrough above 1.32 V
   The TSPC stages put 1.45 V across a thin-oxide device at tt. When the clock falls, the node between MN2 and MN3 is left floating at ground and the clock pulls it to -0.24 V through MN3's overlap, and qb0 is lifted to 1.35 V, which its keeper cannot bleed back within a cycle. Precharging that node from the clock and shortening the keepers brought the stress to 1.32 V at tt, but broke the operating point and the count at slow and -40 C. This is not yet mended.

4.3 Divide-by-6 counting by 7 at slow and -40 C
   The 1 um output pull-up could not lift qb past the inverter threshold within a high clock phase against the keeper, so the keeper restored the old state when the clock fell. The pull-up is 2 um.

4.4 Divider deck without an operating point at slow and -40 C
   The deck skipped the first Newton step (noopiter) because that step returned NaN at fast and -40 C. Once the bias block's npn ran without self-heating, the plain search converged at every corner, while noopiter left the search at NaN at slow and -40 C. The deck uses the plain search.

5. Reference buffer and helper
==============================

5.1 Slow reference edge
   A single-finger 60 um PMOS gave a 43 ps edge. Fingers of at most 2.5 um bring it to 23 ps at tt.

5.2 Replica delay not matching the pfd
   An inverter chain standing in for the flip-flop's reset-to-output path gave 90 ps against 270 ps. The replica is a real sg13g2_dfrbp_1 re-armed through a delay cell.

5.3 Dead zone of 62.5 ps at fast
   Without an RC window the gate fell below 63 ps. An rppd and cap_cmim window gives 74 ps at fast and 102 ps at tt.

5.4 First cycle passing whole
   The replica was unarmed at power-up, so the first pulse passed. en now holds the replica in reset and arms it on its rising edge.

5.5 Charge-sharing kick of the helper pump
   Switching the pump current itself made every opening switch recharge a tail node that had collapsed to its rail, so the pump moved 25 to 30 fC whatever the pulse width. The 400 uA is now steered between each vtune switch and a matched dummy switch, both tails stay near Vtune, and half-size compensating devices take back the channel charge. The kick is 1.8 to 5.5 fC over the corners.

5.6 Helper leakage into vtune in standby
   The thin-oxide vtune switches had their inner nodes parked at the rails, so each held the full Vtune-to-rail voltage and leaked 8 nA at tt and 51 nA at fast at 105 C. The dummy node is now held at Vtune by a follower, and in standby both current sources are cut at their supply end, so every device on vtune sits near zero drain-source voltage. The helper leaks 0.17 nA at fast and 105 C. At the low supply the follower stops 53 mV below Vtune = 1.0 V and the leakage rises to 1.64 nA, which is not yet mended.

5.7 Helper bench measuring an unsettled pump
   The bench measured the cycle right after enable, while the dummy follower was still settling. The pump is now enabled through the operating point, and a first pfd cycle arms the replica flip-flops before the measured cycle.

5.8 Replica re-armed inside its reset recovery
   Each replica flip-flop was clocked by its own RESET_B through one sg13g2_dlygate4sd1_1, whose edge came 150 to 165 ps (tt) and 215 to 240 ps (slow) after RESET_B crossed mid-supply, about the flip-flop's reset recovery. Where the clock won, the flip-flop stayed reset and the pump fired for the whole pfd pulse in every cycle with the detector's edges coinciding: 1 of 8 mismatch samples at tt (160 fC a cycle) and 2 of 8 at slow (239 fC) in signoff sim of dzpump_lock, and 6, 6 and 7 of 8 at tt, slow and fast with the kit cells' extracted layouts. The helper flag then returned every handover to FLL. The dead-zone benches read one cycle of the nominal sample, which re-arms, and missed it. A second sg13g2_dlygate4sd1_1 in series moves the clock to 260 to 275 ps (tt), 372 to 394 ps (slow) and 184 to 194 ps (fast) after RESET_B, and to 282 to 304, 412 to 446 and 196 to 209 ps with the extracted cells, against 164 to 178, 240 to 263 and 113 to 122 ps before, where most samples failed. Every sample then re-arms: 24 at each of tt, slow and fast, 8 at slow -40 C, fast 105 C and fast 105 C on 1.14 V and 2.375 V (signoff sim of dzpump_lock), 8 at each corner with the extracted cells, and the nominal sample at each corner with the extracted cells and kit inverters driving the pfd in place of refbuf and tspc_div6, which fired at slow and fast before (development decks on a copy of the tree whose pfd and dzpump netlists use the cells from `signoff extract`). An sg13g2_dlygate4sd3_1 in place of the gate moved the clock over 500 ps after RESET_B at slow, which leaves the window no time to recharge before a pulse at the edge of the dead zone, and an sg13g2_dlygate4sd2_1 gained only 50 to 75 ps. The later re-arm still leaves the window capacitor less time to recharge, so the dead zone reads one step of the bench's 7.8 ps grid narrower on the up side at slow and fast and on the dn side at slow.

5.9 Standby operating points after the re-arm repair
   With the second delay gate in each re-arm chain, the model fit's vtune deck at tt and 105 C and the leakage bench at tt and fast at 105 C and at fast, 105 C on the low supplies found no operating point, as every stepping method failed at the bias block's npn xbias.xq1. The helper and the pfd are static in those decks (en low, div_rst high), so the fit solves the helper alone first and passes its levels on as .nodeset lines, as its helper run does for the pfd, and the leakage bench starts the helper's logic and the pfd from the levels that they are held at. noopiter, more gmin or source steps, a larger itl1 and a 1e12 to 1e15 ohm rshunt each solved some of these runs and failed others, and rshunt moves the leakage it is meant to read. The leakage figures are unchanged (signoff sim of the leakage bench at its five runs and at fast, 105 C on 1.14 V and 2.375 V), and so are the model bench's relock figures at 105 C.

6. Bias and monitor
===================

6.1 PTAT core saturating
   An sg13_hv PMOS mirror at 4/2 um needed 1.6 V of gate drive, leaving the core npn saturated. The mirror is 10/1 um.

6.2 Operating point failing at -40 C
   The self-heating node of the core npn ran away during gmin stepping together with a latching level shifter. The level shifter is a plain mirror and the PTAT mirrors have 0.2 V of rppd degeneration.

6.3 vtmon high threshold at 0.85 V
   The inverter after the first stage tripped below the balance point. It is a second gain stage sized against the first stage's mirror, giving 0.948 V.

6.4 Operating point failing in mismatch samples
   In 4 of 20 quadrature samples the operating point stopped at the bias core's npn. The start-up device's pull-up was smaller than gmin while the operating point was continued from gmin stepping, so the core could stay at zero current. A 0.3 uA trickle into the PTAT core and a stronger start-up device remove the zero-current state, and every sample converges. A Vbe over rppd branch keeps the CML tail outputs at 100 uA over temperature.

6.5 Decks stopping at the bias core's npn
   The bias core solves only through gmin stepping. During that stepping its npn's self-heating nodes went to NaN, and once there every later stepping failed, so the standby deck at fast and 105 C and the pump-enable deck at slow and -40 C had no operating point. These npn dissipate little and self-heat by 0.4 K at most, so they run with selft=0, which moves the outputs by 0.8 % at most.

6.6 Disabled bias drawing 15.7 uA
   With en low, node dx had no DC path and the solver left it at 1.2 V, so Q5 drew 15.7 uA from vdd25. MD7 clamps dx to vss while the block is disabled.

7. Closed loop
==============

7.1 Operating point of the whole top level
   With the sampler pump on and Vtune free, gmin and source stepping failed after minutes, because the pump input floats on the hold capacitors. Every transistor start of the loop bench now solves its operating point with Vtune, the filter's zero node, the sampler's hold nodes and a 3 mV tank split held by .ic, without uic, and releases them at the start.

7.2 Simulation time of the whole loop
   The top level holds 543 MOS devices of the kit's PSP model, 68 npn13G2 and 87 rppd, and the whole loop took 55 minutes of CPU at tt. The sign-off therefore runs the settling run with a behavioural oscillator and dividers, and ten cycles on transistors. The whole loop from lock with a 30 ps error now settles in 130 ns and takes 45 CPU minutes at tt.

7.3 Settling run at 7.7 CPU seconds per nanosecond
   The XSPICE dividers of the settling run cut the truncation tolerance to 1, and the run saved every node. The dividers feed only the pfd and the helper, which is off in that run, so the run sets xtrtol to 7, limits the step to 10 ps and saves only what it reads. It costs 3.7 s per ns, and the lock timing moves by 0.2 ps against a 6 ps step.

7.4 Reference edge 1.8 ps late
   The repeated pwl source of ngspice put the rising edge of its 60th period 1.8 ps late, which showed as a 1 ps timing jump at 150 ns in every settling run. The reference is written out period by period.

7.5 Band search missing the last crossing at fast
   The oscillator runs ended 0.1 ns after their counted period, less than one VCO period, so at fast the last crossing of band 10 fell outside the run and the bench read the band as not oscillating. The runs end 0.15 ns after the period.

7.6 Top level without an operating point at slow and fast
   At the first Newton iteration an npn self-heating node received NaN, and dynamic gmin, true gmin and source stepping then all failed. At fast the run only converged through the transient operating point, which drops every .ic hold, so Vtune came out at 0.125 V and the bench saw a VCO 34 MHz slow. The top-level decks skip the first iteration and step gmin by a factor of 3 (noopiter, gminfactor=3), which converges at every corner and gives the same operating point at tt within 1e-16 V. The bench fails any run that falls back to the transient operating point. The settling deck keeps the plain search where it converges, because the stepped search leaves the pfd's up flip-flop in another state at tt.

7.7 Phase margin of 50 degrees with the new varactor
   With the first filter (R1 5 kohm, C1 20 pF, C2 0.8 pF) and the new Kvco, the model gave 50.2 degrees and 12.3 MHz at tt, because the zero at 1.6 MHz sat close to the crossover and the pump's second pole near 4 ns takes about 8 degrees there. R1 is 4.0 kohm and C1 35 pF, which puts the zero at 1.1 MHz and gives 59 to 60 degrees and 6.1 to 9.3 MHz at the corners. A 56 pF C1 gave 62.6 degrees, but the loop then slipped cycles on the logic bench's reference ramp of 1 MHz/us, so C1 stays at 35 pF.

8. Loop model
=============

8.1 Slow corner failing the VCO fit
   At about 8.9 GHz the window after settling held only 5 rising crossings where 6 are needed, and the fit read the band as dead. The oscillator runs of the fit last 1.65 ns, and a swing floor of 10 mV catches a VCO that really stops.

8.2 Fault run printing no figure
   With the pump mirror planted, the detector had no lock point and the bench skipped the RTL runs, so no row had a figure. The runs always go ahead, and a run that never settles prints its full length, 65 us for cold lock and 5 us for relock.

8.3 Fit stopping on a recovered operating point
   With the bias block's npn at selft=0, the Vtune runs of the fit at slow and at 105 C print a singular-matrix warning inside the dynamic gmin stepping, which then completes. The fit counted only a warning just before the stepping as recovered, so the bench stopped. A warning followed by a completed gmin stepping is now accepted in either order, and every other warning still fails the run.

8.4 Standby deck of the fit without an operating point at tt and 105 C
   The fit's standby deck (every block on vtune, VCO and pumps off) started from the bias core's solved levels as .nodeset. At tt and 105 C its first Newton start put NaN on a self-heated npn of the VCO core (the deck's only self-heated devices), dynamic gmin, true gmin and source stepping then failed at every point of the deck (without the start levels, at Vtune 1.0 V only), and the model bench gave no relock value there. Without the start levels and with the gmin stepping alone in steps of 3 (the top level's start, note 7.6), the deck solves at tt, slow and fast, at 27 C and at 105 C.

8.5 Relock from one wake phase
   The relock row came from one wake, whose VCO the model restarted at once, at full amplitude and at its old frequency, at a phase drawn from the seed, while the RTL stops the VCO in standby. That phase fell 45 ps from the lock point at tt and 105 C and gave 0.273 us. The relock case now wakes 16 times from the loop as the 100 us standby left it, with the phase at the first sample stepped over one VCO cycle from the lock point, and relock_us is the worst. At tt and 105 C the wakes took 0.100 to 0.305 us, the worst on the detector's unstable point, and 0.352 us at tt and 27 C against the 0.315 us of the single wake there. The model holds the VCO silent after vco_en until its tank swings enough for a lock point, and runs it off its curve by the measured restart error. A wake that does not settle counts as its whole run of 1.5 us.

8.6 Restart run stopping at a coarser step
   A restart run at a maximum step of 6 or 10 ps stopped with a time step too small on an npn of the tank or of the first divider as the tank built up. The run keeps the tuning decks' 3 ps step, at about 4 CPU seconds a ns.

8.7 Restart error lost in the window noise
   With the reference held and the settled frequency fitted as a decay with the card's thermal time constant to windows of 8 cycles over a 6 ns run, the error at enable came out between -840 and +70 ppm, and changed sign when the run was cut short, because a 6 ns run sees too little of the 5.4 ns decay for windows that scatter by 15 ppm. A 20 ns run with the reference running, read over whole reference periods, fell from +47 ppm at 3.75 ns to within 11 ppm from 8.75 ns on (tt, 105 C). The fit now reads one window at the tuning run's phase of the reference, one period later, against the tuning run itself, and carries the error along the thermal decay.

8.8 Model check blind to a gain error
   The loop bench compared its model with the runs as the largest timing difference in percent of the 30 ps start error, and the model took the settling run's own tuning curve and a parameter set of the bench's own. A model with 0.5 or 1.8 times the Kvco read 11.6 and 18.5 %, and one with Kvco of the wrong sign 1.2 %, all under the 20 % row, because a 30 ps step slews the pump at 104 degrees of VCO phase, and a model that corrects half as fast still ends near the run. The bench now fits the model with model.fit, the model bench's own decks, and compares it with a 5 ps step inside the detector's linear range, the 30 ps step and a 5 MHz step of the VCO, each over 10 edges against what the run has taken out by then, and with the lock timing against a quarter VCO period. A loop of 0.7 or 1.3 times the gain reads 25 to 30 % and a Kvco of the wrong sign 197 % (tests/test_model_agreement.py).

8.9 Detector gain 20 % high from a fast phase slide
   Held to the new check, the model fitted at tt corrected the 5 ps step 27 % faster than the transistors (model_error_small_pct 32.7 %), though it followed the 30 ps slew within 2.4 %. The sampler deck of the fit slid the tank phase by an eighth of a VCO period each reference cycle, so the pump, whose slower pole is 3.4 to 4.3 ns, never settled on a phase, and the fit took the lag for static gain (pump slope 111 uS, pump charge fit error 8.0 %). Refitted on the same transistor runs, a slide of 1/16 gave 13.4 % and a slide of 1/32 gave 5.3 %, with a pump slope of 81.6 uS and a fit error of 3.5 %. The deck now slides by 1/32.

8.10 Bandwidth of 4.96 MHz at slow
   With the corrected fit the least bandwidth at slow fell to 4.96 MHz against 5 MHz, and tt read 6.0 to 7.5 MHz. R1 is now 4.4 kohm (l = 16.83 um, was 4.0 kohm), which gives 5.45 to 6.60 MHz at slow, 6.60 to 8.35 at tt and 6.46 to 8.01 at fast, with margins of 60.6 deg or more, in the clean-clone sign-off run of commit 0048571. The spur and the pump-enable step move by 0.01 dB and 0.08 mV at most.

9. Sampler layout
=================

The notes below were met while the sspd was drawn (layout/sspd.py), checked by the kit's DRC deck and LVS, and simulated from its capacitance-only extraction. Figures are from the extracted layout unless a note says otherwise.

9.1 Notches at every ntap (NBL.a)
   The kit's deck grows an nBuLay 1 um inside each NWell, and the ntap's own nBuLay crossed that edge and left notches. Every NWell now reaches 1.3 um past its ntaps.

9.2 Thick-gate marker notches (TGO.e)
   The ThickGateOx of the HV cascode PCells reached 0.04 um below the drawn marker of their row. The row's marker now reaches 0.1 um further down.

9.3 Metal1 area on short fingers (M1.d)
   The source and drain pads of the 0.3 um switch MRP were below the Metal1 minimum area. Fingers under 0.45 um now get 0.30 um square pads.

9.4 Short and off-grid tracks (M3.d)
   A Metal3 track with a single pin was shorter than the minimum length, and midpoints fell off the 5 nm grid. Tracks have a minimum length and every coordinate is snapped to 5 nm.

9.5 Overlapping vias and crossing stubs (V2.a, V3.b, M2.b, M2.d)
   Two pins 0.11 um apart and a redundant trunk put vias of one net on top of each other, Metal2 stubs of two rows crossed, and a bent resistor's head reached above its row. The devices were moved, the trunk removed, the tracks reordered, and resistors are placed by the PCell's own extent.

9.6 Resistors too close (pSD.b, EXTB, Sal.b)
   Adjacent rppd blocks were closer than their implant and salicide-block spacing. They are now 0.5 um apart.

9.7 Wells of the mirrored half (LU.a, NW.b1, NBL.d, NW.c, NW.f, pSD.c)
   The mirrored half drew its well on the wrong side, and a PMOS in an NMOS row got no well, so the input pair lost its ta and tb wells. Wells are drawn per group from signed extents, and the input pair moved 12.6 um from the axis, clear of the nearest ptap.

9.8 Straight resistor segments failing LVS
   Straight segments in series are merged and compared by length within 1%. Each segment added a pair of heads (about 140 ohm), which made the resistance 1.1 to 1.4% high, and shorter segments then missed the length match. The resistors are drawn as bent PCells with the schematic's b and l (RVT 13 bends of 11.68 um), and simulate within 0.02% of the straight ones.

9.9 Held signal lost to the drawn wiring
   The first floorplans put 17 fF on gp and gn and 43 fF on ckt and ckc. With the input pair at the ends of the sampler row and the clock inverters right below the bias resistors, these fell to 7 fF and 18 fF, but the held differential at slow still fell from 0.118 V (schematic with estimated loads) to 0.061 V, and the fit's pump charge missed by 13.8% against its 10% limit. Runs with the extracted wire loads removed net by net showed that the slow clock edges cost most of it, because the switch stays partly on for a good part of a VCO period. The track-clock inverter (MCBP, MCBN) is three times wider, drawn in three fingers, which gives 0.092 V at slow and a fit error of 9.6%, and raises the loop bandwidth at slow to 7.9 to 9.6 MHz.

9.10 Clocks shorted on a shared track
   Once the track-clock inverter was widened, its ckt segment met the ckb and enable segments that shared one Metal3 track, and LVS found ckb, ckt and ckc as one net. ckt and enxb now have tracks of their own in both channels around the clock rows.

9.11 Tank kick from capture skew
   The main sampler captures on the falling edge of ck_ref (two inverters) and the dummy on the rising edge (an inverter and a transmission gate). The two paths differ in delay, so the dummy captures the tank at another phase and shares the difference onto sp and sn at each edge. On the schematic this kicked 0.58 to 1.08 fC into the tank against 0.5 fC. Wider first inverters balanced it there, but on the extraction the best sizing still missed at slow, where both edges kick with the same sign. With the widened track-clock inverter of note 9.9, the extracted sampler kicks 0.35, 0.56 and 0.24 fC at tt, slow and fast, and the row stays open.

9.12 Rppd bodies in the extraction
   Magic extracts each rppd body as a net of its own, tied to ground through a 1e15 ohm resistor, so the body's capacitance to the substrate does not load the resistor's ends.

9.13 Kick bench reading the hold state
   A first load measurement ran .ac with the clock held high. At fast the operating point fell back to the transient one at time zero, which had the switch off, and the bench read the hold state (0.000006%). The load is read instead from the quadrature part of the pin current over six VCO periods late in each phase. In ngspice control code sgn() returned an empty vector, so the deck uses explicit tests.

9.14 Oscillator deck without an operating point at slow and -40 C
   With the extracted sampler in the vco bench (pump disabled, switches running), 18 of the 37 points at slow and -40 C failed gmin, source and transient stepping, every one at a Vtune of 0.725 V or above. The sampler's dummy node vdum is held only by its follower, which has no solution of its own near the top of the Vtune range at that corner. A .nodeset of vdum at Vtune lets every point converge, and removing the extraction's 1e15 ohm ties of the floating rppd bodies did not. With the enable wiring redrawn (note 9.15) every one of the 37 points failed again at that corner with the tank kick held, while the plain operating point without the kick converged with the vcm divider at vdd/4 (0.285 V). A second start level on vcm at vdd/4 brought 20 points back, and the other 17 failed in the first iteration, where the self-heated npn of the bias core took NaN on their thermal nodes. A 1 nS shunt on every node in place of 10 pS, as the power bench uses, lets every point converge.

9.15 Vtune step at pump enable with the drawn sampler
   With the extracted sampler the pump enable moved Vtune by 5.83, 4.76 and 7.15 mV at tt, slow and fast against 5 mV, where the schematic sampler gave 0.89 mV. The Metal4 trunk of enx ran 0.6 um beside the mirror input db (9.5 fF) and the node n1 (3.8 fF), and the trunk of enxb beside the mirror gate pg (3.5 fF). At enable db jumped by 34 mV and pg dipped by 11 mV, and the pump pushed about 1.7 uA into vtune until the mirror settled. The enable nets now run down the right side of the cell (enxb, enx and enb at x = 11.7, 12.6 and 13.5 um), where they cross no pump track, and grounded trunks take their old places beside db and pg, so those nodes keep their capacitance. The couplings from the enable nets to the pump fell from 20.6 to 2.9 fF, and the step fell to 1.88, 2.88 and 2.58 mV (signoff sim of the pump_enable bench at each corner on the changed extraction).

10. Spur bench
==============

10.1 Closed run starting 25 MHz off
   Trap at the tuning runs' 3 ps step runs the tank 25 MHz slow, so a closed run at 0.5 ps from that Vtune started 25 MHz fast and could not lock. Every tuning frequency is now converted through trap's frequency warp to the closed run's step, and the closed runs start 0.3 to 0.9 MHz from 24 fref.

10.2 Lock point from the pump charge
   The pump charge of the first hold carried 2 to 4 fC of start-up transient, and its sine fit had no zero crossing. The lock point is fitted instead from the pump's held input (gp minus gn), which is flat to 1% through the hold and follows the sampled tank, and lands within 0.4 ps of the loop bench's detector run at tt.

10.3 Frequency counted in one phase only
   With a load that changes with the sampling phase, the hold phase runs some 26 MHz above the cycle's mean, and a Vtune set from the hold phase alone put the closed run at 23.989 cycles per reference cycle. The runs that set Vtune count over a whole reference period.

10.4 Tuning runs too short at slow
   The extracted sampler at slow delays its switch clock by 0.34 ns behind ck_ref, and a tuning run ended before a crossing closed its count. The runs allow 0.5 ns for the clock and end 0.15 ns after their windows.

10.5 Tone pulled by harmonics
   A tone fit with a linear trend alone let the second harmonic of the phase pull the fundamental by 0.4%. Eight harmonics are fitted beside the tone, and the first reference cycle, in which the tank's amplitude still settles (-61 dBc of AM alone at tt), is left out.

11. Logic flow
==============

11.1 Router stuck beside the supply ring
   One Metal3 spacing violation between the clk_fb4 pin and a via stack from the Metal1 rails to the ring took the detailed router 16 more iterations, and the whole flow 17 CPU minutes. The pins now sit on the top and bottom edges only (PLACE_PINS_ARGS) at 50 % utilisation, and routing converges by its third iteration in 8 to 10 CPU minutes.

11.2 No clock tree for clk_ref4
   buffer_ports put a buffer on the pclk port, and the tree builder then skipped the whole clk_ref4 net (CTS-0105), which left 195 sinks on one net with 1.3 ns of slew and a fanout violation. Every slack was still positive, so the timing rows passed. A hook before clock tree synthesis (flow/pclk.tcl) marks that buffer as a netlist cell, and clk_ref4 gets its tree of 43 buffers. The flow bench prints the slew, capacitance and fanout violations, which a missing tree leaves, and the project row flow_electrical holds them at zero.

11.3 Bus hold against the output clock
   The bus is constrained against pclk with 30 % of the period for the controller and no hold margin of its own, so prdata must change only after pclk has left the block. The flow meets it with delay cells on prdata (hold slack 0.16 ns at fast).

11.4 Third search after repeated losses of lock
   With a count of losses alone, the third loss of lock started the second search as intended, but the assertion of locked after that search cleared its mark, and three more losses in the repeated_loss case started a third search instead of setting cal_fail. The mark and the count are now cleared only once locked has been held for 4096 clk_ref4 cycles (LOSS_WINDOW).

12. Power bench
===============

12.1 Free-running dividers
   With their clocks at DC the three cml_div2 in the power deck ran free, which cost about five solver iterations a time point and put the run far over a minute of CPU. The CML blocks there only load the bias outputs, so they sit unpowered with their inputs at ground, and each bias output still sinks into the block's own reference diode. Bias power moved by 0.003 % at tt.

12.2 Operating point at slow
   At slow and 105 C the operating point failed every stepping method until the pfd and the dividers were taken out, so the dynamic nodes were the cause. The deck holds div_rst through the operating point and releases it through 50 ohm at 0.3 ns.

12.3 Averages over an empty window
   A failed meas keeps its sentinel, but an avg over a window without data returns 0. The deck checks that every supply current is negative and that each clock edge lies after the start of its window.

13. Sign-off time
=================

13.1 Fault run of the helper bench
   The dead-zone bench bisected both sides in one deck, 14 transients and 9 minutes a corner, and its fault reran it at every corner in two rounds, 18 minutes of the sign-off. Each side is now its own deck (dzpump_up, dzpump_dn), so the sign-off runs them side by side, and the fault, which removes the up side's window, reruns the up side alone. The figures of each side are those of the two-sided deck (127.366 ps and 3.054 fC up, 224.21 ps and 0.282 fC dn at tt, signoff sim of each).

13.2 Sign-off time over an hour
   The clean-clone run of commit c2ca55a took 63 minutes against the 60 aimed at. The loop bench at fast is the longest bench of the sign-off (2965 CPU s), because its settling run takes 1919 CPU s there against 1111 at tt, with the sharper edges of the fitted dividers at fast. The planted faults follow the whole spec phase and add 11.4 minutes, two rounds of benches of about 300 s. It stands on the pending list.

13.3 Settling run after the ten-cycle run
   The settling run needed the ten-cycle run's tank refit and divider fits, so the loop bench ran the two one after the other, 50 minutes at fast. The CML divider fits and the tank refit now come from the probe of the top level that starts the ten-cycle run, the TSPC stages from their own short run with cml2cmos folded into the divide-by-6 model, and the settling run, a run of the same deck with the small and frequency steps, the rest of the ten-cycle run and the model fit go on side by side.

13.4 Faults rerunning whole benches at three corners
   The no_deadzone_delay, pump_mirror and spur_load_modulation faults reran their benches at tt, slow and fast, about 50 CPU minutes together. Each now fails a row that repeats its own at tt alone (deadzone_up_typical, cold_lock_typical, reference_spur_typical), one run of its bench. pump_mirror has since moved to pump_enable_typical (section 13.8).

13.5 Wakes from FAIL
   With standby ignored in FAIL, the relock case's second wake found the sequencer still in FAIL in the planted pump_mirror run, whose detector has no lock point, and the harness stopped, so the fault's model bench gave no figure. A wake that finds the sequence out of STANDBY now ends the case, and every wake left counts as one that never settled (1.5 us each).

13.6 Settling run after the 30 ps step
   The settling run waits until its last 21 errors sit within 2.5 ps with at most 0.05 ps of drift a cycle, half the lock rows, which takes about 100 cycles after the 30 ps step at every corner. The step undershoots by 3.6 ps (tt) to 4.0 ps (fast) and creeps back with the filter's zero at 0.05 to 0.07 ps a cycle. A 20 ns slice of the tt run takes 47.8 CPU s at the 10 ps step bound (2242 points, none rejected), of which the dzpump's cells and follower take 22 s and the CML drivers with their trees 11 s. KLU takes off 8 % there, and fails some top-level operating points. A 4 ps bound ended the tt and slow runs 40 cycles earlier (585 and 609 CPU s) in the clean-clone run of commit 8e4f00f, but fast, the longest bench of the sign-off, waited on its drift bound to the same edge as before (1340 CPU s), so the sign-off's wall time did not move, and the residual read the undershoot (3.565 and 2.904 ps against 2.448 and 2.455). The 2.5 ps bound stands.

13.7 Block benches that repeat their runs
   The dead-zone bench bisected each side over 7 transients of 6.6 ns, of which device evaluation takes 85 %. Each probe is now aimed from the charges already measured, on the offsets that bisection would probe, and the search takes 3 transients at tt and fast. The divide-by-6 bench ran all eight start states for 15.5 ns, while seven of them are read only up to their fifth output edge. Those now stop there. The sampler's kick bench ran its lock search and then the measured run again from its operating point, and the pass that locks now runs on as the measured run. Every figure of the three benches is unchanged in the runs made (signoff sim of dzpump_up at tt and fast, dzpump_dn at tt, tspc_div6 at tt and slow with their -40 C points, sspd_kick at tt). The vco deck saves only the 25 vectors that it reads, 3 to 9 % faster with every figure bit-identical at tt, tt -40 C and slow -40 C. KLU moved the figures of the kick, dead-zone, power, quadrature and model fit decks, failed every operating point of the divide-by-6 bench and 4 of the 37 vco points at slow -40 C, and is used in the spur bench alone, whose figures it leaves unchanged at tt, slow and fast.

13.8 Blocks in the settling deck that the loop cannot see
   The settling deck held the two output drivers with their clock trees, which the divider models feed from ideal sources, and the helper pump's 31 standard cells, which fll_en low holds still in lock. Neither moves anything that the loop sees, and together they took half of a cycle: a 20 ns slice at tt from the operating point took 51.9 CPU s, 42.6 s without the drivers and 25.4 s without the helper's logic as well, with the sampled timing of its 8 edges within 0.09 ps of the whole deck. They also put the 0.1 to 0.5 ps timing jumps into the step run at fast that held model_agreement at 20.0 %. The settling and step runs now leave the drivers and trees out, and hold the helper's logic at the levels that the bench reads from two operating points of the helper (up and dn both low, both high). In signoff sim of the loop bench at tt and fast, the settling runs took 340 and 387 CPU s against 795 and 1320, the step runs 114 and 134 against 290 and 414, the step run at fast lost its jumps, and model_agreement read 7.2 % (tt) and 6.2 % (fast). The loop bench's model fit leaves out the oscillator's restart and the helper, which a run that stays in lock does not read (model.fit --locked). The pump_mirror fault, which cold lock at tt caught through a model bench run, fails pump_enable_typical (76.0 mV against 5 mV at tt, signoff sim of the pump_enable bench on a patched copy), one run of a 76 CPU s bench. In the clean-clone run of commit 8345e67 the loop bench took 1284, 1248 and 1424 CPU s at tt, slow and fast against 2124, 2080 and 2915 in that of commit cf3d5c9, model_agreement read 7.1, 11.2 and 6.2 %, and the sign-off took 35 minutes and 210.8 CPU minutes against 46 and 288.9.

14. Noise estimate
==================

14.1 Sampler edges in the kicked run
   The switching sampler puts about 0.35 fC on the tank at each edge, which corrupted the phase shifts of the ISF kicks. The kicked run holds the reference after its first edge, so the sampler keeps one switch state and its dummy keeps the tank load the same.

14.2 Amplitude recovery after a kick
   The amplitude's recovery goes on moving the phase for about 0.5 ns after a kick, about 35 % of the step at 0.1 ns, and a free tail for each kick left the ISF ragged. One decay rate for all kicks (a 40-point search) with tail sizes that follow a two-harmonic series in the kick phase fits with a residual of 0.024, and lets the kicks sit two cycles apart.

14.3 Operating point of each .noise
   Every .noise solves its own operating point. Gmin stepping from the start needed source stepping at three of six cycle points at -40 C (87 CPU s for the estimate). A plain Newton start and one two-point analysis a cycle point, covering 100 kHz and the carrier, bring it to 36 to 57 s.

14.4 Log lines broken by ngspice's notes
   ngspice's notes on stderr broke into the printed noise lines at slow and at tt and 105 C, and the parse found no output density. Each analysis now writes its own file, and each cycle point must show its own spectrum plot.

14.5 Sampler in hold without an operating point
   A static hold leaves the hold nodes floating, so every stepping method failed and ngspice fell back to a transient operating point. The sampler's noise deck runs in track with the pump input shorted, and the integrated tracked noise gives the kT/C that each hold captures.

14.6 Flicker generators of one name
   PSP lists two flicker generators under one name and the kit's resistors carry names with spaces, so flicker is kept generator by generator.

15. Sign-off set-up
===================

15.1 Layout builds side by side
   With the unbalanced pump mirror planted twice, two fault copies built the sampler layout at once, and one build stopped in the kit's PCell library, which preprocesses its modules into a file of one fixed name in the temporary folder and removes it after loading. The other copy had removed it first. The Makefile now gives every layout build a temporary folder of its own through TMPDIR.

15.2 A record made before its digest
   The stepped runs recorded at tt before the record carried a digest of its sources were refused by the model bench, as every record without one is, and model_agreement_recorded went unmeasured until the runs were recorded again. The new record holds the same runs as the old one and gives the same 7.2 %.
