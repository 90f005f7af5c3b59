# pinsampler

pinsampler is a 9.6 GHz sub-sampling PLL with a CML I/Q phase generator, built at transistor level on IHP SG13G2 to clock a time-interleaved ADC. The 392 to 408 MHz reference samples the differential VCO directly, so no divider sits in the lock path. A frequency-locked helper with a dead zone brings the VCO into the detector's capture range and is then switched off. A CML divide-by-2 delivers I, Q, Ib and Qb at 4.8 GHz into four clock trees of 60 ohm and 120 fF.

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
```

## Results

The figures below come from the schematic netlists (no layout is drawn yet), in the runs named under the table. The limits are the specification's, or the project's own where the plan sets them.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Lowest VCO frequency (GHz) | 8.861 | 8.430 | 9.331 | at most 9.40 | vco |
| Highest VCO frequency (GHz) | 10.42 | 9.925 | 10.95 | at least 9.80 | vco |
| Least band overlap (% of a step) | 65.7 | 35.3 | 102.5 | at least 30 | vco |
| VCO core power from vdd25 (mW) | 10.96 | 10.39 | 10.62 | | vco |
| Worst npn Vce in the VCO (V) | 1.37 | 1.37 | 1.51 | at most 1.6 | vco |
| Helper dead zone (ps) | 101.6 | 140.6 | 74.2 | at least 63 | dzpump |
| Divide-by-6 start, worst of 8 states (cycles) | 1 | 1 | 1 | at most 3 | tspc_div6 |
| Quadrature error, no mismatch (deg) | 0.85 | 1.11 | 0.69 | at most 2 | quadrature |
| Quadrature error, 20 mismatch samples (deg) | not met | | | at most 2 | quadrature |
| Loop settled timing error, last 20 reference cycles (ps) | 0.25 | not measured | not measured | at most 5 | loop |
| VCO cycles per reference cycle, last 20 cycles | 23.9999 | not measured | not measured | 23.99 to 24.01 | loop |
| Power, both supplies with output drive (mW) | 51.9 | | | at most 120 | loop |

The VCO, dzpump, tspc_div6 and quadrature figures come from `signoff sim signoff/pinsampler.toml BENCH` (all three corners); the loop figures from the loop bench in the `signoff run` that `.ci/run` starts. That loop run picked band 7, started 11 ps from its settled timing with Vtune at 0.441 V, slipped two VCO cycles while Vtune recovered from the start, settled at 0.536 V and took 55 minutes of CPU. At slow and fast the loop bench stops before the loop runs (see signoff/pending), so those corners are not measured.

![Lock transient at tt](doc/plots/lock_transient.png)

![VCO tuning curves at tt](doc/plots/tuning_curves.png)

Cold lock, relock, bandwidth, phase margin, jitter and the reference spur need the loop model and the spur bench, which are not built yet; they stand in signoff/pending with every other open item.

## Commands

Both commands install what they need on a fresh machine (the Python packages of requirements.txt in build/venv) and netlist the schematics first.

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner, from its own band search to lock (about an hour on one thread) |
| `make test` | the tests: the measurement code's pytest cases, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the system packages and calls `make test`.

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs every bench at the corners of signoff/pinsampler.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints. The project also needs ngspice 45, xschem, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic a block, netlisted to build/netlist/ |
| spice/ | hand-written SPICE above the leaves: the coil, vco, the analog top level and the clock-tree load |
| benches/ | sign-off decks, the loop bench and its measurement code, development decks, and the behavioural loop |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest cases, their inputs and the planted faults |
