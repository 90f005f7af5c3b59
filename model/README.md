# Loop model of pinsampler

The loop model advances the sub-sampling loop one reference period at a time. At each reference edge it samples the VCO phase, holds A sin(2π θ) on the hold capacitors, and drives the pump's measured static transfer with it for the hold part of the period and with a shorted input for the rest. Two poles low-pass the pump current before it reaches vtune. The filter (R1, C1, C2, with C2 taken at the present Vtune) and the pump poles form one linear system whose state is propagated exactly between charge events. Vtune sets the VCO frequency from the fitted table f(band, Vtune), and the VCO phase is the integral of that frequency over each segment. The helper is a tri-state pfd on the reference and the divide-by-24 feedback, whose pulses pass the helper current only for the part that outlasts the dead zone and set the sticky flag. The stable lock points follow from the signs of the pump transfer and of Kvco in the tables, and the timing error is the reference edge less the nearest of them.

## 1 Parameters

A parameter set holds one corner and is saved as JSON. model/nominal.json is the set fitted at the typical corner by the model bench, which names its run in generated_by. The fields are listed below in SI units.

| Field | Meaning | Fitted from |
|---|---|---|
| tuning_vtune_v, tuning_freq_hz | f(band, Vtune), code 0 the highest band | VCO runs (section 2) |
| tuning_amplitude_v, amplitude_ref_v | tank amplitude over the same grid, and the amplitude of the sampler run | VCO runs |
| held_gain_v, held_offset_v | held differential voltage per unit sine of the VCO phase, and its offset | sampler run |
| pump_v, pump_a | static pump current into vtune against the held voltage | sampler run |
| pump_tau_s | the two time constants of the pump's mirrors | sampler run |
| pump_duty | hold part of the reference period | sampler run |
| r1_ohm, c1_f, c2_f, c2_vtune_v, c2_table_f | filter, with the varactors' share of C2 against Vtune | AC runs of every block on vtune |
| leak_a, leak_vtune_v, leak_table_a | standby leakage into vtune (worst, and against Vtune) | operating points of every block on vtune |
| preset_v, preset_ohm | preset level and the resistance behind R1 | operating points of the loop filter |
| vtmon_low_v, vtmon_high_v | vtmon thresholds | DC sweep of vtmon |
| deadzone_s, helper_a | dead zone (half the zero-charge width) and current of the helper | pfd and dzpump runs |
| restart_time_s, restart_amplitude, restart_error, restart_tau_s | tank envelope after vco_en rises, the frequency error at the end of the run and its thermal time constant | restart run |

The leakage flows only while both pumps are off. K_pd is the slope of the mean pump current at the lock point per radian of VCO phase.

## 2 Fit

Each corner is fitted from its own block runs through the corner's header and netlist, with every block fed by the bias block and loaded by its real neighbours. The runs are listed below.

| Run | Blocks | What it gives |
|---|---|---|
| flips | VCO with the switching sampler, first divider and wires; band 8 and each bit flipped, at 0.6 V | step of 1/f² per bit, the band next to 24 fref |
| sweep | the same, Vtune 0.2 to 1.0 V in that band, and one check two bands away | the Vtune curve, a check of the fit |
| vtune | loop filter, vcocore, sampler, vtmon and dzpump in standby | leakage at 0.2, 0.6 and 1.0 V, impedance at 0.2 and 1.0 V |
| monitors | coil, loop filter, vtmon | coil admittance, preset path, vtmon thresholds |
| sampler | refbuf and sampler, tank inputs from the coil tuned and driven at 24 fref + fref/32 | held gain, pump transfer and poles |
| restart | the flips deck with vco_en stepped on and a 0.1 mV kick, one reference period longer | tank envelope after enable, frequency error against the tuning run |
| probe, helper | refbuf, pfd and dzpump, feedback from cml2cmos and tspc_div6 | dead zone and helper current |

The tank follows 1/f² = L (C0 + bank + Cvar(Vtune)), so the bank bits add fixed steps of 1/f² to the curve of the swept band. The check point must agree within 0.4%. Trapezoidal integration at a fixed step runs an LC oscillator slow by tan(π f h)/(π f h), so the VCO runs use 3 ps steps and are corrected for it. In the sampler run the drive runs at 24 fref + fref/32, so each reference cycle samples 1/32 of a VCO period later than the one before and 32 cycles cover the whole sine. The slide is slow against the pump's slower pole (3.4 to 6 ns), because a faster slide left the pump lagging and the fit took the lag for static gain, 20 % too much at tt. The pump's waveform is fitted with a cubic static transfer low-passed by two poles.

## 3 Bandwidth and margin

The loop gain is K_pd Z(s) 2π Kvco / s, with the pump poles and a delay of half a reference period for the sample and hold. The bandwidth is the closed-loop -3 dB frequency and the phase margin is taken at the open-loop crossover. The model bench takes them at the band and Vtune in which the RTL settles each reference frequency. A start that never settles within 5 ps counts as its whole run (65 us for a cold start, 1.5 us for each wake after standby), so a loop without a lock point still prints cold_lock_us and relock_us over their limits, and no bandwidth or margin.

## 4 Phase noise and jitter

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient (model/noise.py, decks in model/noise_decks.py). The model bench makes it at the band and Vtune where the RTL settles the loop at 400 MHz.

| Source | Run | Into the loop as |
|---|---|---|
| VCO | one transient of the oscillator with its sampler, first divider and wires, kicked 20 times by 5 fC two cycles apart; .noise at six points of its cycle with the tank held at its instantaneous voltages | the impulse sensitivity function Γ(φ) and the white and flicker current densities into the tank, combined as Hajimiri and Lee give it (Γ_rms for the white part at the carrier, Γ_dc for flicker) |
| sampler and pump | .noise of the sspd with the pump input shorted, and the tracked noise on the hold capacitors | a current noise into vtune, and the held kT/C as a detector input noise |
| reference buffer | .noise of refbuf over its edge slew | white edge jitter, multiplied like the reference |
| R1 | 4kT/R1 | a voltage noise in the filter |

Each source is shaped by the linear loop of section 3 at the corner, computed at 9.6 GHz and referred to 4.8 GHz, and the sum is integrated from 10 kHz to 40 MHz. The reference source, the dividers and the drivers are left out. Each kick's lasting phase shift is read from the zero crossings with one decay rate of the amplitude's recovery for all kicks, which leaves Γ_dc uncertain to about 0.05. It enters only the flicker part, which the loop suppresses.

## 5 Limits

The varactors' share of C2 is their small-signal capacitance at the operating point, not an average over the tank swing. The dead zone is extrapolated from two pulse widths on each side, so a switch kick that every passing pulse carries shows as a narrower dead zone. The tuning table is only as fine as the Vtune sweep in steps of 0.2 V, which suits a varactor whose Kvco stays within 15% over 0.2 to 1.0 V. Across a knee 0.3 V wide, Kvco can be off by up to 12% of its peak value.
