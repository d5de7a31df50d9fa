Corner crossings
================

CI runs SLATE at tt and at three corners where process, supply and temperature
move together. The specification's ranges allow other combinations, and we
ran each block's shortest bench once at those, outside CI, with

.. code-block:: sh

   make crossings CROSSINGS="slow_cold fast_hot_low ss_bcs_hot"
   make crossings CROSSINGS="ff_wcs_cold slow_devices_fast_passives_hot fast_devices_slow_passives_cold"

on the design as it now stands (both cells extracted). The corners are in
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

The bias loop's margin is estimated from the step response of v_tail. The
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
     - 69.6 deg
     - 0.623
     - 20.7 to 8.8 GHz, 23.7 deg, 0.523
     - 0.32, 2.58, 0.41 mA
     - divides, 457 mV, code 0
   * - fast_hot_low
     - 66.3 deg
     - 0.358
     - 23.3 to 11.1 GHz, 20.5 deg, 0.514
     - 0.32, 3.21, 0.47 mA
     - divides, 281 mV, code 15 (residual 7.3 deg)
   * - ss_bcs_hot
     - 66.3 deg
     - 0.357
     - 23.1 to 11.4 GHz, 19.6 deg, 0.467
     - 0.32, 3.21, 0.47 mA
     - divides, 282 mV, code 15 (residual 8.0 deg)
   * - ff_wcs_cold
     - 69.8 deg
     - 0.639
     - 20.8 to 8.4 GHz, 25.2 deg, 0.660
     - 0.32, 3.07, 0.44 mA
     - divides, 503 mV, code 0
   * - slow_devices_fast_passives_hot
     - 66.7 deg
     - 0.333
     - 21.3 to 10.9 GHz, 18.7 deg, 0.517
     - 0.33, 2.92, 0.47 mA
     - no lock, 108 mV, code 12
   * - fast_devices_slow_passives_cold
     - 75.7 deg
     - 0.685
     - 22.2 to 8.6 GHz, 26.3 deg, 0.635
     - 0.32, 3.24, 0.44 mA
     - divides, 542 mV, code 5

The bias loop, the idle currents, the loop at rest (a0 at most 0.69 against the
project's 0.9) and the bank switches (0 V across every open switch) hold at
every crossing.

Misses
------

Three crossings miss a row, and each is listed in signoff/pending.

- Hot with fast passives the lines are short, so the loop needs more filter
  lag. At fast_hot_low and ss_bcs_hot 28 GHz takes end code 15 with 7 to 8
  degrees left over, and the swing is 281 mV against 300 mV. With slow npn
  devices as well (slow_devices_fast_passives_hot) the model picks code 12,
  where ``|H_F|`` is about 0.6, and the -5 dBm run does not lock (108 mV).
  Both were read here as the trim's span. Later runs at tt and fast_cold
  found two other causes: the drawn mixer cell broke the loop's symmetry at
  the upper codes, and the code nearest zero phase spent loop gain for no
  margin. The cell was redrawn and the model now picks the code of largest
  growth within the 15 degree budget (design notes). These crossings were
  not run again after either change.
- At ss_bcs_hot the bank's smallest step was 0.467 of the mean step against
  the 0.5 of trim_bank_monotonic. The switches are slowest there (ss MOS with
  fast passives). The LSB was the weak bit (design notes, the LSB's step at
  slow_hot); with its switch on two fingers, ``signoff sim
  crossings/slate_crossings.toml filter --corner ss_bcs_hot --samples 0`` gives
  0.611, with a span of 19.5 degrees (code 0 at 22.9 GHz, code 15 at 11.3
  GHz). Only the filter bench was run again at this crossing after the change;
  the other figures on this page are from the bank before it.
- 28 GHz takes code 0 or 15 at every crossing but fast_devices_slow_passives_cold,
  as it does at CI's extreme corners, so code_margin_28g misses there too.
