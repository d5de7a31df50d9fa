Design review
=============

Before any design work, the SLATE plan was reviewed by reviewers who had no part in it. They worked by reading and hand calculation only, with no circuit simulation, and a second reading of the same kind added cases C1 to C3. The first cut was then read as a designer would, from its netlists, logs and waveforms (F1 to F7), and the plan revised for it was read by one reviewer by hand (T1 to T6). The changed tail and input match were read once more by one reviewer who had only the specification and the changed plan, by hand calculation (T7 to T11). D1 was found in runs of the drawn core, Y1 to Y3 in mismatch runs and in the documents, and Y4 to Y6 in runs over the band, not by a reviewer. The second cut was read as a designer would, from a clean-clone CI run's logs and waveforms, and its faults (W1 to W3) and revision 3's (S1 to S5) follow. Revision 3 as built departs from its plan in the Delta V generator, the LO coupling and c, and a proposed widening of the IF trap with a differential inductor, so the changed plan was read by one reviewer who had only the specification and the changed plan, by hand calculation (U1 to U13). The widened trap was not built. Revision 3 as built was then read as a designer would, from a clean-clone whole run's logs and waveforms (X1 to X6), and revision 4 of the plan by one reviewer who had only the specification, the plan and the measured figures, by hand calculation (V1 to V5, M1 to M3). Each row names the bench, figure or test that covers it, and the status column gives the state after the last whole run.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 30 16 6

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R1. v_lo tied to VCC
     - At fast_cold and 2.625 V, a v_lo of 0.8 VCC (2.1 V) puts the common-emitter node P at 1.12 V and the switching transistor at 1.5 to 1.66 V. At 85 C the tail cuts off at the 0 dBm trough and P floats up to about 1.53 V, so no fixed fraction of VCC works at both ends of the temperature range.
     - Serious
     - v_lo is one replica V_be above a stiff level c, which holds P at c over temperature. c stays between 1.13 and about 1.2 V at 2.625 V, the budget includes the LO swing and the rise of P at pinch-off, and the switching pairs' base current may move v_lo by less than 20 mV.
     - vce_max_v of lock_28g at 2.625 V and every corner, with the quiescent start in the window, and vbc_max_v of lock_28g
     - Open (listed as vce_max and vce_max_31g). On revision 3 v_lo is still a replica V_be above c, with c 0.15 V higher than in the second cut. At 0 dBm and 2.625 V, V_CE reaches 1.393 to 1.507 V at 28 GHz (1.507 V at slow_cold, over the limit), 1.397 to 1.482 V at 25 GHz (met), and 1.541 to 1.596 V at 31 GHz at tt and the slow corners, and 2.020 V at fast_cold, where the 31 GHz run does not divide (whole run on b76d2ac).
   * - R2. Loop phase cannot be centred
     - At tt and 28 GHz the distributed lines give only 8 ps (40 degrees at 14 GHz) and the filter 29 to 57 degrees. Straight wiring is then 70 to 110 degrees off and crossed wiring at least 80 degrees off, so the model would pick an end code everywhere and ``|H_F|`` would drop to 0.47, which fails the swing.
     - Serious
     - A fixed delay of about 15 ps (four sections at the LO impedance) is placed ahead of the LO line, so that a mid code centres 28 GHz at tt. The trim moves f_F from about 38 GHz down to 6 GHz.
     - code and residual_deg of divide_28g, lock_25g, lock_28g and lock_31g at every corner (no end code at tt), and the lock rows
     - Partly fixed. On revision 3 two delay sections (630 pH and 28 fF each) set the loop phase, and the model takes the lowest code within its 10 degree budget, for loop gain, and within 7 degrees of lead where the self loop's gain under drive is over one (Y5): at 28 GHz code 0 at tt and both slow corners and code 7 at fast_cold, at 25 GHz codes 8, 4, 0 and 15 at tt, slow_cold, slow_hot and fast_cold, and at 31 GHz code 0 at tt and the slow corners and code 2 at fast_cold, where the model leaves out codes 0 and 1 for the third harmonic (Y4) (whole run on b678e98). The code_margin rows stay listed (see F4).
   * - R3. Lock window near 50 degrees
     - The single-balanced cell's self term S outweighs the injected term P (P/S near 0.77), so lock holds only while the self-loop phase error is within asin(P/S), about 50 degrees. A residual of 55 to 85 degrees at fast_cold would free-run. The common-emitter pole, which moves from about 55 to 200 GHz under drive, had also been counted in the self-loop phase, where it does not belong.
     - Serious
     - The model uses the loop-gain condition with both terms (equation 8 of Safarian and Heydari, "Design and Analysis of a Distributed Regenerative Frequency Divider Using a Distributed Mixer"). It takes S, P and the LO-to-IF phase from a block run at the bench's drive and picks the code with the lowest predicted minimum input. The plus or minus pi/2 interval is kept as the bound that P-dominated division reaches.
     - lock_25g, lock_28g and lock_31g at every corner, model_25g, model_28g and model_31g, and a pytest test of slate/model.py against a hand-worked eigenvalue (lock for abs(D) below asin(P/S), none beyond)
     - Fixed in the model (on revision 3 the window is 37 to 45 degrees over the corners and the band), with the pytest tests. The 0 dBm lock rows lock at every corner at 25 and 28 GHz and at three corners at 31 GHz, where the fast_cold run stops (listed as lock_31g_0dbm). The model rows are met: error_db is -1.81, -1.56 and -0.84 dB at 25, 28 and 31 GHz.
   * - R4. Swing budget does not close
     - At -5 dBm a 12 ohm tail averages 2.67 mA at most, and less once r_e is added. That gives 214 mV at tt and 134 to 180 mV at slow_hot, against 300 mV.
     - Serious
     - Total emitter resistance is 8 to 10 ohm with r_e included. The swing is budgeted from (4/pi) I0 + (4/3 pi) I1 at the code actually used, and power at 0 dBm comes to about 46 mW.
     - swing_mv of divide_28g at every corner, and power_mw of lock_28g at tt
     - Met at every corner on the extracted core: 408.9 mV at tt, 424.3 at slow_cold, 335.6 at slow_hot and 436.8 at fast_cold (whole run on 6dd4930). Power at 0 dBm and tt is 24.61 mW.
   * - R5. Quiescent loop gain reaches 1
     - At fast_cold with code 0, f_F near 31 GHz gives ``|H_F|`` of 0.93 at 12.5 GHz, and 0.5 mA per cell makes a0 = 1.02. A loop at a0 = 1.01 grows so slowly that it stays under 10 mV for 5 ns, and quiet alone would pass it.
     - Serious
     - The quiescent tail is set near 0.4 mA per cell. A separate bench reports the worst a0 over all 16 codes at every corner against a project limit of 0.9, and the mismatch run of quiet also covers fast_cold.
     - loop_gain, quiet and quiet_mismatch
     - Fixed. On revision 3 the idle share into the mixer is about 0.16 mA a cell, and a0_max is 0.71 to 0.77 over all codes and corners on the extracted core. quiet reads 3.4 to 4.1 mV, and quiet_mismatch 9.5 mV at most over its eight samples (whole run on 6dd4930).
   * - R6. Lock near threshold depends on seed and run length
     - At 0.25 dB above threshold the locked eigenvalue is about 1.03, and 40 uV of noise needs about 9 ns to reach 300 mV. A millivolt output that is still growing crosses zero on the f_in/2 grid and would read as a ratio of 2.0000.
     - Moderate
     - A level counts as locked only if the ratio, fitted to interpolated zero crossings, is within 200 ppm of 2 in each of the last two 3 ns windows and every cycle there reaches 150 mV peak differential. Otherwise no ratio is printed. Searches ran for 20 ns, and now run for 14 ns, which kept every verdict of the 24 levels of a whole run (design notes, CPU time).
     - pytest tests of slate/measure.py that must fail (a 5 mV tone at f_in/2, a tone 5 MHz off, a truncated file, swapped outputs, a wrong factor of two) and one that must pass (a known tone), and sensitivity_28g
     - Fixed. The waveform reader and its tests pass, and the search runs 14 ns, 8 ns of build-up before the first window.
   * - R7. Switching pair saturates at 0 dBm
     - At tt and 0 dBm the on-side collector drops by the tail's peak current (13 to 19 mA) times the IF impedance, which drives V_BC past +1 V.
     - Moderate
     - The tail's peak current is limited so that a conducting device keeps V_BC under 0.4 V at the 0 dBm peak. Block data is taken at the bench's drive.
     - vbc_max_v of lock_28g at every corner
     - Open (listed as the vbc rows). V_BC at 0 dBm is 0.39 to 0.74 V at 25 GHz, 0.39 to 0.72 V at 28 GHz and 0.57 to 0.75 V at 31 GHz where the runs divide (whole run on 6dd4930). The 31 GHz run at fast_cold does not divide (lock_31g_0dbm); the other 0 dBm runs lock.
   * - R8. CI time under-counted
     - At 60 s a transient the plan needs about 107 to 130 CPU minutes, and trrandom breakpoints at a 1 ps step slow every transient further.
     - Moderate
     - The CPU time of one transient is measured before the benches are planned. The trrandom step is near 4 ps, searches are bracketed between -14 and -2 dBm, and the V_CE figure reuses the lock_28g run.
     - the measured CPU time of one 12 ns divider transient, and the wall time printed at the end of every CI run
     - Measured. On revision 3 a 12 ns divider transient that ran to its end took 82 to 144 s and 71 to 183 s of CPU in the whole runs on commits 4bd468d and 0e74845, with every core loaded, over the 60 s budget, and bash .ci/run took 2753 and 3002 s and 19,637 and 21,972 s of CPU (both listed in signoff/pending).
   * - Follower budget without margin
     - Two followers at exactly 2 mA each land on the 4.0 mA limit.
     - Minor
     - The followers are planned at 1.9 mA each.
     - follower_ma of quiescent
     - Met (3.11 mA in all).
   * - Beta-helper loop stability
     - The helper carries only base currents (about 1 to 30 uA), so its pole with the v_tail decoupling sits near the reference-collector pole under a loop gain near 7000, and the phase margin is close to zero.
     - Minor
     - The helper gets a 20 to 30 uA bleed, and the loop is compensated at the reference collector.
     - phase_margin_deg of bias_loop
     - Fixed. On revision 3 the compensated helper loop gives 72 to 73 degrees at rest, estimated from the step response, and 55.9 to 60.7 degrees under drive (bias_loop_driven).
   * - Trim-bank bleed placement
     - Bleed resistors across the bank capacitors would put about 2.6 V on a 1.2 V switch.
     - Minor
     - The bleed resistors go from the switch drains to ground.
     - switch_vds_max_v of filter
     - Met (0 V on every switch).
   * - Follower gain below 0.9
     - The emitter-follower gain is 0.78 to 0.88. Taking 0.9 overstates both the quiescent a0 and the swing.
     - Minor
     - The simulated follower gain is used in a0 and in the swing budget.
     - loop_gain and swing_mv of divide_28g
     - Fixed. The model takes the follower's phase from its own AC run, and loop_gain uses the whole loop.
   * - C1. No single trim code is shown to work
     - Every bench picks its own code at its own input level (-5 dBm for divide_28g, 0 dBm for the lock benches, -14 to -2 dBm for the search, none for quiet). A user sets one code without knowing the level, and no bench shows that one code serves them all.
     - Serious
     - The model picks one code per corner and frequency from nominal block runs at a single stated level of -5 dBm. The lock, divide, sensitivity, quiet and mismatch runs all use that code.
     - code of divide_28g, lock_25g, lock_28g, lock_31g and sensitivity_28g at every corner, and quiet and quiet_mismatch with the codes for 25, 28 and 31 GHz
     - Fixed. Every divider testbench takes its code from nominal blocks at -5 dBm, and the mismatch samples share the nominal code.
   * - C2. Extracted rows can pass on schematic cells
     - The divide row at -5 dBm and the minimum-input row are stated for the extracted core, yet the decks include the schematic slate_mixer_cell and slate_trim_bank. Both rows could then pass with no layout in the loop.
     - Serious
     - These benches instantiate the freshly extracted slate_mixer_cell and slate_trim_bank, fail if either is missing, and print which view they used. The model's block runs do the same.
     - divide_28g and sensitivity_28g, and model_25g, model_28g and model_31g, each printing the view used
     - Fixed. Both cells have a layout key in signoff/slate.toml, so signoff hands each bench its own cell extracted. The decks take the other drawn cell from build/extracted, which ``make extract`` writes before any ``signoff run``, stop if it is missing, and print one view line for each drawn cell.
   * - C3. V_CE checked only at 28 GHz
     - At 31 GHz the model picks a lower code, so f_F rises and ``|H_F|`` goes from about 0.58 to 0.75. The LO swing grows with it and the tail's V_CE climbs from its 1.45 V budget to about 1.51 V, while only lock_28g reports V_CE.
     - Serious
     - lock_25g and lock_31g print vce_max_v as well, run at 2.625 V at every corner, with project rows at the same 1.5 V limit.
     - vce_max_v of lock_25g, lock_28g and lock_31g at 2.625 V and every corner
     - Fixed in the benches, with rows vce_max_25g and vce_max_31g. vce_max_25g is met (1.397 to 1.482 V). vce_max_31g is listed: 1.541 to 1.596 V at tt and the slow corners, and 2.020 V at fast_cold, where the run does not divide (whole run on b76d2ac).
   * - F1. The loop swing follows the drive
     - With the tail idling at 0.1 mA and nothing to bound it, S ran from 0.91 (slow_hot) to 1.96 (fast_cold) at -5 dBm and the swing from 234 to 641 mV. At 0 dBm and tt the IF taps swung from 0.74 to 3.05 V, V_BC reached 0.81 V and most 0 dBm runs stopped.
     - Serious
     - The tail's emitter resistor is split into 5 ohm for the RF current and 50 ohm under a bypass for the mean, and the input is matched onto a 100 ohm RF line for more drive at small input (design notes).
     - swing_28g, vce_max, vce_max_25g, vce_max_31g, vbc_max_25g, vbc_max_28g, vbc_max_31g, lock_25g_0dbm, lock_28g_0dbm, lock_31g_0dbm and mixer_ma
     - Partly fixed by revision 3, whose steered tail bounds the crest. The swing is met at every corner, the 0 dBm runs lock at every corner at 25 and 28 GHz and at three corners at 31 GHz, and mixer_ma is 5.85 mA. The V_CE, V_BC and if_cm rows and lock_31g_0dbm stay open (listed in signoff/pending).
   * - F2. Budget rows read the idle mixer
     - budget_mixer reads 0.2 mA with no input, while the mixer draws about 8 mA at 0 dBm.
     - Moderate
     - A project row holds the mixer's mean current while dividing 28 GHz at -5 dBm to the 6 mA budget at tt, and power_tt holds 0 dBm.
     - mixer_ma of divide_28g
     - Fixed. mixer_ma is 5.85 mA at tt on revision 3.
   * - F3. The search dies at its start
     - sensitivity_28g started at -2 dBm, where a stopped run voided the figure at three corners.
     - Moderate
     - The search starts at -5 dBm and bisects below it if that locks, above it if not. A stopped run counts as no lock, and the best level and its bracket are always printed.
     - sensitivity_28g at every corner, and the search's pytest tests
     - Fixed. On revision 3 the search prints at every corner: -12.25 dBm at tt, -12.5 at slow_cold, -10.0 at slow_hot and -12.75 at fast_cold.
   * - F4. The trim runs out
     - 25 GHz took end code 15 at tt and 31 GHz end code 0 at the slow corners, with about 27 degrees of filter phase in the bank.
     - Serious
     - The need is about 53 degrees. An sg13_lv-switched bank cannot span more than about 31 (R_on C_off near 0.43 ps), and a larger bank sat lower in frequency, so the first cut's bank stays, with its switches under their plates, and the delay line centres the codes.
     - code_margin_25g, code_margin_28g and code_margin_31g, and residual_deg
     - Open (listed as code_margin_25g, code_margin_28g and code_margin_31g). On revision 3 the model takes the lowest code within its 10 degree budget (within 7 degrees of lead where the self loop's gain under drive is over one, Y5): at 28 GHz code 0 at tt and both slow corners and code 7 at fast_cold, at 25 GHz code 0 at slow_hot and code 15 at fast_cold, and at 31 GHz code 0 at tt and the slow corners and code 2 at fast_cold (Y4). The residual at code 0 spreads about 30 degrees over the corners at one frequency and about 35 degrees over the band, more than codes 1 to 14 span, so no fixed delay brings every corner onto them (design notes, choosing the code for growth).
   * - F5. The followers' offset
     - 10.89 and 10.73 mV at two tt samples, an 8.2 mV DC offset with 6.3 mV from the follower pair.
     - Moderate
     - Each follower is six Nx=1 devices and each sink two Nx=4 devices, since the kit draws one area spread per instance whatever its Nx.
     - quiet_mismatch at tt and fast_cold
     - Fixed for the locked eight samples: quiet_mismatch reads 4.53 to 9.47 mV at tt and 3.94 to 6.91 mV at fast_cold (whole run on 6dd4930). Over 24 samples at tt it misses (Y2).
   * - F6 and T3. Headroom at 2.625 V and V_BC at 2.375 V
     - c was 1.265 V at 2.625 V, leaving the tail 0.17 V for the LO swing and the rise of P, while a stiff c would saturate the switches at 2.375 V.
     - Moderate
     - c keeps its divider from VCC, slope 0.69, inside the plan's window. At 0 dBm the crest's 28 to 56 GHz content, not c, sets V_BC and V_CE.
     - vce_max, vce_max_25g, vce_max_31g, vbc_max_25g, vbc_max_28g and vbc_max_31g
     - Open (listed). V_CE at 0 dBm and 2.625 V is 1.39 to 1.51 V at 28 GHz and up to 1.60 V at 31 GHz where it divides, and V_BC at 0 dBm is 0.39 to 0.75 V (whole run on 6dd4930).
   * - F7. Extracted rows pass on schematic cells
     - divide_28g_m5dbm and min_input_28g passed on schematic cells.
     - Serious
     - Both cells carry a layout key, the decks take the other drawn cell from build/extracted and stop if it is missing, and every bench prints the view of each drawn cell.
     - the view lines of divide_28g and sensitivity_28g, and mixer_cell_divides
     - Fixed. Every bench prints the view of both cells, and mixer_cell_divides is met at every corner.
   * - T1. A current cap cannot give the swing at slow_hot
     - 300 mV at slow_hot needs about 7.7 mA of tail peak at 39 mV a mA, and a cap that high breaks the 0 dBm mean budget.
     - Serious
     - The drive at the tail bases rises by 1.7 to 2.8 dB through the input match, and the mean is bounded in proportion rather than capped.
     - swing_28g at every corner, and make compare at tt and slow_hot
     - Met at slow_hot (335.6 mV) and at fast_cold (428.4 mV at code 7), extracted core (whole run on b678e98).
   * - T2. No series limiter in the emitter
     - A series sg13_lv limiter adds about 11.5 ohm in strong inversion, or carries the crest through 0.65 pF of drain capacitance in weak inversion.
     - Serious
     - No series limiter. The mean is bounded by the bypassed DC part of R_E, and the crest is set by the 5 ohm RF part and the tail.
     - the comparison in the design notes, and the vbc rows
     - Fixed. Revision 3's steered tail has no series limiter either.
   * - T4. -8 dBm at slow_hot needs driven gain
     - At -8 dBm the first cut settled at 52 mV at slow_hot, a driven small-signal loop gain near 1.13 against about 1.9 needed, and the lock window narrows to about 20 degrees there.
     - Serious
     - The input match raises the drive at small input without raising the idle. The residual is budgeted at 15 degrees and printed with the code.
     - min_input_28g at every corner, and residual_deg
     - Met at every corner on the extracted core: -10.5 dBm at slow_hot, the worst, and -12.25, -12.5 and -12.5 dBm at tt, slow_cold and fast_cold (whole run on 6dd4930). The residual budget is now 10 degrees, and the residual is printed with the code.
   * - T5. The idle range and a0
     - a0 scales with the idle, so 0.25 mA a cell gives 0.75 to 1.13 and fast_cold free-runs.
     - Moderate
     - The idle is 0.16 mA a cell (1.6 x 0.1 mA from the mirror ratio).
     - loop_gain at every corner and code, and quiet and quiet_mismatch
     - Fixed. On revision 3 the idle share is about 0.16 mA a cell through the steering pair, and a0_max is 0.71 to 0.77 over the corners.
   * - T6. CI time once every run completes
     - With every 0 dBm run and search completing, the benches need about 200 CPU minutes, and the search is a serial path of about 13 minutes a corner.
     - Moderate
     - The search runs seven 14 ns transients in four rounds of concurrent runs (it was six 20 ns runs in a row, and 14 and 12 ns were shown to give the same verdicts), because signoff starts it only after the benches of the limits' first five rows. The two configurations run side by side, the noise is held for 8 ps, and the stretch lock range runs at tt only. A coarser maximum step gave nothing, since the error control sets the step, and the KLU solver, 12% faster, made four runs stop (design notes).
     - the CI wall time printed at the end of every run
     - Open (listed as ci_time). On revision 3 bash .ci/run on a clean clone took 2753, 3002 and 2399 s and 19,637, 21,972 and 17,480 s of CPU on 8 cores in three runs with nothing else running; the run is CPU-bound rather than held by one search, and the lock range, once the longest bench at 1465 s, took 738 and 836 s with its two sides side by side.
   * - T7. V_CE over 1.5 V
     - The changed plan's own figures give 1.57 V at tt and -5 dBm, 1.83 V at tt and 0 dBm and 2.10 V on the tail at fast_cold and 2.625 V. The mean limit is not what sets V_CE: the 28 and 56 GHz tail current leaves the IF in common mode, passes the followers and the LO line and moves P.
     - Serious
     - Common-mode traps at the LO line's input and at the IF end, and a slower IF line, were tried and did not help (design notes). A collector resistor on the followers was not tried.
     - vce_max, vce_max_25g and vce_max_31g at 2.625 V
     - Open (listed as vce_max and vce_max_31g). Revision 3's steered tail and IF traps bring V_CE at 0 dBm and 2.625 V to 1.47 to 1.50 V at 28 GHz, 4 mV over at slow_cold, and 1.54 to 1.56 V at 31 GHz where the runs complete.
   * - T8. No lock at fast_cold and 0 dBm
     - fast_cold, 2.625 V, 28 GHz, 0 dBm took end code 15 and did not lock, with 7.73 mA in the mixer and V_BC 0.84 V.
     - Serious
     - Still open. fast_cold now takes code 8 at 28 GHz, and its 0 dBm run stops at 2.57 ns in a saturated switch. A forced sweep of all 16 codes at fast_cold and 0 dBm was not run.
     - lock_28g_0dbm at fast_cold
     - Fixed at 28 GHz. fast_cold takes code 7 at 28 GHz and locks at 0 dBm (V_BC 0.556 V, whole run on b678e98). At 31 GHz the fast_cold run does not divide (listed as lock_31g_0dbm).
   * - T9. The passive limit cannot meet both ends
     - At slow_hot the swing is about 147 mV a mA, so 300 mV needs 2.04 mA against the 2.06 mA the plan had. A larger R_D that brings fast_cold's 0 dBm mean under 6 mA costs about 21% of the slow_hot mean.
     - Serious
     - No fix inside the passive limit. R_D stays at 50 ohm for the swing, which is a row of the specification, and the 0 dBm rows stay open.
     - swing_28g at slow_hot, and mixer_ma
     - Partly. The swing is met at slow_hot (335.6 mV (whole run on 6dd4930)), and the 0 dBm lock rows at 25 and 28 GHz are met. The 0 dBm stress rows and lock_31g_0dbm stay listed.
   * - T10. Bias settling under drive
     - At 7.7 mA the tails' base current is 15 to 26 uA against the helper's 28 uA bleed, so v_tail dips until the helper loop recovers, over a time longer than the 12 ns record.
     - Moderate
     - The lock benches print the largest shift of v_tail's 1 ns running mean at 0 dBm, held at 5 mV by project rows. A bench divides 31 GHz at 0 dBm twice with the same noise, once with a 5% step of iref, and reads the helper loop's margin from the difference, as bias_loop does at rest. The step response settles in about 1 ns, so 100 ns runs were not needed.
     - v_tail_shift_28g and v_tail_shift_31g at every corner, and bias_loop_driven (bias_drive) at every corner
     - Fixed where the runs complete. On revision 3 v_tail moves by 0.48 to 2.87 mV at 28 GHz and 0.84 to 2.89 mV at 31 GHz and 0 dBm, and the helper's margin under drive is 55.9 to 60.7 degrees. The 31 GHz run at fast_cold stops before a figure (listed under v_tail_shift_31g).
   * - T11. Reference resistor
     - 1.6 x 55 ohm is 88 ohm, not the 84 ohm drawn, which leaves the idle 1.5% low.
     - Minor
     - The reference emitter resistors are 88 ohm.
     - budget_mixer and loop_gain
     - Fixed in the second cut. Revision 3's reference replicates one Q_D instance with a scaled R_EE (budget_mixer reads 5.54 mA).
   * - D1. The drawn mixer cell breaks the loop's symmetry
     - At fast_cold the extracted cell let the locked loop leave its symmetric state at the upper codes. The differential output took a mean of 65 to 187 mV and a common-mode tone at f_out, and the smallest cycle peak fell under 150 mV at codes 7 to 15 at -6.5 dBm. The schematic cell locked at the same codes with no mean.
     - Serious
     - The wiring on the common-emitter node p was cut from 16.1 to 8.1 fF (the tail's collector and the switches' emitters on short stacks). The open-loop mean fell from -124 to -7 mV already at 9.3 fF, an intermediate drawing. Base resistors of 19 ohm, smaller LO coupling capacitors and smaller v_lo and v_tail decoupling were tried and did not help. A near-matched IF back termination cut the mean but cost the swing at slow_hot (design notes). The model's choice of the lowest code within the budget keeps fast_cold at code 8 at 28 GHz.
     - swing_28g and min_input_28g at fast_cold, and the by-hand runs in the design notes
     - Fixed by the redraw (W3). On revision 3's drawn cell out_mean_mv is 0.1 mV at every corner, and divide_28g at fast_cold divides at code 7 with a 428.4 mV swing (whole run on b678e98).
   * - W1. At 0 dBm the loop collapses into common mode at f_in
     - lock_28g at tt and 0 dBm: out_p and out_n carry the same 28 GHz wave, the differential output is noise, and the LO taps reach 2.7 V. The lone tail's crest leaves the IF as common mode at f_in, passes the filter and the followers, and returns on the LO line.
     - Serious
     - Revision 3's steered tail and the common-mode traps at the IF taps. The lock benches print the largest common mode at f_in at an IF tap.
     - if_cm_mv of lock_25g, lock_28g and lock_31g at every corner, and the 0 dBm lock rows
     - Fixed in part. The 0 dBm runs lock at every corner at 25 and 28 GHz and at three corners at 31 GHz, where the fast_cold run does not divide (listed as lock_31g_0dbm). if_cm_mv is 17 to 21 mV at 28 GHz except at fast_cold (43 mV), and 32 to 111 mV at 25 GHz and 53 to 74 mV at 31 GHz where it divides, because the trap is narrow (listed as the if_cm rows) (whole run on 6dd4930).
   * - W2. The swing figure is a narrow crest spike
     - At -5 dBm the smallest cycle peak is 491 mV at tt and 319 mV at slow_hot, but the 14 GHz fundamental of out_p - out_n is 329 and 220 mV.
     - Moderate
     - swing_28g keeps the specification's peak figure. The divider benches print the fundamental beside it, and the datasheet's output curve gives both against input level.
     - swing_fundamental_mv of divide_28g at every corner, and the datasheet's output curve (make sweeps)
     - Fixed as a figure. The fundamental is 299.9, 276.1, 227.5 and 339.9 mV at tt, slow_cold, slow_hot and fast_cold, against smallest cycle peaks of 408.9, 424.3, 335.6 and 436.8 mV (whole run on 6dd4930).
   * - W3. The drawn cell's symmetry break is still there
     - divide_28g at fast_cold and -5 dBm leaves a mean of 107 mV on the differential output (D1).
     - Moderate
     - The mixer cell is redrawn for revision 3, with the steering row in ABBA ABBA order and 10.9 fF on p. divide_28g prints the output's mean, which a project row (out_mean) holds at 20 mV on the extracted core.
     - out_mean_mv of divide_28g at every corner
     - Fixed. out_mean_mv is 0.1 to 0.2 mV at the four corners on the extracted core.
   * - S1. The headroom sum at slow_cold
     - With the residual within 15 degrees, Q_R and the on switch reach their largest V_BC together, and their sum (v_tail + A) + V_be - V_C,min comes to 0.85 V against 0.8 V at 2.375 V, -40 C and 0 dBm, with 0.147 V of common mode at f_in at the IF.
     - Serious
     - A common-mode trap at each IF tap pair and c near 0.95 to 1.04 V at 2.375 V and -40 C. As built, c is 1.18 V there, because Q_R's V_BC at the input's start was the larger (design notes, headroom at 0 dBm).
     - vbc_max_25g, vbc_max_28g and vbc_max_31g at slow_cold, and if_cm_mv
     - Open (listed as the vbc rows). At slow_cold and 0 dBm the largest V_BC is 0.61 V at 25 GHz, 0.68 V at 28 GHz and 0.74 V at 31 GHz (2.375 V), the switches' of cell 2 once the loop runs and Q_R's at the input's start. if_cm_mv is 21 to 37 mV at 25 and 28 GHz and 73 mV at 31 GHz there.
   * - S2. The mixer current while dividing
     - R_EE is not a current source, so at 2.9 mA a cell the mixer draws 6.3 mA at -5 dBm and tt.
     - Serious
     - I_EE of about 2.65 mA a cell (R_EE 111 ohm, e near 0.3 V).
     - mixer_ma at tt, budget_mixer and power_tt
     - Fixed. mixer_ma is 5.85 mA at tt, and the idle mixer current 5.53 mA.
   * - S3. The idle share's mismatch
     - At -40 C each mV of Q_R against Q_D moves the idle share by about 5%, so with one spread per instance one quiet sample in about 14 would free-run at an idle of 0.18 mA.
     - Serious
     - Q_R, Q_D, Q_U and Q_T are four instances each. As built, a0 at fast_cold is 0.72 on the extracted core, not the 0.65 planned, because the same a0 at slow_hot carries the -8 dBm sensitivity (design notes, a0 is not held by a PTAT Delta V).
     - quiet_mismatch at tt and fast_cold, loop_gain at every corner
     - Open as a margin, met as rows. loop_gain's a0_max is 0.71 to 0.77 over the corners, and quiet_mismatch reads at most 9.5 mV at tt and 6.9 mV at fast_cold over 8 samples each (limit 10 mV) (whole run on 6dd4930). Over 24 samples at tt it misses (Y2).
   * - S4. The bias budget and Q_D's base current
     - The helper carries Q_D's base current, and a v_dump follower on the bias supply would take as much again, so bias reaches about 0.52 mA.
     - Moderate
     - The v_dump rail and the Delta V generator run from vcc_mix. The helper carries Q_D's base current, 35 to 42 uA in all with the bleed.
     - budget_bias
     - Fixed. budget_bias reads 0.48 mA at tt.
   * - S5. CPU time of one transient
     - Revision 3 adds five or more VBIC devices, so a 12 ns run would take about 150 s, and the 0 dBm runs that stopped early will run to the end.
     - Moderate
     - Integration settings were compared at tt and fast_cold on divide_28g and lock_28g, and none moved every figure by less than the comparison's bounds, so none was taken (design notes). The CI run prints its CPU time, and each transient its own.
     - the CPU time each transient prints, and the CI wall and CPU time
     - Open (listed as transient_cpu and ci_time). On revision 3 one 12 ns transient took 82 to 144 s and 71 to 183 s of CPU in the whole runs on commits 4bd468d and 0e74845, and bash .ci/run 2753 and 3002 s and 19,637 and 21,972 s of CPU. reltol 3e-4 and 5e-4 were compared again on revision 3 and moved V_CE and V_BC at 0 dBm past the comparison's bounds, so none was taken (design notes).
   * - U1. The fixed drop follows the rppd's absolute value
     - The drop is a ratio copy of iref in a resistor, so at -40 C a 10% low rppd lowers Delta V by about 7 mV and raises the idle share by 1.4 times, and a0 at fast_cold could reach 1.
     - Serious
     - Not changed. The corners' resistor spread is in every corner run, and a0 reads at most 0.77 over the four corners on the extracted core. The crossings set the resistors against the npn.
     - loop_gain and quiet at every corner, and make crossings (loop_gain at the six crossings)
     - Open as a margin. a0_max is 0.71 to 0.77 at the four corners (extracted core).
   * - U2. a0's margin under mismatch at the cold corners
     - Q_U against Q_T adds about 3.1 mV rms of offset common to both cells, so at a nominal a0 near 0.75 a fixed-seed mismatch run could hold a sample above 0.9.
     - Serious
     - Not changed (see S3). quiet_mismatch at fast_cold runs the drawn Q_U and Q_T with their own draws.
     - quiet_mismatch at tt and fast_cold
     - Met as rows. quiet_mismatch reads at most 9.5 mV at tt and 6.9 mV at fast_cold (whole run on 6dd4930).
   * - U3. The differential inductor makes the IF dispersive
     - With the inductor resonating the taps near 10 to 12 GHz and the delay added back, the loop phase drifts by 32 to 49 degrees over the band against 7 to 8 degrees without it.
     - Moderate
     - Not built. The runs found the same (the spread at tt grew from 36 to 49 degrees, design notes), and the narrow trap was kept with the if_cm rows at the band edges listed.
     - residual_deg of lock_25g and lock_31g at every corner, if_cm_mv
     - Not built.
   * - U4. The raised c rests on an unmeasured drop under drive
     - At slow_cold, 2.375 V and 0 dBm both V_BC stay under 0.4 V only if P at the crest is 1.12 to 1.19 V, which needs a driven c of 0.93 to 1.00 V against 1.18 V at idle.
     - Moderate
     - The lock benches print V_BC of every npn with its time, and the design notes give Q_R's and the switches' apart at every corner.
     - vbc_max_v of lock_25g, lock_28g and lock_31g at slow_cold, and the design notes
     - Open (listed as the vbc rows). Q_R and the switches are given apart in the design notes.
   * - U5. The generator's PMOS headroom and a positive loop on v_off
     - At slow_cold and 2.375 V the mirror's output has about 0.2 V, and a rise of v_off raises Q_U's return into v_off, which could latch v_off high if the helper cut off.
     - Moderate
     - The mirror's output sits at 2.06 V at slow_cold and 2.375 V (0.31 V of drop), and the helper keeps 35 to 42 uA with the larger bleed (DC operating point at the four corners). The helper loop's margin was read at rest and under drive.
     - bias_loop and bias_loop_driven at every corner
     - Fixed as far as run. bias_loop reads 72 to 73 degrees and bias_loop_driven 55.9 to 60.7 degrees over the corners. A supply-ramp run of slate_bias was not made, because the generator is not self-biased (its currents are copies of iref's).
   * - U6. Generator devices over 1.5 V of V_CE
     - Q_T's collectors on vcc_mix reach 1.57 V at 2.625 V and 85 C, and the R_Y sink's collector about 1.73 V.
     - Moderate
     - Q_T's collectors sit under a 3.75 kohm resistor, and every sink whose collector is near the supply has a diode-connected npn in series. The stress figures read every npn in slate_bias.
     - vce_max_v of the lock benches at 2.625 V (every npn13G2 instance group)
     - Open (listed as vce_max and vce_max_31g), where the largest V_CE is a switching transistor's, not a generator device's.
   * - U7. The sensitivity search measures build-up time too
     - With 14 ns runs the loop must reach 150 mV in 5.4 ns, which reads the minimum about 0.7 dB high.
     - Moderate
     - Not changed. The search's 14 ns record was chosen on the 24 levels of a whole run, each given the same verdict at 20 ns (design notes, CPU time).
     - min_input_28g
     - Open as a known bias of the figure, not listed.
   * - U8. The mixer current budget is spent
     - The cells draw 5.80 to 5.85 mA at -5 dBm and tt, and the generator 0.14 mA more.
     - Moderate
     - The generator's follower runs at 64 uA with R_Y ahead of it, so the whole mixer supply reads within the 6 mA row.
     - mixer_ma at tt
     - Fixed. mixer_ma is 5.85 mA at tt.
   * - U9. The LO coupling change adds lead
     - 0.35 pF against about 170 ohm gives about 11 degrees of lead at 14 GHz.
     - Minor
     - The delay line was retuned with every change to the loop (design notes, the loop phase moved).
     - residual_deg of the divider benches
     - Fixed.
   * - U10. The wide trap is centred low
     - 2 x 56 fF with 0.30 nH resonates at 27.46 GHz.
     - Minor
     - Not built (U3). The narrow trap is tuned for about 28 GHz.
     - if_cm_mv of lock_25g and lock_31g
     - Not built.
   * - U11. Q_R's V_CE rises with c
     - At the RF trough Q_R's V_CE could reach 1.25 to 1.45 V with the raised c.
     - Minor
     - The stress figures read Q_R at every corner.
     - vce_max_v of the lock benches at 2.625 V
     - Open (listed with vce_max). The largest V_CE at 2.625 V is a switch's.
   * - U12. Arithmetic slips in the plan
     - The plan adds the IF drops to 0.71 V where they come to 0.57 V, and puts two cells at 2.9 mA at 6.3 mA.
     - Minor
     - The project's documents use the measured figures.
     - none
     - Noted.
   * - U13. CPU time not measured since the change
     - The revision adds about 13 npn13G2 instances and 10 passive nodes.
     - Minor
     - Every transient prints its CPU time, and CI its wall and CPU time.
     - transient_cpu and ci_time
     - Open (listed as transient_cpu and ci_time). One 12 ns transient took 82 to 144 s and 71 to 183 s of CPU in the whole runs on commits 4bd468d and 0e74845.
   * - X1. The IF taps' extremes are harmonics
     - lock_28g at tt and 0 dBm: cell 2's IF tap swings 1.89 to 2.74 V with 0.27 V at 14 GHz and 0.20 V at 42 GHz, against 0.013 V of third harmonic at cell 1's tap. The 2.7 nH peaking inductor is 712 ohm at 42 GHz, one half-section from cell 2's taps.
     - Serious
     - A load near R_L above f_out, with each tap's impedance at f_out, 3 f_out, f_in and 2 f_in from an AC run before and after each change.
     - ``make taps`` (the tap impedance table in the design notes), and if_tap_pp_mv of lock_25g, lock_28g and lock_31g with the project rows if_tap_pp_25g, if_tap_pp_28g and if_tap_pp_31g (650 mV)
     - Open. The table shows that the line, not the load, sets cell 2's 3 f_out impedance (432 ohm at 28 GHz). if_tap_pp_mv reads 0.69 to 1.38 V at 0 dBm in the runs of this round. No IF-side change was taken (design notes, the IF taps' impedances).
   * - X2. No placement of c meets V_BC and V_CE together
     - lock_31g at slow_cold: the switch's largest V_CE plus its largest V_BC is the tap's 1.05 V peak to peak plus 0.48 V of LO excess plus 1.01 V, 2.54 V against 1.9 V.
     - Serious
     - Smaller excursions at 0 dBm: the mean cap, the IF side and the followers, with targets of 0.65 V at the taps and 0.2 V of LO excess.
     - vbc_max_25g, vbc_max_28g and vbc_max_31g at the cold corners, and vce_max, vce_max_25g and vce_max_31g at 2.625 V
     - Open (listed). The LO taps of cell 2 carry 0.17 V of common mode at 2 f_in from the cell itself, which a trap at the LO taps took down at 28 GHz but not at 31 GHz (design notes).
   * - X3. The followers cut off at 0 dBm
     - lock_31g at slow_cold: the filter node swings 1.82 to 2.52 V, but out_p sits near 1.07 to 1.2 V for part of each period, and the LO taps reach 0.48 V above v_lo.
     - Moderate
     - Sinks sized for the 0 dBm falling edge within the 4 mA budget.
     - lo_over_v_lo_mv of the lock benches with the project rows lo_over_v_lo_25g, lo_over_v_lo_28g and lo_over_v_lo_31g (200 mV), and swing_fundamental_mv
     - Open. Sinks 8% and 15% stronger raised the 0 dBm fundamental, but the followers' V_be still falls to about 0.68 V for some 10 ps of each period, because the filter node's falling edge comes from the IF's harmonics, and in whole runs the 31 GHz 0 dBm run stopped at tt or fast_cold. The sinks now copy the reference from v_off, which holds the follower current near 3.1 mA at every corner, and lo_over_v_lo stays listed (design notes).
   * - X4. The output's spread over corners and levels
     - At -5 dBm the fundamental is 207.5 mV at slow_hot and 357.4 mV at fast_cold, and the slow_hot swing row is met only through the third harmonic's spike.
     - Serious
     - A capped mean, and the swing planned on 300 mV of fundamental at slow_hot.
     - swing_28g, swing_fundamental_mv and third_harmonic_mv with third_phase_deg of divide_28g
     - Open. divide_28g prints the third harmonic. Every change of this round that cleaned the waves (the faster IF line, the LO trap) lowered the slow_hot swing under 300 mV, so the row still rests on the third harmonic (335.6 mV peak, 227.5 mV fundamental (whole run on 6dd4930)).
   * - X5. No code within the budget at 31 GHz
     - lock_31g at slow_cold: code 0 with a residual of -23.5 degrees against the 10 degree budget.
     - Moderate
     - The delay and the load's lead set so that the band falls inside the trim at the slow corners.
     - residual_deg and the code_margin rows
     - Open (listed as the code_margin rows). The faster IF line brings about 8 degrees of lead, which would help 31 GHz, but it was not taken (X4). At fast_cold and 31 GHz the model's code 0 lets the loop free-run near 16.8 GHz at 0 dBm, which is why that run stops, code 1 does too, and codes 2, 4, 8 and 12, forced in a copy of the bench, lock (design notes). The same code free-runs at -5 and -2 dBm, where Q_R's mean is already at the plan's ceiling; a second cut of the mean cap on an unmerged branch made it lock at 0 dBm. The model's block sum lags the whole loop's return ratio by 4 to 14 degrees at rest, but no phase budget separates the runs that lock from the ones that free-run (design notes, the free-run at fast_cold and 31 GHz). Those forced codes were run on an earlier revision. The model now takes code 2 there (Y4), and with today's cell and sinks that 0 dBm run does not divide either (whole run on b76d2ac).
   * - X6. The largest V_CE and V_BC at the input's start
     - At 2.625 V, V_CE reaches 1.504 V in switch2p at 0.91 ns (lock_28g, slow_cold), with the input starting at 0.5 ns.
     - Serious
     - An IF load whose DC path does not step (a choke with a sense resistor), and the windows checked at the start as well.
     - the device and time that vce_max_v and vbc_max_v print, at both supplies
     - Open. In this round's runs the largest V_CE at 2.625 V still comes at 0.73 to 0.92 ns in a switch at 28 GHz. The choke alone raised cell 2's 3 f_out impedance and cost return ratio, and it needs v_lo and the mean cap's sense moved with it, so it was not built.
   * - V1. 800 pH IF sections cost loop gain
     - Each tap carries about 40 fF, so 800 pH sections make a 141 ohm line and cost 3.6 dB.
     - Serious
     - Section inductance and tap capacitance chosen together for 200 ohm, with the return-ratio table first.
     - the return ratio and tap impedance table of ``make taps``
     - Checked, not built. 580/1160 pH sections with 16 fF traps gave a return ratio of 0.833 against 0.792 at tt and 28 GHz, but the slow_hot swing fell under its row (X4).
   * - V2. The slow_hot swing rests on the harmonic that revision 4 removes
     - With a third harmonic of 0.2 of the fundamental, the smallest cycle peak lies between 0.87 and 1.2 of the fundamental.
     - Serious
     - 300 mV of fundamental at slow_hot, and divide_28g prints the third harmonic's magnitude and phase.
     - swing_fundamental_mv and third_harmonic_mv of divide_28g at slow_hot
     - Open. The fundamental is 227.5 mV at slow_hot with the sinks on v_off (whole run on 6dd4930). An R_L of 230 ohm did not raise it (the filter's input loads the IF end).
   * - V3. Holding the tail does not hold the swing
     - Q_R's conduction duty against Delta V rises from 0.36 at -5 dBm to 0.42 at 0 dBm, so the swing still grows about 2.4 dB.
     - Serious
     - A slow one-sided loop on Delta V that caps Q_R's mean, off at no input and at -8 dBm, with its phase margin shown.
     - qr_mean_ma of the lock benches, the mean_cap bench, quiet and loop_gain
     - Open. qr_mean_ma prints 1.40 to 1.71 mA a cell at 0 dBm. A first cut of the cap was built in a copy and is not yet stable at the cold corners (design notes, the mean cap).
   * - V4. A fixed v_lo drop puts Q_R's V_CE over 1.5 V at 85 C
     - At 2.625 V and 85 C, P floats to the LO's peak less 0.77 V, and Q_R's V_CE reaches 1.555 V.
     - Serious
     - A drop that grows with temperature, sized from the Headroom windows.
     - vce_max_v of the lock benches at slow_hot and 2.625 V
     - Not built. A shunt regulator with a 300 to 312 mV drop meets the windows but raised Q_R's V_CE with today's excursions (design notes).
   * - V5. The capacitance on e brings the crest back
     - About 22 fF on e leaves a 0 dBm crest of 4.2 to 4.4 mA with an inductor in series with R_EE.
     - Serious
     - The plan no longer counts on the inductor.
     - the design notes, if the inductor is tried
     - Not tried.
   * - M1 to M3. Mixer current, headroom arithmetic, choke size
     - The tail's rise at -5 dBm gives about 6.09 mA against 6 mA, the plan's windows at 2.625 V were 25 mV optimistic, and a 5 nH choke adds 10 degrees of spread over the band.
     - Moderate
     - I_EE trimmed where needed, the Headroom windows redone for both loads, and a choke of about 10 nH.
     - mixer_ma, the Headroom windows, and the residual over the band
     - No circuit change was kept, so mixer_ma is 5.85 mA as before. The v_lo regulator was sized to the redone windows. The 10 nH choke was only run in the quiescent AC table.
   * - Y1. The slow_hot swing with mismatch
     - 11 of 16 slow_hot samples under 300 mV, down to 243.3 mV.
     - Moderate
     - Follower sinks copy the reference from v_off.
     - swing_mismatch
     - Open, listed: 265.4 mV, two samples under.
   * - Y2. The quiet output with mismatch at tt
     - Two of 24 tt samples over 10 mV, up to 13.63 mV.
     - Moderate
     - Stiffer sinks. The switching pair, one instance a side, sets most of it.
     - quiet_mismatch_wide
     - Open, listed: 12.51 mV.
   * - Y3. Three statements in the documents
     - Q_D's V_CE held for every condition, the 31 GHz rows showed no figure, and iref had no caveat.
     - Minor
     - Narrowed, and the table reads the completed corners.
     - README, datasheet
     - Fixed.
   * - Y4. Three zero crossings near 30 GHz
     - At tt, 29.5 to 30.25 GHz, code 0: three zero crossings a half-period.
     - Serious
     - The model leaves out codes regenerating at 3 f_out.
     - band_30g_lock
     - Fixed at tt; fast_cold is Y5.
   * - Y5. Free-run at fast_cold near 29.75 GHz
     - At fast_cold, codes 0 and 1, leading 8.7 to 9 degrees, free-ran.
     - Serious
     - Where S |H| exceeds one, the model keeps the lead within 7 degrees.
     - band_30g_lock at fast_cold
     - Fixed.
   * - Y6. Three crossings near 30.5 GHz at a finer step
     - At tt, 30.45 to 30.7 GHz, code 0, a 0.25 ps step: some half-periods crossed three times.
     - Minor
     - The model's interval reaches -22 degrees.
     - band_30g_fine_lock
     - Fixed.
