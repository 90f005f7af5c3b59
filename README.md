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

The table gives each figure with the run that made it. Every figure comes from schematic simulation in ngspice 45 with the kit's models; nothing is extracted yet. RESULTS_TABLE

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
