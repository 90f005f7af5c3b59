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

Every figure below comes from the clean-clone sign-off run of commit 168bc21 (`.ci/run`), whose circuits, benches and model are those of this commit, except the vco rows' Kvco, which comes from the vco deck's runs of commit c2ca55a (its blocks are unchanged since, and the deck now saves fewer vectors, which leaves its figures bit-identical in signoff sim runs at tt, tt -40 C and slow -40 C). Commit 168bc21 differs from this one in the documents alone. The sampler and pump (sspd) is drawn (layout/sspd.py), passes the kit's DRC and LVS, and every bench that holds it simulates its capacitance-only extraction with the other blocks as schematic netlists with estimated wire loads (source "extracted" below). The tspc_div6 bench holds no sampler (schematic). Loop figures come from the loop bench's settling run or ten-cycle run (transistors, with a behavioural oscillator and dividers, the helper pump's logic held at the levels that its enable sets and no output drivers in the settling run only), and the model's agreement from the model of model.fit against the settling and step runs. Lock-time, bandwidth, margin and jitter figures come from the loop model fitted at that corner and driven by the RTL, and the jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis (model). The logic rows come from the OpenROAD flow (routed). The limits are the specification's, or the project's own where the plan sets them.

| Figure | tt | slow | fast | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest VCO frequency (GHz) | 8.850 | 8.470 | 9.274 | at most 9.40 | vco | extracted |
| Highest VCO frequency (GHz) | 10.379 | 9.974 | 10.818 | at least 9.80 | vco | extracted |
| Least band overlap (% of a step) | 74.1 | 52.8 | 89.9 | at least 30 | vco | extracted |
| Kvco over Vtune 0.35 to 0.85 V (MHz/V) | 197 to 206 | 195 to 216 | 195 to 207 | | vco | extracted |
| Coil Q at 9.6 GHz | 11.09 | 10.38 | 11.41 | 10 to 12 | vco | extracted |
| Helper dead zone, up and dn (ps) | 127.4, 224.2 | 166.0, 302.7 | 101.3, 164.3 | at least 63 | dzpump_up, dzpump_dn | extracted |
| Helper charge in a cycle at rest, edges coinciding, worst of 8 mismatch samples (fC) | 0.058 | 0.002 | 0.007 | at most 2, flag low | dzpump_lock | extracted |
| Divide-by-6 start, worst of 8 states (cycles) | 1 | 1 | 1 | at most 3 | tspc_div6 | schematic |
| Divider thin-oxide stress (V) | 1.453 | 1.339 | 1.425 | at most 1.32, not met | tspc_div6 | schematic |
| Quadrature error, no mismatch (deg) | 0.022 | 0.081 | 0.037 | at most 2 | quadrature | extracted |
| Quadrature error, worst of 20 mismatch samples (deg) | 1.416 | fails | | at most 2, not met at slow | quadrature | extracted |
| Vtune step at pump enable (mV) | 1.89 | 2.90 | 2.66 | at most 5 | pump_enable | extracted |
| Standby leakage into vtune (nA) | 0.028 | 0.097 | 0.055 | at most 1 | leakage | extracted |
| Reference spur, larger sideband (dBc) | -56.98 | -54.45 | -58.93 | at most -42 | spur | extracted |
| Charge kicked into the tank per clock edge (fC) | 0.359 | 0.551 | 0.252 | at most 0.5, not met | sspd_kick | extracted |
| Tank load change between track and hold (%) | 1.98 | 1.34 | 2.33 | at most 10 | sspd_kick | extracted |
| Settled timing error, last 20 reference cycles (ps) | 2.412 | 2.441 | 1.613 | at most 5 | loop, settling run | extracted |
| Timing drift in lock (ps per reference cycle) | 0.0479 | 0.0435 | 0.0490 | at most 0.1 | loop, settling run | extracted |
| VCO cycles per reference cycle | 24.00046 | 24.00041 | 24.00047 | 23.99 to 24.01 | loop, settling run | extracted |
| Error removed in ten reference cycles (%) | 28.2 | 25.5 | 29.7 | at least 10 | loop, ten-cycle run | extracted |
| Model against the transistor runs (%) | 7.1 | 11.2 | 6.2 | at most 20 | loop | extracted and model |
| Power, both supplies with output drive (mW) | 71.77 | 62.06 | 82.33 | at most 120 | loop, ten-cycle run | extracted |
| Cold lock (us) | 13.42 | 14.00 | 14.16 | at most 20 | model | model |
| Relock after 100 us of standby at 105 C (us) | 0.435 | 0.532 | 0.345 | at most 1.0 | model | model |
| Closed-loop bandwidth over 392 to 408 MHz (MHz) | 6.60 to 8.35 | 5.45 to 6.60 | 6.46 to 8.01 | 5 to 12 | model | model |
| Phase margin, worst over 392 to 408 MHz (deg) | 61.6 | 62.2 | 60.6 | at least 55 | model | model |
| Integrated jitter at 4.8 GHz, 10 kHz to 40 MHz (ps rms) | 0.099 | 0.133 | 0.092 | at most 1.5 | model | model, estimate |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0 | logic | RTL on the model |
| Logic DRC and electrical violations after routing | 0, 0 | | | 0 | flow | routed |
| Logic setup and hold slack, slow and fast (ns) | 3.201, 0.159 and 4.134, 0.096 | | | at least 0 | flow | routed |

The drawn sampler measures 31.42 um by 118.7 um (3730 um2) with 409 fF of wiring, and the routed logic holds 1560 cells in a block of 251 um by 251 um. The runs at the crossings of the specification's ranges, the power of each block, the phase noise by source, the whole transistor loop and the fitted model values are in the datasheet (doc/datasheet.rst). The rows not met, and every other open item, stand in signoff/pending.

![Layout of the sampler and pump](doc/plots/sspd_layout.png)

![Lock transient at tt](doc/plots/lock_transient.png)

![Cold lock and relock of the model at tt, 105 C](doc/plots/relock.png)

![Phase noise by source at slow](doc/plots/phase_noise.png)

![VCO tuning curves at tt](doc/plots/tuning_curves.png)

![Routed control logic](doc/plots/logic_layout.png)

## Commands

Both commands install what they need on a fresh machine (the Python packages of requirements.txt in build/venv) and netlist the schematics first.

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner on the embedded defaults, from its own band search, then from lock with a 30 ps timing error until it has settled (1661 CPU s at tt in a run of commit bfae4d3); `make loop-corners` runs it at slow and fast |
| `make test` | the tests: the pytest cases of the measurement code, the model and the logic harness, then `signoff run` on every configuration in signoff/ (the PLL in signoff/pinsampler.toml, the drawn sampler in signoff/sspd.toml), side by side |

While `make loop` runs it prints one line for each step: the phase (band search, detector sweep, model fit, operating point, the whole run), the simulated time reached against the run's length, and the log of the ngspice run in progress. The figures follow at the end, and stay in build/sim/loop_whole_tt.log, with the run's traces and the fitted model in build/sim/loop_whole_tt/spec/loop/tt (whole.csv, model/params.json).

`.ci/run` installs the system packages, calls `make test` and prints its wall time and its CPU minutes, those of the tests and of every sign-off with their child processes. The sign-off's own CPU minutes and wall time are printed by `make test` above the pending list. The clean-clone run of commit 168bc21 took 26 minutes and 153.7 CPU minutes on 8 cores, against an aim of 40 minutes and 180 CPU minutes, so a 2-core machine would need about 77 minutes. Earlier runs of nearly the same benches took 211 to 270 CPU minutes with other simulations beside them, so the time moves by a fifth or more from run to run. `make flow` runs the logic's OpenROAD flow alone (flow/run.sh into build/flow), which the sign-off runs as its flow bench.

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs every bench at the corners of signoff/pinsampler.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints. The project also needs ngspice 45, xschem, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen (which `signoff` runs for LVS and extraction), OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`, Icarus Verilog, Python 3 (numpy, scipy, cocotb and pytest come from requirements.txt) and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic a block, netlisted to build/netlist/ |
| layout/ | the layout script of the sampler and pump, and the script that draws a layout picture |
| spice/ | hand-written SPICE above the leaves: the coil, vco, the analog top level and the clock-tree load |
| benches/ | sign-off decks, the loop bench (loop.py) with its modules for the top-level netlist and decks, the ngspice runs, the behavioural fits and the model comparison, the model bench (model_bench.py), the measurement code, development decks, and the behavioural loop pieces |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the OpenROAD flow settings, constraints and script of the logic |
| tb/ | the cocotb bench of the logic around the loop model |
| model/ | the edge-by-edge loop model, its fit and the linear loop |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest cases, their inputs and the planted faults |
