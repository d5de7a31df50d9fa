# SLATE

SLATE is a regenerative (Miller) divide-by-two for the 28 GHz LO chain of a millimetre-wave transceiver on IHP SG13G2. It takes 25 to 31 GHz, single-ended from 50 ohm, and gives a differential half-rate output into the input stage of a CML latch. It runs from 2.5 V (2.375 to 2.625 V) over -40 to 85 C. The loop-filter pole is a 4-bit trim, and a model of the loop phase picks its code for each corner and input frequency.

## Block diagram

```
rf_in --||-- RF line (50 ohm) --+---------+-- 50 ohm -- v_tail (Delta V below v_off)
                                |         |
                             cell 1    cell 2      slate_mixer_cell: Q_R on the tap and Q_D on v_off share e,
                              |  |      |  |       R_EE to gnd, Q_D's collector on v_dump, switching pair on Q_R
out_p/n --||-- delay (2 x 4.2 ps) -- LO line (150 ohm) -- 150 ohm -- v_lo
   ^                              |  |      |  |
   |               685 ohm -- IF line (200 ohm) ---------- if_p/n (200 ohm and 2.7 nH to vcc_mix)
   |                         trap  |  |  trap  |  |       trap: 27 fF from each tap to a node, 640 pH to gnd
   |                                                          |
   |                                          R_F -- f_p/n -- trim bank (trim3..trim0)
   |                                                          |
   +---------------------------- slate_buffer (emitter followers) <--+
   |
   +--> CML latch input stage
```

The input drives the RF transistors of both cells, and each cell multiplies their current by the fed-back output at half the input frequency. The difference product travels forward on the IF line to the filter and the followers, and the followers close the loop through the delay line onto the LO line. The switching pair inverts, so the delay line, the lines, the cells and the filter must bring the other 180 degrees at f_in/2. The trim moves the filter pole so that this holds at every corner and frequency.

Each cell steers a set current. Q_R (base on the RF line's tap) and Q_D (base on v_off) share the emitter node e, which returns to ground through R_EE (111 ohm, e near 0.3 V), so I_EE is about 2.65 mA a cell. At idle v_tail, the DC level of Q_R's base, sits Delta V (66 to 87 mV over the four corners) below v_off, and Q_R takes 0.06 mA at slow_cold to 0.16 mA at slow_hot. Under drive Q_R takes what Q_D gives up. R_EE is a resistor, so the cell's current rises with the drive, but only as the drive over R_EE, which bounds the crest that broke the second cut at 0 dBm. Q_D's current goes to the v_dump rail, an emitter follower from vcc_mix that holds its V_CE under 1.5 V at the four corners. With fast devices at 85 C and 2.625 V, inside the operating conditions, Q_D's V_CE exceeds 1.5 V, with no input and more so while dividing, because v_dump's V_be falls with temperature and with Q_D's current under drive. slate_bias sets I_EE through a replica of one Q_D instance and a scaled R_EE with the beta helper, and makes Delta V mostly from a fixed drop, because the quiescent loop gain a0 grows at cold faster than a drop proportional to absolute temperature would hold it (design notes, revision 3). The follower sinks take their bases from v_off and drop about 0.34 V on their emitter resistors, so they copy the reference as the tails do and the follower current stays near 3.1 mA at every corner, where a reference resistor from vcc_bias let it fall to 2.46 mA at slow_hot (design notes, the slow_hot swing and the quiet output with mismatch). The RF line is a matched 50 ohm line, with a return loss near 20 dB from 25 to 31 GHz at tt (an AC run of slate_mixer from a 50 ohm source); the specification does not bound it. Each pair of IF taps has a common-mode trap, a capacitor from each tap to a shared node that is resonated to ground near 28 GHz, because the cell's whole current leaves the IF as common mode at f_in.

## Results

The datasheet, `doc/datasheet.rst`, gives the pins, the operating conditions, the electrical characteristics over the four corners and the curves.

Every figure below comes from one whole run of `signoff run signoff/slate.toml` and `signoff run signoff/slate_core.toml` on the design as it stands, as CI makes them (`bash .ci/run` on a clean clone of commit a79b948, with an empty HOME), at the corner named (`vdd=2.625` marks the rows held at the highest supply). "extracted core" means that slate_mixer_cell and slate_trim_bank were simulated as extracted from their layout and every other cell as a schematic; "schematic" rows come from benches whose own cell is not drawn. `doc/results_table.py` printed the table from the run's `spec/values.csv` files.

| Configuration | Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| slate | divide_tt | 1.9996 or more and 2.0004 or less | 1.999982, extracted core |  |  |  |
| slate | divide_28g_m5dbm | 1.9996 or more and 2.0004 or less | 1.999982, extracted core | 1.999981, extracted core | 1.999988, extracted core | 1.999983, extracted core |
| slate | lock_25g_0dbm | 1.9996 or more and 2.0004 or less | 2.0, extracted core | 2.000002, extracted core | 2.000003, extracted core | 1.999999, extracted core |
| slate | lock_28g_0dbm | 1.9996 or more and 2.0004 or less | 1.999984, extracted core | 1.999985, extracted core | 1.999987, extracted core | 1.999986, extracted core |
| slate | min_input_28g | -8 or less dBm | -12.25 dBm, extracted core | -12.5 dBm, extracted core | -10.5 dBm, extracted core | -12.5 dBm, extracted core |
| slate | swing_28g | 300 or more mV | 408.9 mV, extracted core | 424.3 mV, extracted core | 335.6 mV, extracted core | 428.4 mV, extracted core |
| slate | quiet | 10 or less mV | 3.7445 mV, extracted core | 3.6346 mV, extracted core | 4.1109 mV, extracted core | 3.174 mV, extracted core |
| slate | power_tt | 55 or less mW | 24.61 mW, extracted core |  |  |  |
| slate | budget_mixer | 6 or less mA | 5.541178 mA, schematic |  |  |  |
| slate | budget_follower | 4 or less mA | 3.103067 mA, schematic |  |  |  |
| slate | budget_bias | 0.5 or less mA | 0.3818755 mA, schematic |  |  |  |
| slate | vce_max | 1.5 or less V | 1.473 V (vdd=2.625), extracted core | 1.507 V (vdd=2.625), extracted core | 1.393 V (vdd=2.625), extracted core | 1.482 V (vdd=2.625), extracted core |
| slate | bias_loop | 45 or more deg | 72.3 deg, schematic | 73.0 deg, schematic | 72.6 deg, schematic | 72.6 deg, schematic |
| slate | model_25g | -3 or more and 3 or less dB | -1.81 dB, extracted core |  |  |  |
| slate | model_28g | -3 or more and 3 or less dB | -1.56 dB, extracted core |  |  |  |
| slate | model_31g | -3 or more and 3 or less dB | -0.84 dB, extracted core |  |  |  |
| slate | divide_mismatch | 1.9996 or more and 2.0004 or less | 1.99998 to 2.00001 , 8 samples, extracted core |  |  |  |
| slate | quiet_mismatch | 10 or less mV | 4.5302 to 9.4708 mV, 8 samples, extracted core |  |  | 3.5526 to 6.7274 mV, 8 samples, extracted core |
| slate | lock_range | 15 or more % | 32.52 %, extracted core |  |  |  |
| slate | additive_noise | -140 or less dBc/Hz | -151.2 dBc/Hz, extracted core |  |  |  |
| slate | switch_vds | 1.2 or less V | 0.0 V, extracted core | 0.0 V, extracted core | 0.0 V, extracted core | 0.0 V, extracted core |
| slate | loop_gain_a0 | 0.9 or less | 0.7697, extracted core | 0.7535, extracted core | 0.7404, extracted core | 0.712, extracted core |
| slate | vce_max_25g | 1.5 or less V | 1.472 V (vdd=2.625), extracted core | 1.429 V (vdd=2.625), extracted core | 1.397 V (vdd=2.625), extracted core | 1.482 V (vdd=2.625), extracted core |
| slate | vce_max_31g | 1.5 or less V | 1.596 V (vdd=2.625), extracted core | 1.541 V (vdd=2.625), extracted core | 1.567 V (vdd=2.625), extracted core | 2.02 V (vdd=2.625), extracted core |
| slate | mixer_ma | 6 or less mA | 5.851 mA, extracted core |  |  |  |
| slate | vbc_max_25g | 0.4 or less V | 0.552 V, extracted core | 0.625 V, extracted core | 0.389 V, extracted core | 0.743 V, extracted core |
| slate | vbc_max_28g | 0.4 or less V | 0.393 V, extracted core | 0.723 V, extracted core | 0.579 V, extracted core | 0.556 V, extracted core |
| slate | bias_loop_driven | 45 or more deg | 56.6 deg, extracted core | 59.4 deg, extracted core | 55.5 deg, extracted core | 60.4 deg, extracted core |
| slate | v_tail_shift_28g | 5 or less mV | 1.05 mV, extracted core | 0.77 mV, extracted core | 2.97 mV, extracted core | 0.14 mV, extracted core |
| slate | v_tail_shift_31g | 5 or less mV | 1.06 mV, extracted core | 0.8 mV, extracted core | 3.0 mV, extracted core | 0.15 mV, extracted core |
| slate | vbc_max_31g | 0.4 or less V | 0.745 V, extracted core | 0.747 V, extracted core | 0.572 V, extracted core | 0.891 V, extracted core |
| slate | code_margin_28g | 1 or more | 0.0, extracted core | 0.0, extracted core | 0.0, extracted core | 7.0, extracted core |
| slate | code_margin_25g | 1 or more | 7.0, extracted core | 4.0, extracted core | 0.0, extracted core | 0.0, extracted core |
| slate | code_margin_31g | 1 or more | 0.0, extracted core | 0.0, extracted core | 0.0, extracted core | 2.0, extracted core |
| slate | if_cm_25g | 30 or less mV | 70.3 mV, extracted core | 41.4 mV, extracted core | 31.9 mV, extracted core | 110.8 mV, extracted core |
| slate | if_cm_28g | 30 or less mV | 17.2 mV, extracted core | 21.1 mV, extracted core | 21.4 mV, extracted core | 44.2 mV, extracted core |
| slate | if_cm_31g | 30 or less mV | 53.2 mV, extracted core | 73.8 mV, extracted core | 64.9 mV, extracted core | 21.4 mV, extracted core |
| slate | out_mean | 20 or less mV | 0.1 mV, extracted core | 0.1 mV, extracted core | 0.1 mV, extracted core | 0.1 mV, extracted core |
| slate | if_tap_pp_25g | 650 or less mV | 1008.1 mV, extracted core | 826.5 mV, extracted core | 708.1 mV, extracted core | 1353.1 mV, extracted core |
| slate | if_tap_pp_28g | 650 or less mV | 885.5 mV, extracted core | 1162.3 mV, extracted core | 1075.6 mV, extracted core | 1098.3 mV, extracted core |
| slate | if_tap_pp_31g | 650 or less mV | 1235.1 mV, extracted core | 1075.5 mV, extracted core | 869.1 mV, extracted core | 1775.1 mV, extracted core |
| slate | lo_over_v_lo_25g | 200 or less mV | 292.8 mV, extracted core | 303.0 mV, extracted core | 297.3 mV, extracted core | 309.7 mV, extracted core |
| slate | lo_over_v_lo_28g | 200 or less mV | 381.8 mV, extracted core | 406.7 mV, extracted core | 307.4 mV, extracted core | 366.1 mV, extracted core |
| slate | lo_over_v_lo_31g | 200 or less mV | 494.1 mV, extracted core | 513.5 mV, extracted core | 448.0 mV, extracted core | 657.5 mV, extracted core |
| slate | swing_mismatch | 300 or more mV |  |  | 265.4 to 337.2 mV, 16 samples, extracted core |  |
| slate | quiet_mismatch_wide | 10 or less mV | 3.6526 to 12.5063 mV, 24 samples, extracted core |  |  |  |
| slate | band_30g_lock | 0 or less | 0.0, extracted core |  |  | 0.0, extracted core |
| slate | band_30g_fine_lock | 0 or less | 0.0, extracted core |  |  |  |
| slate_core | mixer_cell_divides | 1.9996 or more and 2.0004 or less | 1.999982, layout | 1.999981, layout | 1.999988, layout | 1.999983, layout |
| slate_core | trim_bank_monotonic | 0.5 or more | 0.6853, layout | 0.6746, layout | 0.5731, layout | 0.6927, layout |

lock_31g_0dbm is the one row without a figure at every corner. It locks at tt, slow_cold and slow_hot. At fast_cold the 0 dBm run at the model's code, now code 2, completes and does not divide: the output's 14 GHz fundamental is 11.1 mV and its zero crossings read 26.4 GHz (at code 0, before the model left out the codes that regenerate the third harmonic, 26.1 mV and 35.4 GHz). With revision 3's follower sinks the code 0 run stopped with "timestep too small" at 9.29 ns, and with reltol 3e-5 it free-ran near 16.8 GHz (design notes, the 31 GHz run at fast_cold free-runs at the model's code). The 31 GHz rows at fast_cold (vce_max_31g 2.020 V, vbc_max_31g 0.891 V, if_tap_pp_31g 1775.1 mV, lo_over_v_lo_31g 657.5 mV, if_cm_31g 21.4 mV) come from that run, which does not divide.

The divider locks at -10.5 dBm at slow_hot, the worst corner for sensitivity, and at -12.25, -12.5 and -12.5 dBm at tt, slow_cold and fast_cold. The model picks, among the trim codes whose residual phase error is within 10 degrees, the one of largest loop growth (design notes, choosing the code for growth, and the loop free-ran at the edge of the code budget). Where that code's self term at the filter's magnitude is over one, so that the self loop has gain over one under drive, it keeps the loop's lead within 7 degrees, which moves the code at fast_cold from 26.25 to 30 GHz and at slow_cold from 25 to 25.5 GHz (design notes, the loop free-ran at fast_cold near 29.75 GHz). It leaves out the codes whose quiescent loop return at 3 f_out is above 0.205 with its phase between -22 and +2 degrees, where the output's third harmonic was regenerated and out_p - out_n crossed zero three times each half-period at tt from 29.5 to 30.25 GHz, and in part of the half-periods from 30.45 to 30.7 GHz when the time step resolves the third harmonic; these bounds are fitted to the tt runs (design notes, the output crossed zero three times near 30 GHz, and three crossings near 30.5 GHz with a finer time step). The project row band_30g_fine_lock holds lock at tt from 30.35 to 30.75 GHz in 0.05 GHz steps at -5 dBm with a 0.25 ps largest time step, and is met (no run unlocked, whole run on a79b948). The project row band_30g_lock holds lock at tt and fast_cold from 29.25 to 30.75 GHz in 0.25 GHz steps at -5 and 0 dBm and is met at both (no run unlocked, whole run on a79b948). At 28 GHz the model takes code 0 at tt, slow_cold and slow_hot and code 7 at fast_cold, so code_margin_28g misses at three corners. At 0 dBm the switching transistors of cell 2 reach a V_BC of 0.39 to 0.74 V at 25 and 28 GHz at the crest of the IF swing once the loop runs, and Q_R reaches its largest V_BC in the first RF cycles, before the LO has built up; V_CE at 2.625 V reaches 1.507 V at 28 GHz and slow_cold (design notes, headroom at 0 dBm). The common-mode trap holds the common mode at f_in at the IF taps to 17 to 21 mV at 28 GHz except at fast_cold (44 mV), but it is narrow: 32 to 111 mV at 25 GHz and 53 to 74 mV at 31 GHz where the run divides (design notes, the IF common-mode trap). The project rows if_tap_pp_25g to if_tap_pp_31g (650 mV) and lo_over_v_lo_25g to lo_over_v_lo_31g (200 mV) hold revision 4's targets for the 0 dBm excursions; revision 3 misses them. The project rows swing_mismatch (16 samples at slow_hot) and quiet_mismatch_wide (24 samples at tt) hold the swing and the quiet output over wider mismatch draws than the locked eight samples, and both miss on the extracted core (design notes, the slow_hot swing and the quiet output with mismatch). Every row not met, with its figure and reason, is listed in `signoff/pending`, which CI prints at the end of every run.

The model's minimum input is within 1.81, 1.56 and 0.84 dB of the transistors' at 25, 28 and 31 GHz at tt (-11.90 against -10.09 dBm, -13.75 against -12.19 dBm and -13.00 against -12.16 dBm), so the model reads a little low at every frequency. Against the smallest cycle peak, the output's 14 GHz fundamental at -5 dBm is 299.9, 276.1, 227.5 and 336.6 mV at tt, slow_cold, slow_hot and fast_cold, and the output's mean is 0.1 mV. divide_28g's delay_error_codes is 1 at every corner. The additive noise estimate is -151.2 dBc/Hz at 1 MHz from the 14 GHz carrier at tt (an estimate from `.noise`, see below). The stretch lock range at tt, 0 dBm and code 0 (the code for 28 GHz) runs from 25.75 to 35.75 GHz, 32.5%.

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off tool that judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows listed in `signoff/pending`.

The commands:

| Command | What it does |
| --- | --- |
| `make divide` | The main job: characterises the blocks at tt, prints the model's code and residual and the codes that a 5% delay-line error moves, divides 28 GHz at -5 dBm and prints the ratio, the swing (smallest cycle peak and 14 GHz fundamental), the output's mean and the mixer current, then a line for each row it judges. It exits non-zero, and make ends in "Error 1", while a row it judges is missed. Today that row is code_margin_28g, one of the known misses listed in `signoff/pending` |
| `make layout` | Draws slate_mixer_cell and slate_trim_bank into `build/layout/` (needs KLayout's Python, `$PYTHON_EXE`) |
| `make extract` | Builds the layout, then writes the extracted cells to `build/extracted/`, which the divider decks include |
| `make ci` | The tests: pytest on the waveform reader, the search and the model, then `make extract`, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make sweeps` | Outside CI, after `make ci`: the datasheet's sweeps (`studies/sweeps.toml`), which are the output against input level at 28 GHz at tt and slow_hot, one output period at tt, the 0 dBm lock and junction stress from 25 to 31 GHz in 0.5 GHz steps at tt, the model's minimum input over 25 to 31 GHz at the four corners and the filter poles at the four corners. `doc/sweep_tables.py` collects them, with the transistors' minimum-input points from the last whole run in `build/signoff/slate/spec`, into `doc/*.csv` and the band's lock also into `doc/band_lock.rst`, and `doc/curves.py` draws the curves. Logs go to `build/sweeps/`. A failed run becomes a failure row, and the target exits non-zero at the end |
| `make compare` | Outside CI: the first cut's tail against the passive mean limit at tt and slow_hot, at -8, -5 and 0 dBm (`studies/tail_compare.toml`) |
| `make crossings` | Outside CI: each block's shortest bench at the corner crossings (`crossings/slate_crossings.toml`), logs in `build/crossings/`; `doc/crossings.rst` keeps the figures |

`.ci/run` installs the Python packages and then calls `make ci`.

## Layout of the project

| Path | Contents |
| --- | --- |
| `circuits/` | One cell a file: slate, slate_mixer, slate_mixer_cell, slate_inductor, slate_filter, slate_trim_bank, slate_buffer, slate_bias |
| `benches/` | Testbenches: `divider.py` (divide, lock, quiet, sensitivity, lock range, the helper loop under drive, and the model against the transistors), `loop.py` (filter, loop gain, bias loop), `noise.py` (the additive noise estimate from .noise), `quiescent.sp`, the latch load, `tail_compare.py` with the first cut's tail in `first_cut/`, `sweeps.py` (the datasheet's sweeps) and `if_taps.py` (the IF taps' impedances and the return ratio, `make taps`) |
| `studies/`, `crossings/` | Configurations that run outside CI: the tail comparison, the datasheet's sweeps, the IF taps' impedances and the corner crossings |
| `slate/` | `model.py` (loop phase, lock window, code), `blocks.py` (block runs that feed the model), `measure.py` (frequency, lock and swing from waveforms), `spice.py` |
| `layout/` | `slate_core.py`, which draws the two core cells from the kit's PCells, and `plot.py`, which renders them |
| `signoff/` | `slate.toml` (the divider), `slate_core.toml` (DRC, LVS and extraction of the drawn core), their locked limits, and `pending` |
| `tests/` | pytest tests, and `faults/` with the planted circuit and layout faults |
| `doc/` | `design_review.rst` (the review table), `design_notes.rst` (failures met and their fixes), `crossings.rst`, a picture of each drawn cell, `results_table.py`, which prints the results table below from a whole run, and the datasheet (`datasheet.rst`) with its curves, their CSV files, `curves.py`, `sweep_tables.py` and `electrical_table.py` |

## How the benches work

Every divider testbench first runs the blocks at its own corner: the mixer cell driven at -5 dBm with an LO test tone, AC runs of the lines, the filter at all 16 codes and the follower. The model sums the self-loop phase from these and, among the codes whose phase error is within 10 degrees, picks the one with the largest loop growth, the filter's magnitude included; if none is within 10 degrees, it takes the code nearest zero. The budget was 15 degrees until the loop free-ran at fast_cold with a code at that edge (design notes). Where the picked code's self term at the filter's magnitude is over one and the loop leads by more than 7 degrees, it picks again among the codes that lead by 7 degrees or less. The code comes from the nominal blocks at this one stated level, so the lock, divide, sensitivity, quiet and mismatch runs at a corner and frequency share it. The testbench then sizes a noise current at each output from `.noise` and the closed-loop output impedance, and runs the whole divider from rest with a 50 ohm source whose envelope starts at 0.5 ns and ramps over 100 ps. The noise is held for 8 ps (4 ps in the quiet bench, whose figure is a peak that includes it). The waveform reader (`slate/measure.py`) calls a run locked only if both of the last two 3 ns windows are within 200 ppm of a ratio of 2 and every cycle there reaches 150 mV peak differential.

The sensitivity search runs 14 ns transients with the one code of its corner. It searches -14 to -5 dBm if -5 dBm locks, or -5 to 0 dBm if not, in four rounds of concurrent runs, because it is the longest serial path in CI: -5 dBm with -9.5 dBm, then two levels, two levels and one that split the bracket into equal parts. That is seven runs, and the bracket below -5 dBm is 0.25 dB wide (0.28 dB above it). A level that locks below one that does not is printed. A run that stops with "timestep too small" counts as no lock at its level. The bench always prints the best level and its bracket, and a top level that never locked is printed as such, so the row fails rather than the bench.

The model's minimum input (`slate/model.py`, design notes) asks, at each input level, whether the driven loop starts from noise and then holds an output whose cycle peak meets the 150 mV lock criterion. Its loop gain is equation 8 of Safarian and Heydari, "Design and Analysis of a Distributed Regenerative Frequency Divider Using a Distributed Mixer", Section 2.2, with all three terms, solved numerically over the output phase. Its inputs are the nominal cell at 11 levels from -20 to 0 dBm and four LO amplitudes (10 to 150 mV, six phases each), a quiescent AC run of the whole loop that carries the cell's terms round it, and the filter and follower at the first, third and fifth harmonics of f_out, which give the output's crest. The benches model_25g, model_28g and model_31g print the model's figure (model_dbm), then bisect the transistors in the model's figure plus or minus 3.25 dB to 0.25 dB with the sensitivity search's own functions (transistors_dbm), and print the difference (error_db). The extra 0.25 dB makes a lock at either end of the bracket a bound outside the row's 3 dB. divide_28g also prints delay_error_codes, the codes that the model moves for a 5% error in the delay line's section delay (equation 13 of the same reference).

The divider benches print the output's 14 GHz fundamental (swing_fundamental_mv) and mean (out_mean_mv) in the last 3 ns beside the smallest cycle peak, and the lock benches the largest amplitude of the common mode at f_in at an IF tap (if_cm_mv). The lock benches also print the largest peak to peak of any IF tap from the input's start (if_tap_pp_mv), the largest excursion of an LO tap above v_lo (lo_over_v_lo_mv), and Q_R's mean in each cell over the last 3 ns (qr_mean_ma, the larger of the two), which is taken from the branch currents of the IF line's section inductors, and divide_28g prints the output's third harmonic and its phase against three times the fundamental's (third_harmonic_mv, third_phase_deg). No row holds these yet. `make taps` gives each IF tap pair's differential impedance at f_out and 3 f_out, its common-mode impedance at f_in and 2 f_in, and the return ratio at code 0, from AC runs at the quiescent operating point at tt. The noise bench prints additive_dbc_hz, the `.noise` density of out_p - out_n at 14 GHz plus 1 MHz, with the loop at its operating point and no input, against the fundamental of its own 12 ns run at 28 GHz and -5 dBm, with half of the noise counted as phase noise. ngspice has no periodic noise analysis, so this figure is an estimate.

The planted circuit faults in `tests/faults/` are patches that signoff applies to a copy of the project, after which it reruns divide_tt at tt, and the row must fail (`signoff run signoff/slate.toml --only faults` runs both). In `crossed_lo_feedback.patch` the LO feedback is wired with the other polarity. The model does not see this slip, because its block runs never include the top cell and take the wiring as straight, so only the transient catches it. In `delay_line_sized_for_50_ohm.patch` the four shunt capacitors of the LO delay line are sized for a 50 ohm line (about 250 fF against 28 fF). The model does see this one. At 28 GHz and tt the model's block runs on the schematic cell move the residual at code 0 from 7.0 to -78.0 degrees, about 85 degrees of lag, outside the budget at every code and outside the 42 degree lock window (the model's block runs at tt on a patched copy, and on the unpatched tree for the figure before). In the last whole run (`bash .ci/run` on a clean clone) both faults were caught: each patched copy printed no ratio at divide_tt. The crossed-feedback patch had been rewritten for the top cell's new ports after the run before it, where it no longer applied (design notes).

## Drawn core

`layout/slate_core.py` draws slate_mixer_cell and slate_trim_bank from the PDK's PCells into `build/layout/`. Every device size is in the table at the top of the script, so a change in a netlist is a one-line change there. In the mixer cell the four Q_R and four Q_D instances (Nx=1) are placed in one row, all the same way round, in the order Q_R Q_D Q_D Q_R Q_R Q_D Q_D Q_R. Both sides then share one centroid, and their V_be difference, which sets the idle share, averages over the row. Their emitters are joined on Metal2 through the row and go down the middle on Metal3 to R_EE, which is placed below the row. The switching pair sits above the row as two mirror images, and its emitters are joined on Metal3 at their inner ends, so both see the same path to the common-emitter node p. The wiring on p is kept short, because its capacitance decides whether the closed loop keeps its symmetry (design notes). The Q_R collectors rise on Metal1 to one Metal3 strap over the row, and a single drop in the middle joins the strap to the pair. The Q_D collectors and bases go to v_dump and v_off on Metal2, and the Q_R bases go to rf on Metal1. The switches' collectors leave on Metal1 and change to Metal2 above the devices, away from p. This leaves 10.9 fF of wiring on p (`make extract`), against 8.1 fF with the former single tail and 16.1 fF in the first drawing, because the strap has to span the four Q_R instances over about 47 um. In the trim bank the n side is drawn once and the p side is its mirror image, so f_p and f_n see the same wiring. Each switch's width follows its unit's plate, except the LSB's, which is bit 1's two fingers on one shared drain, so that its R_on does not cost the LSB its step at slow_hot (design notes). Each unit's switch and the head of its bleed resistor are placed under the capacitor's bottom plate, and every drain strip goes straight up to the plate on its own via stack. The switches follow the kit's nmos geometry, but the sources are contacted over the lower half of each finger and the drains over the upper half, so no drain strip runs alongside a grounded source strip. This keeps the wiring on the four drains of one side at 8.7 fF. The bleed resistors run down to the gnd bus, and the trim lines cross below the switches on Metal3.

| Cell | Size | DRC | LVS | Wiring capacitance |
| --- | --- | --- | --- | --- |
| slate_mixer_cell | 57.6 by 23.2 um | no violation | match, 11 devices and 8 ports | 41.7 fF |
| slate_trim_bank | 52.2 by 31.0 um | no violation | match, 24 devices and 7 ports | 59.0 fF |

These come from `signoff run signoff/slate_core.toml --only drc,lvs,pex`. Extraction is capacitance only. `layout/plot.py` renders the pictures `doc/slate_mixer_cell.png` and `doc/slate_trim_bank.png`. The planted layout fault (`tests/faults/open_common_emitter.patch`) leaves the switching pair's emitters off p, and LVS must fail on it.

![slate_mixer_cell](doc/slate_mixer_cell.png) ![slate_trim_bank](doc/slate_trim_bank.png)

## Run time

One 12 ns divider transient that ran to its end took 82 to 144 s and 71 to 183 s of CPU in the whole runs on commits 4bd468d and 0e74845 (the command logs of divide_28g, the lock benches and the lock range), against a 60 s budget. Four looser integration settings were compared on the second cut, and reltol 3e-4 and 5e-4 again on revision 3; each moved a figure of the comparison past its bound (on revision 3, V_CE and V_BC of the 0 dBm run at tt by 11 to 48 mV), so none was taken (design notes, integration settings on revision 3). `bash .ci/run` on a clean clone with an empty HOME, with nothing else running, took 2753 and 3002 s of wall time and 19,637 and 21,972 s of CPU on 8 cores in those two runs, 2399 s and 17,480 s in a third on c85262c, and 2312 s and 16,670 s in a fourth on 7805e08, with the same figures in every row, against the 30 minute and 9,000 s aims (listed in `signoff/pending`). A fifth, on 81784af (the same circuits with more printed figures), took 2357 s and 17,260 s. The sixth, on ef54818 (the same circuits with six more project rows), took 1455 s and 10,516 s on an 8-core AMD EPYC machine, whose 12 ns divider, lock and lock range transients that ran to their end took 43.3 to 79.2 s of CPU each; the wall time met the 30 minute aim there, and the CPU did not meet 9,000 s. A seventh, on 81f5c9f on the same machine, took 1301 s and 9,363 s with the same figures in every row. An eighth, on 6dd4930 (the follower sinks on v_off, and two more mismatch rows that add 32 transients), took 1493 s and 11,179 s on an 8-core AMD EPYC machine, with its 12 ns divider, lock and lock range transients at 37.7 to 81.8 s of CPU each; a worker's layout checks ran beside it for some minutes at its start, so it is not a clean measurement. A ninth, on 84bf214 (the same circuits and rows), with nothing else running, took 1455 s and 10,923 s with the same figure in every row. A tenth, on b76d2ac (the model's new rule, sixteen AC runs more a pick, and the band_30g bench, fourteen 12 ns runs that took 1,657 s of CPU), with nothing else running, took 3451 s and 25,568 s on an 8-core AMD EPYC machine whose 12 ns divider, lock, lock range and band transients took 71.2 to 180.4 s of CPU each, about twice the ninth run's 37.7 to 81.8 s, so neither aim is met there. An eleventh, on b678e98 (the model's lead rule, and band_30g at fast_cold as well, fourteen transients more that took 941 s of CPU), with nothing else running, took 2198 s and 16,285 s on an 8-core AMD EPYC machine whose 12 ns divider, lock, lock range and band transients took 40.2 to 95.5 s of CPU each; neither aim is met. A twelfth, on a79b948 (the band_30g_fine bench, nine 12 ns runs at a 0.25 ps step that took 805 s of CPU), with nothing else running, took 2247 s and 16,742 s on the same machine, with its 12 ns transients at 36.4 to 97.0 s of CPU each and the same figure in every other row. signoff starts the benches in the order of the specification's rows, so the sensitivity search and the model benches start some minutes in, and each runs its levels in rounds of concurrent transients. The stretch lock range runs its two sides side by side, which took it from 1465 s of wall time to 738 and 836 s. The wall time and the CPU time of `.ci/run` are printed at the end of every CI run.
