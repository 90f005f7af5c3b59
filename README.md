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

The sampler and pump (sspd) is drawn (layout/sspd.py), passes the kit's DRC and LVS, and every bench that holds it simulates its capacitance-only extraction: vco, dzpump, quadrature, pump_enable, leakage, loop, model, spur and the sampler's own kick bench. The other blocks are schematic netlists with estimated wire loads. Each figure below names its bench, and comes from runs of commit a28cad8, whose circuits, benches and model are those of this commit: the vco, loop, model and sspd_kick figures from `signoff sim CONFIG BENCH --corner C`, the others from the clean-clone sign-off run of that commit (`.ci/run`). The tspc_div6 and logic benches hold no sampler, and their figures come from the clean-clone sign-off run of commit 2772980. Loop figures come from the loop bench's settling run or ten-cycle run (transistors, with a behavioural oscillator and dividers in the settling run only), lock-time, bandwidth and margin figures from the loop model fitted at that corner and driven by the RTL. The limits are the specification's, or the project's own where the plan sets them.

| Figure | tt | slow | fast | Limit | Bench, run |
|---|---|---|---|---|---|
| Lowest VCO frequency (GHz) | 8.850 | 8.470 | 9.274 | at most 9.40 | vco |
| Highest VCO frequency (GHz) | 10.379 | 9.973 | 10.817 | at least 9.80 | vco |
| Least band overlap (% of a step) | 74.1 | 52.9 | 89.8 | at least 30 | vco |
| Kvco over Vtune 0.35 to 0.85 V (MHz/V) | 197 to 206 | 195 to 216 | 195 to 207 | | vco |
| Coil Q at 9.6 GHz | 11.08 | 10.38 | 11.46 | 10 to 12 | vco |
| Helper dead zone (ps) | 127.4 | 173.9 | 109.2 | at least 63 | dzpump |
| Divide-by-6 start, worst of 8 states (cycles) | 1 | 1 | 1 | at most 3 | tspc_div6 |
| Divider thin-oxide stress (V) | 1.453 | 1.339 | 1.425 | at most 1.32, not met | tspc_div6 |
| Quadrature error, no mismatch (deg) | 0.022 | 0.081 | 0.037 | at most 2 | quadrature |
| Quadrature error, worst of 20 mismatch samples (deg) | 1.416 | | | at most 2 | quadrature |
| Vtune step at pump enable (mV) | 5.83 | 4.76 | 7.15 | at most 5, not met at tt and fast | pump_enable |
| Standby leakage into vtune (nA) | 0.028 | 0.097 | 0.055 | at most 1 | leakage |
| Reference spur, larger sideband (dBc) | -56.99 | -54.45 | -58.94 | at most -42 | spur |
| Charge kicked into the tank per clock edge (fC) | 0.349 | 0.564 | 0.243 | at most 0.5, not met | sspd_kick |
| Tank load change between track and hold (%) | 1.99 | 1.33 | 2.34 | at most 10 | sspd_kick |
| Settled timing error, last 20 reference cycles (ps) | 1.952 | 2.424 | 1.749 | at most 5 | loop, settling run |
| Timing drift in lock (ps per reference cycle) | 0.0499 | 0.0487 | 0.0660 | at most 0.1 | loop, settling run |
| VCO cycles per reference cycle | 24.00047 | 24.00047 | 24.00067 | 23.99 to 24.01 | loop, settling run |
| Error removed in ten reference cycles (%) | 23.5 | 19.3 | 24.6 | at least 10 | loop, ten-cycle run |
| Model against the transistor runs (%) | 5.9 | 10.4 | 7.1 | at most 20 | loop |
| Power, both supplies with output drive (mW) | 71.77 | 62.06 | 82.33 | at most 120 | loop, settling run |
| Cold lock (us) | 13.60 | 13.76 | 14.12 | at most 20 | model |
| Relock after 100 us of standby at 105 C (us) | 0.273 | 0.360 | 0.287 | at most 1.0 | model |
| Closed-loop bandwidth over 392 to 408 MHz (MHz) | 8.47 to 10.79 | 7.89 to 9.58 | 7.40 to 9.21 | 5 to 12 | model |
| Phase margin, worst over 392 to 408 MHz (deg) | 58.6 | 57.3 | 59.1 | at least 55 | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0 | logic |

The drawn sampler measures 31.42 um by 118.7 um (3730 um2) with 407 fF of wiring. The runs at the crossings of the specification's ranges, the whole transistor loop and the fitted model values are in the datasheet (doc/datasheet.rst). The jitter is not estimated yet; it stands in signoff/pending with every other open item.

![Layout of the sampler and pump](doc/plots/sspd_layout.png)

![Lock transient at tt](doc/plots/lock_transient.png)

![VCO tuning curves at tt](doc/plots/tuning_curves.png)

## Commands

Both commands install what they need on a fresh machine (the Python packages of requirements.txt in build/venv) and netlist the schematics first.

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner on the embedded defaults, from its own band search, then from lock with a 30 ps timing error until it has settled (45 CPU minutes at tt on one thread); `make loop-corners` runs it at slow and fast |
| `make test` | the tests: the pytest cases of the measurement code, the model and the logic harness, then `signoff run` on every configuration in signoff/ (the PLL in signoff/pinsampler.toml, the drawn sampler in signoff/sspd.toml) |

`.ci/run` installs the system packages and calls `make test`.

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs every bench at the corners of signoff/pinsampler.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints. The project also needs ngspice 45, xschem, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen (which `signoff` runs for LVS and extraction), Icarus Verilog, Python 3 (numpy, scipy, cocotb and pytest come from requirements.txt) and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic a block, netlisted to build/netlist/ |
| layout/ | the layout script of the sampler and pump, and the script of its picture |
| spice/ | hand-written SPICE above the leaves: the coil, vco, the analog top level and the clock-tree load |
| benches/ | sign-off decks, the loop and model benches, the loop bench's measurement code, development decks, and the behavioural loop pieces |
| rtl/ | the control logic in SystemVerilog |
| tb/ | the cocotb bench of the logic around the loop model |
| model/ | the edge-by-edge loop model, its fit and the linear loop |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest cases, their inputs and the planted faults |
