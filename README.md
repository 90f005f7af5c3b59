# pinsampler

pinsampler is a 9.6 GHz sub-sampling PLL with a CML I/Q phase generator, built at transistor level on IHP SG13G2 to clock a time-interleaved ADC. The 392 to 408 MHz reference samples the differential VCO directly, so no divider sits in the lock path. A frequency-locked helper with a dead zone brings the VCO into the detector's capture range and is then switched off. A CML divide-by-2 delivers I, Q, Ib and Qb at 4.8 GHz into four clock trees of 60 ohm and 120 fF. Control logic in SystemVerilog starts the loop, searches the VCO band, hands over from the helper to the detector and keeps the band through standby.

## Block diagram

```
 ref_in ─► refbuf ─► ck_ref ─┬──────────────► sspd (sample and hold, gm pump) ─► loopfilter ─► vtune ─► vtmon
 50 ohm                      │                      ▲ AC-coupled, dummy in antiphase            │
                             ├─► tspc_div4 ─► clk_ref4                                          ▼
                             └─► pfd ◄── fb400 ◄─ tspc_div6 ◄─ cml2cmos ◄─ cml_div2 #2    vcocore + coil ◄─ band[3:0]
                                  │                                            ▲                │ 9.6 GHz
                                  ▼                                            │                ▼
                               dzpump ─► vtune          fb400 ─► tspc_div4 ─► clk_fb4    cml_div2 #1 (I/Q)
                                                                                                │ 4.8 GHz
 bias ─► every block's tail                                                       cml_driver x2 ─► 4 trees

 clk_ref4, clk_fb4, fb_q0/q1, vt_low/high, fll_flag ─► pinsampler_logic (rtl/) ─► band[3:0], preset, enables, div_rst
                                                               ▲ register bus on pclk
```

## Results

The figures below come from the schematic netlists (no layout is drawn yet). Each names its bench, and each is the figure that bench printed in the clean-clone sign-off run (`.ci/run`) of commit 2772980, whose circuits, benches and model are those of this commit; every sign-off run repeats them all. Loop figures come from the loop bench's settling run or ten-cycle run (transistors, with a behavioural oscillator and dividers in the settling run only), lock-time, bandwidth and margin figures from the loop model fitted at that corner and driven by the RTL. The limits are the specification's, or the project's own where the plan sets them.

| Figure | tt | slow | fast | Limit | Bench, run |
|---|---|---|---|---|---|
| Lowest VCO frequency (GHz) | 8.853 | 8.472 | 9.277 | at most 9.40 | vco |
| Highest VCO frequency (GHz) | 10.383 | 9.977 | 10.822 | at least 9.80 | vco |
| Least band overlap (% of a step) | 73.7 | 52.9 | 90.1 | at least 30 | vco |
| Kvco over Vtune 0.35 to 0.85 V (MHz/V) | 199 to 205 | 196 to 216 | 193 to 207 | | vco |
| Coil Q at 9.6 GHz | 11.09 | 10.38 | 11.46 | 10 to 12 | vco |
| Helper dead zone (ps) | 127.8 | 166.6 | 109.4 | at least 63 | dzpump |
| Divide-by-6 start, worst of 8 states (cycles) | 1 | 1 | 1 | at most 3 | tspc_div6 |
| Divider thin-oxide stress (V) | 1.453 | 1.339 | 1.425 | at most 1.32, not met | tspc_div6 |
| Quadrature error, no mismatch (deg) | 0.028 | 0.075 | 0.044 | at most 2 | quadrature |
| Quadrature error, worst of 20 mismatch samples (deg) | 1.794 | | | at most 2 | quadrature |
| Vtune step at pump enable (mV) | 0.892 | 0.948 | 1.174 | at most 5 | pump_enable |
| Standby leakage into vtune (nA) | 0.029 | 0.097 | 0.056 | at most 1 | leakage |
| Settled timing error, last 20 reference cycles (ps) | 1.883 | 2.294 | 1.888 | at most 5 | loop, settling run |
| Timing drift in lock (ps per reference cycle) | 0.0495 | 0.0283 | 0.0450 | at most 0.1 | loop, settling run |
| VCO cycles per reference cycle | 24.00045 | 23.99965 | 24.00052 | 23.99 to 24.01 | loop, settling run |
| Error removed in ten reference cycles (%) | 34.7 | 29.1 | 33.5 | at least 10 | loop, ten-cycle run |
| Model against the transistor runs (%) | 8.5 | 7.6 | 6.8 | at most 20 | loop |
| Power, both supplies with output drive (mW) | 71.71 | 62.01 | 82.26 | at most 120 | loop, settling run |
| Cold lock (us) | 14.22 | 13.53 | 14.18 | at most 20 | model |
| Relock after 100 us of standby at 105 C (us) | 0.302 | 0.365 | 0.275 | at most 1.0 | model |
| Closed-loop bandwidth over 392 to 408 MHz (MHz) | 7.68 to 9.88 | 6.11 to 8.80 | 6.64 to 8.27 | 5 to 12 | model |
| Phase margin, worst over 392 to 408 MHz (deg) | 59.3 | 59.5 | 59.0 | at least 55 | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0 | logic |

The runs at the crossings of the specification's ranges, the whole transistor loop and the fitted model values are in the datasheet (doc/datasheet.rst). The reference spur and the jitter are not measured yet; they stand in signoff/pending with every other open item.

![Lock transient at tt](doc/plots/lock_transient.png)

![VCO tuning curves at tt](doc/plots/tuning_curves.png)

## Commands

Both commands install what they need on a fresh machine (the Python packages of requirements.txt in build/venv) and netlist the schematics first.

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner on the embedded defaults, from its own band search, then from lock with a 30 ps timing error until it has settled (45 CPU minutes at tt on one thread); `make loop-corners` runs it at slow and fast |
| `make test` | the tests: the pytest cases of the measurement code, the model and the logic harness, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the system packages and calls `make test`.

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs every bench at the corners of signoff/pinsampler.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints. The project also needs ngspice 45, xschem, Icarus Verilog, Python 3 (numpy, scipy, cocotb and pytest come from requirements.txt) and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic a block, netlisted to build/netlist/ |
| spice/ | hand-written SPICE above the leaves: the coil, vco, the analog top level and the clock-tree load |
| benches/ | sign-off decks, the loop and model benches, the loop bench's measurement code, development decks, and the behavioural loop pieces |
| rtl/ | the control logic in SystemVerilog |
| tb/ | the cocotb bench of the logic around the loop model |
| model/ | the edge-by-edge loop model, its fit and the linear loop |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest cases, their inputs and the planted faults |
