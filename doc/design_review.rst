Design review
=============

Before any design work, the SLATE plan was reviewed by reviewers who had no part in it. They worked by reading and hand calculation only, with no circuit simulation, and a second reading of the same kind added cases C1 to C3. Each row names the bench, figure or test that covers it, and the status column gives the state after the last whole run.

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
     - Open. v_lo is a replica V_be above c (1.15 V at 2.5 V, from a supply divider). At 0 dBm a tail reaches V_CE 1.97 V at tt and every 2.625 V run stops before a figure (listed in signoff/pending).
   * - R2. Loop phase cannot be centred
     - At tt and 28 GHz the distributed lines give only 8 ps (40 degrees at 14 GHz) and the filter 29 to 57 degrees. Straight wiring is then 70 to 110 degrees off and crossed wiring at least 80 degrees off, so the model would pick an end code everywhere and ``|H_F|`` would drop to 0.47, which fails the swing.
     - Serious
     - A fixed delay of about 15 ps (four sections at the LO impedance) is placed ahead of the LO line, so that a mid code centres 28 GHz at tt. The trim moves f_F from about 38 GHz down to 6 GHz.
     - code and residual_deg of divide_28g, lock_25g, lock_28g and lock_31g at every corner (no end code at tt), and the lock rows
     - Partly fixed. Three delay sections (12 ps) centre 28 GHz at code 9 at tt. The trim range is too narrow, since 25 GHz takes end code 15 at tt and 31 GHz end code 0 at the slow corners.
   * - R3. Lock window near 50 degrees
     - The single-balanced cell's self term S outweighs the injected term P (P/S near 0.77), so lock holds only while the self-loop phase error is within asin(P/S), about 50 degrees. A residual of 55 to 85 degrees at fast_cold would free-run. The common-emitter pole, which moves from about 55 to 200 GHz under drive, had also been counted in the self-loop phase, where it does not belong.
     - Serious
     - The model uses the loop-gain condition with both terms (equation 8 of Safarian and Heydari, "Design and Analysis of a Distributed Regenerative Frequency Divider Using a Distributed Mixer"). It takes S, P and the LO-to-IF phase from a block run at the bench's drive and picks the code with the lowest predicted minimum input. The plus or minus pi/2 interval is kept as the bound that P-dominated division reaches.
     - lock_25g, lock_28g and lock_31g at every corner, model_25g, model_28g and model_31g, and a pytest test of slate/model.py against a hand-worked eigenvalue (lock for abs(D) below asin(P/S), none beyond)
     - Fixed in the model (window 41 to 48 degrees over the corners at 28 GHz), with the pytest tests. The 0 dBm lock rows and the model rows are still open.
   * - R4. Swing budget does not close
     - At -5 dBm a 12 ohm tail averages 2.67 mA at most, and less once r_e is added. That gives 214 mV at tt and 134 to 180 mV at slow_hot, against 300 mV.
     - Serious
     - Total emitter resistance is 8 to 10 ohm with r_e included. The swing is budgeted from (4/pi) I0 + (4/3 pi) I1 at the code actually used, and power at 0 dBm comes to about 46 mW.
     - swing_mv of divide_28g at every corner, and power_mw of lock_28g at tt
     - Met at tt (359 mV with 8.6 ohm in the emitter). Open at slow_hot (233.7 mV).
   * - R5. Quiescent loop gain reaches 1
     - At fast_cold with code 0, f_F near 31 GHz gives ``|H_F|`` of 0.93 at 12.5 GHz, and 0.5 mA per cell makes a0 = 1.02. A loop at a0 = 1.01 grows so slowly that it stays under 10 mV for 5 ns, and quiet alone would pass it.
     - Serious
     - The quiescent tail is set near 0.4 mA per cell. A separate bench reports the worst a0 over all 16 codes at every corner against a project limit of 0.9, and the mismatch run of quiet also covers fast_cold.
     - loop_gain, quiet and quiet_mismatch
     - Fixed. The tail idles at 0.1 mA a cell, and a0 is 0.45 at most over all codes and corners. quiet reads 2.6 mV at most. quiet_mismatch is open on an 8.2 mV mismatch offset, not on oscillation.
   * - R6. Lock near threshold depends on seed and run length
     - At 0.25 dB above threshold the locked eigenvalue is about 1.03, and 40 uV of noise needs about 9 ns to reach 300 mV. A millivolt output that is still growing crosses zero on the f_in/2 grid and would read as a ratio of 2.0000.
     - Moderate
     - A level counts as locked only if the ratio, fitted to interpolated zero crossings, is within 200 ppm of 2 in each of the last two 3 ns windows and every cycle there reaches 150 mV peak differential. Otherwise no ratio is printed. Searches run for 20 ns.
     - pytest tests of slate/measure.py that must fail (a 5 mV tone at f_in/2, a tone 5 MHz off, a truncated file, swapped outputs, a wrong factor of two) and one that must pass (a known tone), and sensitivity_28g
     - Fixed. The waveform reader and its tests pass, and the search runs 20 ns.
   * - R7. Switching pair saturates at 0 dBm
     - At tt and 0 dBm the on-side collector drops by the tail's peak current (13 to 19 mA) times the IF impedance, which drives V_BC past +1 V.
     - Moderate
     - The tail's peak current is limited so that a conducting device keeps V_BC under 0.4 V at the 0 dBm peak. Block data is taken at the bench's drive.
     - vbc_max_v of lock_28g at every corner
     - Open. V_BC reaches 0.81 V at tt and 0 dBm, and the switch's saturation stops most 0 dBm runs.
   * - R8. CI time under-counted
     - At 60 s a transient the plan needs about 107 to 130 CPU minutes, and trrandom breakpoints at a 1 ps step slow every transient further.
     - Moderate
     - The CPU time of one transient is measured before the benches are planned. The trrandom step is near 4 ps, searches are bracketed between -14 and -2 dBm, and the V_CE figure reuses the lock_28g run.
     - the measured CPU time of one 12 ns divider transient, and the wall time printed at the end of every CI run
     - Measured. A 12 ns transient takes 67.7 s of CPU at tt, over the 60 s budget (listed in signoff/pending). `.ci/run` takes about 840 s on 8 cores (848 s and 831 s in two runs).
   * - Follower budget without margin
     - Two followers at exactly 2 mA each land on the 4.0 mA limit.
     - Minor
     - The followers are planned at 1.9 mA each.
     - follower_ma of quiescent
     - Met (2 x 1.56 mA, 3.12 mA in all).
   * - Beta-helper loop stability
     - The helper carries only base currents (about 1 to 30 uA), so its pole with the v_tail decoupling sits near the reference-collector pole under a loop gain near 7000, and the phase margin is close to zero.
     - Minor
     - The helper gets a 20 to 30 uA bleed, and the loop is compensated at the reference collector.
     - phase_margin_deg of bias_loop
     - Fixed. A 1.7 kohm zero with the compensation cap gives 56 to 65 degrees, estimated from the step response.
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
     - Fixed in the benches, with rows vce_max_25g and vce_max_31g. The rows are not met yet (listed in signoff/pending).
