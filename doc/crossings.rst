Corner crossings
================

CI runs SLATE at tt and at three corners where process, supply and temperature
move together. The specification's ranges allow other combinations, and we
ran each block's shortest bench once at those, outside CI, with

.. code-block:: sh

   make crossings

on commit 6dd4930 (both cells extracted). The corners are in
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

These are from one ``make crossings`` run on commit 6dd4930 (revision 3 with
the follower sinks on v_off), with both drawn cells extracted. The bias loop's
margin is estimated from the step response of v_off, the helper's output. The
filter figures are code 0 and code 15 poles, the span of filter lag at 14 GHz
and the smallest step of the time constant as a share of the mean step. The
divider runs 28 GHz at -5 dBm with the model's code.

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
     - 0.754
     - 20.6 to 8.8 GHz, 23.7 deg, 0.675
     - 5.58, 3.10, 0.36 mA
     - divides, 424.3 mV, code 0 (residual -7.2 deg)
   * - fast_hot_low
     - 71.5 deg
     - 0.790
     - 23.0 to 11.1 GHz, 20.3 deg, 0.669
     - 5.46, 3.11, 0.38 mA
     - divides, 365.0 mV, code 5 (residual 9.6 deg)
   * - ss_bcs_hot
     - 71.5 deg
     - 0.790
     - 22.9 to 11.3 GHz, 19.5 deg, 0.612
     - 5.46, 3.11, 0.38 mA
     - divides, 365.2 mV, code 5 (residual 10.0 deg)
   * - ff_wcs_cold
     - 73.0 deg
     - 0.735
     - 20.6 to 8.4 GHz, 24.9 deg, 0.703
     - 5.61, 3.10, 0.38 mA
     - divides, 424.9 mV, code 0 (residual -7.5 deg)
   * - slow_devices_fast_passives_hot
     - 72.5 deg
     - 0.818
     - 21.2 to 10.9 GHz, 18.7 deg, 0.680
     - 5.36, 3.09, 0.40 mA
     - no lock, read at 42.0 GHz, code 0 (residual 5.9 deg)
   * - fast_devices_slow_passives_cold
     - 72.7 deg
     - 0.545
     - 21.9 to 8.6 GHz, 26.0 deg, 0.693
     - 5.73, 3.11, 0.37 mA
     - divides, 443.5 mV, code 0 (residual 2.2 deg), mixer 6.04 mA

The bias loop, the loop at rest (a0 at most 0.82 against the project's 0.9),
the follower and bias budgets and the bank (0 V across every open switch,
smallest step 0.61 or more) hold at every crossing. The follower current is
3.09 to 3.11 mA at every crossing, where the former sink reference gave 2.58
to 3.24 mA.

Misses
------

Three crossings miss a row, and each is listed in signoff/pending.

- At slow_devices_fast_passives_hot the -5 dBm run divides, with 242.1 mV of
  14 GHz fundamental, but its third harmonic is large enough that out_p -
  out_n crosses zero three times each half-period, and the waveform reader
  reads 42.0 GHz. The same shape stopped the 0 dBm runs at the slow corners
  with longer delay sections (design notes, the steered tail's mean current).
- At fast_devices_slow_passives_cold the mixer draws 6.04 mA at -5 dBm
  against the project's 6 mA, which CI holds at tt only (5.85 mA).
- 28 GHz takes code 0 at four crossings, as it does at CI's slow corners and
  tt, so code_margin_28g misses there too.
