# SLATE

SLATE is a regenerative (Miller) divide-by-two for the 28 GHz LO chain of a millimetre-wave transceiver on IHP SG13G2. It takes 25 to 31 GHz, single-ended from 50 ohm, and gives a differential half-rate output into the input stage of a CML latch. It runs from 2.5 V (2.375 to 2.625 V) over -40 to 85 C. The loop-filter pole is a 4-bit trim, and a model of the loop phase picks its code for each corner and input frequency.

## Block diagram

```
rf_in --||-- L match -- RF line (100 ohm) --+---------+-- 100 ohm -- v_tail
                                            |         |
                                         cell 1    cell 2      slate_mixer_cell: tail, split R_E, switching pair
                                          |  |      |  |
out_p/n --||-- delay (3 x 3.5 ps) -- LO line (150 ohm) -- 150 ohm -- v_lo
   ^                                      |  |      |  |
   |                      685 ohm -- IF line (200 ohm) ------- if_p/n (200 ohm to vcc_mix)
   |                                                              |
   |                                              R_F -- f_p/n -- trim bank (trim3..trim0)
   |                                                              |
   +-------------------------------- slate_buffer (emitter followers) <--+
   |
   +--> CML latch input stage
```

The input drives the tails of both cells, and each cell multiplies its tail current by the fed-back output at half the input frequency. The difference product travels forward on the IF line to the filter and the followers, and the followers close the loop through the delay line onto the LO line. The switching pair inverts, so the delay line, the lines, the cells and the filter must bring the other 180 degrees at f_in/2. The trim moves the filter pole so that this holds at every corner and frequency.

The tails run in class C. Each tail's emitter resistor is split into 5 ohm, which carries the RF current and sets the crest, and 50 ohm under a 2.4 pF bypass, which carries only the mean. The emitter's DC level therefore rises with the drive, and the mean current grows in proportion to the drive rather than exponentially. A cell idles at 0.16 mA. An L section steps the 50 ohm source up onto the 100 ohm RF line, which raises the voltage at the tail bases by 1.7 to 2.8 dB over a matched 50 ohm line. The input return loss is 16 to 19 dB from 25 to 31 GHz at tt (an AC run of slate_mixer from a 50 ohm source); the specification does not bound it.

## Results

Every figure below comes from the whole run `signoff run signoff/slate.toml`, as CI makes it, at the corner named. All are from transistor-level schematics, from a run made before the core was drawn, except where the Source column names the model.

| Row | Limit | Figure | Run, corner | Source |
| --- | --- | --- | --- | --- |
| divide_tt: ratio at 28 GHz, -5 dBm | 1.9996 to 2.0004 | 1.999982 | divide_28g, tt | schematic |
| swing_28g | 300 mV or more | 359.1 mV | divide_28g, tt | schematic |
| model's code and residual at 28 GHz | | code 9, 0.85 degrees | divide_28g, tt | model |
| power_tt at 0 dBm | 55 mW or less | 29.11 mW | lock_28g, tt | schematic |
| budget_mixer, no input | 6 mA or less | 0.205 mA | quiescent, tt | schematic |
| budget_follower, no input | 4 mA or less | 3.122 mA | quiescent, tt | schematic |
| budget_bias, no input, iref included | 0.5 mA or less | 0.453 mA | quiescent, tt | schematic |
| loop_gain_a0 (project row) | 0.9 or less | 0.453 (slow_cold) | loop_gain, worst corner | schematic |
| bias_loop phase margin | 45 degrees or more | 55.8 degrees (slow_cold) | bias_loop, worst corner | schematic, estimated from the step response |

At the other corners the divider also divides 28 GHz at -5 dBm (codes 15, 2 and 3 at fast_cold, slow_cold and slow_hot), and all eight tt mismatch samples divide with code 9. The swing at slow_hot is 233.7 mV, below the limit. Most 0 dBm runs stop with "timestep too small" in a saturated switching transistor, because the loop swing grows with the drive. The rows that are not met yet, with their figures and reasons, are listed in `signoff/pending`, which CI prints at the end of every run. `doc/design_notes.rst` keeps the failures met so far and their fixes.

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off tool that judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows listed in `signoff/pending`.

The commands:

| Command | What it does |
| --- | --- |
| `make divide` | The main job: characterises the blocks at tt, prints the model's code and residual, divides 28 GHz at -5 dBm and prints the ratio and swing |
| `make layout` | Draws slate_mixer_cell and slate_trim_bank into `build/layout/` (needs KLayout's Python, `$PYTHON_EXE`) |
| `make extract` | Builds the layout, then writes the extracted cells to `build/extracted/`, which the divider decks include |
| `make ci` | The tests: pytest on the waveform reader, the search and the model, then `make extract`, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make compare` | Outside CI: the first cut's tail against the passive mean limit at tt and slow_hot, at -8, -5 and 0 dBm (`studies/tail_compare.toml`) |
| `make crossings` | Outside CI: each block's shortest bench at the corner crossings (`crossings/slate_crossings.toml`), logs in `build/crossings/`; `doc/crossings.rst` keeps the figures |

`.ci/run` installs the Python packages and then calls `make ci`.

## Layout of the project

| Path | Contents |
| --- | --- |
| `circuits/` | One cell a file: slate, slate_mixer, slate_mixer_cell, slate_inductor, slate_filter, slate_trim_bank, slate_buffer, slate_bias |
| `benches/` | Testbenches: `divider.py` (divide, lock, quiet, sensitivity, lock range), `loop.py` (filter, loop gain, bias loop), `quiescent.sp`, the latch load, and `tail_compare.py` with the first cut's tail in `first_cut/` |
| `studies/`, `crossings/` | Configurations that run outside CI: the tail comparison and the corner crossings |
| `slate/` | `model.py` (loop phase, lock window, code), `blocks.py` (block runs that feed the model), `measure.py` (frequency, lock and swing from waveforms), `spice.py` |
| `layout/` | `slate_core.py`, which draws the two core cells from the kit's PCells, and `plot.py`, which renders them |
| `signoff/` | `slate.toml` (the divider), `slate_core.toml` (DRC, LVS and extraction of the drawn core), their locked limits, and `pending` |
| `tests/` | pytest tests, and `faults/` with the planted circuit and layout faults |
| `doc/` | `design_review.rst` (the review table), `design_notes.rst` (failures met and their fixes), `crossings.rst`, a picture of each drawn cell, and `results_table.py`, which prints the results table below from a whole run |

## How the benches work

Every divider testbench first runs the blocks at its own corner: the mixer cell driven at -5 dBm with an LO test tone, AC runs of the lines, the filter at all 16 codes and the follower. The model sums the self-loop phase from these and picks the code whose phase error is nearest zero. The code comes from the nominal blocks at this one stated level, so the lock, divide, sensitivity, quiet and mismatch runs at a corner and frequency share it. The testbench then sizes a noise current at each output from `.noise` and the closed-loop output impedance, and runs the whole divider from rest with a 50 ohm source whose envelope starts at 0.5 ns and ramps over 100 ps. The noise is held for 8 ps (4 ps in the quiet bench, whose figure is a peak that includes it). The waveform reader (`slate/measure.py`) calls a run locked only if both of the last two 3 ns windows are within 200 ppm of a ratio of 2 and every cycle there reaches 150 mV peak differential.

The sensitivity search runs 20 ns transients with the one code of its corner. It starts at -5 dBm and bisects in -14 to -5 dBm if that locks, or in -5 to 0 dBm if not. It takes six runs at most, because it is the longest serial path in CI, so the bracket below -5 dBm is 0.28 dB wide. A run that stops with "timestep too small" counts as no lock at its level. The bench always prints the best level and its bracket, and a top level that never locked is printed as such, so the row fails rather than the bench.

## Drawn core

`layout/slate_core.py` draws slate_mixer_cell and slate_trim_bank from the PDK's PCells into `build/layout/`. Every device size is in the table at the top of the script, so a change in a netlist is a one-line change there. In the mixer cell the two switching transistors sit side by side as mirror images, and their emitters are joined on Metal3 straight above the tail's collector, so both see the same path to the common-emitter node p. The tail, the RF part of the emitter resistor, its DC part and the 2.4 pF bypass are placed below the pair. Both heads of the 40 um RF resistor are strapped over their whole width, because its few ohms would otherwise be comparable with the resistance of its Metal1 heads. In the trim bank the n side is drawn once and the p side is its mirror image, so f_p and f_n see the same wiring. Each unit's switch and the head of its bleed resistor are placed under the capacitor's bottom plate, and every drain strip goes straight up to the plate on its own via stack. The switches follow the kit's nmos geometry, but the sources are contacted over the lower half of each finger and the drains over the upper half, so no drain strip runs alongside a grounded source strip. This keeps the wiring on the four drains of one side at 8.7 fF. The bleed resistors run down to the gnd bus, and the trim lines cross below the switches on Metal3.

| Cell | Size | DRC | LVS | Wiring capacitance |
| --- | --- | --- | --- | --- |
| slate_mixer_cell | 48.4 by 66.3 um | no violation | match, 6 devices and 6 ports | 74.9 fF |
| slate_trim_bank | 51.7 by 31.0 um | no violation | match, 24 devices and 7 ports | 58.5 fF |

These come from `signoff run signoff/slate_core.toml --only drc,lvs,pex`. Extraction is capacitance only. `layout/plot.py` renders the pictures `doc/slate_mixer_cell.png` and `doc/slate_trim_bank.png`. The planted layout fault (`tests/faults/open_common_emitter.patch`) leaves the switching pair's emitters off p, and LVS must fail on it.

![slate_mixer_cell](doc/slate_mixer_cell.png) ![slate_trim_bank](doc/slate_trim_bank.png)

## Run time

One 12 ns divider transient at tt took 67.7 s of CPU at -5 dBm and 72.6 s at 0 dBm, over the 60 s budget (`signoff run signoff/slate.toml`, divide_28g and lock_28g at tt, as printed in their command logs). That whole run took 14 min 47 s of wall time on 8 cores. The wall time of `.ci/run` is printed at the end of every CI run. Two runs of `bash .ci/run` with an empty HOME on a clean clone, on 8 cores, took 848 s and 831 s.
