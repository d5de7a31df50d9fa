Corner crossings
================

CI runs SLATE at tt and at three corners where process, supply and temperature
move together. The specification's ranges allow other combinations, and we
ran each block's shortest bench once at those, outside CI, with

.. code-block:: sh

   make crossings

on revision 3 (both cells extracted). The corners are in
``crossings/slate_crossings.toml`` and each bench's log is in
``build/crossings/``. Almost every active device in SLATE is an npn13G2, so the
two crossings that set the transistors against the passives are run twice:
once with the npn on the passives' side (hbt with res and cap), as the kit
groups them, and once with it on the transistors' side.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - npn
     - rppd, cmim
     - Temperature
     - Supply
   * - slow_cold
     - ss
     - wcs
     - wcs
     - -40 C
     - 2.375 V
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 85 C
     - 2.375 V
   * - ss_bcs_hot
     - ss
     - bcs
     - bcs
     - 85 C
     - 2.375 V
   * - ff_wcs_cold
     - ff
     - wcs
     - wcs
     - -40 C
     - 2.625 V
   * - slow_devices_fast_passives_hot
     - ss
     - wcs
     - bcs
     - 85 C
     - 2.375 V
   * - fast_devices_slow_passives_cold
     - ff
     - bcs
     - wcs
     - -40 C
     - 2.625 V

Figures
-------

These are from one ``make crossings`` run on revision 3 (the steered tail),
with both drawn cells extracted. The bias loop's margin is estimated from the
step response of v_off, the helper's output. The filter figures are code 0
and code 15 poles, the span of filter lag at 14 GHz and the smallest step of
the time constant as a share of the mean step. The divider runs 28 GHz at -5
dBm with the model's code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias_loop margin
     - a0_max
     - f_F code 0 to 15, span, min_step_lsb
     - Idle mixer, follower, bias
     - divide_28g
   * - slow_cold
     - 73.0 deg
     - 0.735
     - 20.5 to 8.8 GHz, 23.5 deg, 0.676
     - 5.58, 2.58, 0.44 mA
     - divides, 407.9 mV, code 0 (residual -7.5 deg)
   * - fast_hot_low
     - 71.5 deg
     - 0.793
     - 23.1 to 11.1 GHz, 20.3 deg, 0.669
     - 5.46, 3.21, 0.49 mA
     - divides, 367.2 mV, code 5 (residual 9.7 deg)
   * - ss_bcs_hot
     - 71.4 deg
     - 0.793
     - 22.9 to 11.3 GHz, 19.5 deg, 0.611
     - 5.46, 3.21, 0.49 mA
     - divides, 356.1 mV, code 6 (residual 8.7 deg)
   * - ff_wcs_cold
     - 73.0 deg
     - 0.734
     - 20.6 to 8.4 GHz, 24.9 deg, 0.703
     - 5.61, 3.07, 0.47 mA
     - divides, 423.1 mV, code 0 (residual -7.6 deg)
   * - slow_devices_fast_passives_hot
     - 72.2 deg
     - 0.811
     - 21.1 to 10.9 GHz, 18.7 deg, 0.683
     - 5.36, 2.91, 0.50 mA (0.503)
     - no lock, read at 42.0 GHz, code 0 (residual 5.8 deg)
   * - fast_devices_slow_passives_cold
     - 72.7 deg
     - 0.548
     - 22.0 to 8.6 GHz, 26.1 deg, 0.693
     - 5.73, 3.24, 0.47 mA
     - divides, 447.8 mV, code 0 (residual 2.3 deg), mixer 6.04 mA

The bias loop, the loop at rest (a0 at most 0.81 against the project's 0.9),
the follower budget and the bank (0 V across every open switch, smallest step
0.61 or more) hold at every crossing.

Misses
------

Three crossings miss a row, and each is listed in signoff/pending.

- At slow_devices_fast_passives_hot the -5 dBm run divides, with 238.7 mV of
  14 GHz fundamental, but its third harmonic is large enough that out_p -
  out_n crosses zero three times each half-period, and the waveform reader
  reads 42.0 GHz. The same shape stopped the 0 dBm runs at the slow corners
  with longer delay sections (design notes, the steered tail's mean current).
  The bias supply draws 0.503 mA there against the 0.5 mA budget.
- At fast_devices_slow_passives_cold the mixer draws 6.04 mA at -5 dBm
  against the project's 6 mA, which CI holds at tt only (5.85 mA).
- 28 GHz takes code 0 at four crossings, as it does at CI's slow corners and
  tt, so code_margin_28g misses there too.
