.. Written by doc/electrical_table.py from build/signoff/slate/spec/values.csv and build/signoff/slate_core/spec/values.csv; regenerate it rather than edit it.

.. list-table:: Electrical characteristics over tt, slow_cold, slow_hot and fast_cold
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
     - Bench
     - Status
   * - ``divide_tt``
     -
     - 2.000003
     -
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``divide_28g_m5dbm``
     - 1.999995 (slow_hot)
     - 2.000003
     - 2.000062 (fast_cold)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``min_input_28g``
     - -13.25 (slow_cold)
     - -12.0
     - -8.75 (slow_hot)
     - dBm
     - -8 or less
     - extracted core
     - ``sensitivity_28g``
     - met
   * - ``swing_28g``
     - 313.9 (fast_cold)
     - 491.4
     - 491.4 (tt)
     - mV
     - 300 or more
     - extracted core
     - ``divide_28g``
     - met
   * - ``quiet``
     - 2.548 (slow_hot)
     - 2.6832
     - 2.9303 (fast_cold)
     - mV
     - 10 or less
     - extracted core
     - ``quiet``
     - met
   * - ``power_tt``
     -
     - 24.52
     -
     - mW
     - 55 or less
     - extracted core
     - ``lock_28g``
     - met
   * - ``budget_mixer``
     -
     - 0.3248088
     -
     - mA
     - 6 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``budget_follower``
     -
     - 3.112153
     -
     - mA
     - 4 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``budget_bias``
     -
     - 0.4541451
     -
     - mA
     - 0.5 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``bias_loop``
     - 67.9 (slow_hot)
     - 70.0
     - 72.6 (fast_cold)
     - deg
     - 45 or more
     - schematic
     - ``bias_loop``
     - met on the schematic
   * - ``model_25g``
     -
     - 1.32
     -
     - dB
     - -3 or more and 3 or less
     - extracted core
     - ``model_25g``
     - met
   * - ``model_28g``
     -
     - 1.56
     -
     - dB
     - -3 or more and 3 or less
     - extracted core
     - ``model_28g``
     - met
   * - ``model_31g``
     -
     - 1.81
     -
     - dB
     - -3 or more and 3 or less
     - extracted core
     - ``model_31g``
     - met
   * - ``divide_mismatch``
     - 1.999995 (tt)
     - 8 samples a corner
     - 2.000016 (tt)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``quiet_mismatch``
     - 2.6428 (tt)
     - 8 samples a corner
     - 7.0622 (tt)
     - mV
     - 10 or less
     - extracted core
     - ``quiet``
     - met
   * - ``additive_noise``, an estimate
     -
     - -159.2
     -
     - dBc/Hz
     - -140 or less
     - extracted core
     - ``noise``
     - met (stretch)
   * - ``switch_vds``
     - 0.0 (fast_cold)
     - 0.0
     - 0.0 (tt)
     - V
     - 1.2 or less
     - extracted core
     - ``filter``
     - met
   * - ``loop_gain_a0``
     - 0.3962 (slow_hot)
     - 0.4619
     - 0.6208 (slow_cold)
     -
     - 0.9 or less
     - extracted core
     - ``loop_gain``
     - met
   * - ``vce_max_25g`` (vdd=2.625)
     - 1.648 (slow_hot)
     - 1.798
     - 2.005 (fast_cold)
     - V
     - 1.5 or less
     - extracted core
     - ``lock_25g``
     - miss (worst at fast_cold vdd=2.625)
   * - ``mixer_ma``
     -
     - 2.864
     -
     - mA
     - 6 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``code_margin_28g``
     - 0.0 (slow_cold)
     - 0.0
     - 7.0 (fast_cold)
     -
     - 1 or more
     - extracted core
     - ``divide_28g``
     - miss (worst at tt)
   * - ``lock_25g_0dbm``
     -
     - no figure
     -
     -
     - 1.9996 or more and 2.0004 or less
     -
     - ``lock_25g``
     - not measured
   * - ``lock_28g_0dbm``
     -
     - no figure
     -
     -
     - 1.9996 or more and 2.0004 or less
     -
     - ``lock_28g``
     - not measured
   * - ``lock_31g_0dbm``
     -
     - no figure
     -
     -
     - 1.9996 or more and 2.0004 or less
     -
     - ``lock_31g``
     - not measured
   * - ``vce_max``
     -
     - no figure
     -
     - V
     - 1.5 or less
     -
     - ``lock_28g``
     - not measured
   * - ``lock_range``
     -
     - no figure
     -
     - %
     - 15 or more
     -
     - ``lock_range``
     - not measured (stretch)
   * - ``vce_max_31g``
     -
     - no figure
     -
     - V
     - 1.5 or less
     -
     - ``lock_31g``
     - not measured
   * - ``vbc_max_25g``
     -
     - no figure
     -
     - V
     - 0.4 or less
     -
     - ``lock_25g``
     - not measured
   * - ``vbc_max_28g``
     -
     - no figure
     -
     - V
     - 0.4 or less
     -
     - ``lock_28g``
     - not measured
   * - ``bias_loop_driven``
     -
     - no figure
     -
     - deg
     - 45 or more
     -
     - ``bias_drive``
     - not measured
   * - ``v_tail_shift_28g``
     -
     - no figure
     -
     - mV
     - 5 or less
     -
     - ``lock_28g``
     - not measured
   * - ``v_tail_shift_31g``
     -
     - no figure
     -
     - mV
     - 5 or less
     -
     - ``lock_31g``
     - not measured
   * - ``vbc_max_31g``
     -
     - no figure
     -
     - V
     - 0.4 or less
     -
     - ``lock_31g``
     - not measured
   * - ``code_margin_25g``
     -
     - no figure
     -
     -
     - 1 or more
     -
     - ``lock_25g``
     - not measured
   * - ``code_margin_31g``
     -
     - no figure
     -
     -
     - 1 or more
     -
     - ``lock_31g``
     - not measured
   * - ``mixer_cell_divides``
     - 1.999995 (slow_hot)
     - 2.000003
     - 2.000062 (fast_cold)
     -
     - 1.9996 or more and 2.0004 or less
     - layout
     - ``divide_28g``
     - met
   * - ``trim_bank_monotonic``
     - 0.5835 (slow_hot)
     - 0.6855
     - 0.6926 (fast_cold)
     -
     - 0.5 or more
     - layout
     - ``filter``
     - met

The benches ran in ``signoff run`` on their configurations, with these commands:

- ``bias_loop`` in ``signoff/slate.toml``: ``python3 benches/loop.py bias_loop``
- ``divide_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py divide --fin 28e9 --dbm -5``
- ``divide_28g`` in ``signoff/slate_core.toml``: ``python3 benches/divider.py divide --fin 28e9 --dbm -5``
- ``filter`` in ``signoff/slate.toml``: ``python3 benches/loop.py filter``
- ``filter`` in ``signoff/slate_core.toml``: ``python3 benches/loop.py filter``
- ``lock_25g`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock --fin 25e9 --dbm 0 --stress``
- ``lock_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock --fin 28e9 --dbm 0 --stress``
- ``loop_gain`` in ``signoff/slate.toml``: ``python3 benches/loop.py loop_gain``
- ``model_25g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 25e9``
- ``model_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 28e9``
- ``model_31g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 31e9``
- ``noise`` in ``signoff/slate.toml``: ``python3 benches/noise.py``
- ``quiescent`` in ``signoff/slate.toml``: ``benches/quiescent.sp``
- ``quiet`` in ``signoff/slate.toml``: ``python3 benches/divider.py quiet``
- ``sensitivity_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py sensitivity --fin 28e9``
