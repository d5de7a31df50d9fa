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
     - 1.999982
     -
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``divide_28g_m5dbm``
     - 1.999981 (slow_cold)
     - 1.999982
     - 1.999987 (slow_hot)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``lock_25g_0dbm``
     - 1.999999 (fast_cold)
     - 2.0
     - 2.000004 (slow_hot)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``lock_25g``
     - met
   * - ``lock_28g_0dbm``
     - 1.999982 (tt)
     - 1.999982
     - 1.999987 (fast_cold)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``lock_28g``
     - met
   * - ``min_input_28g``
     - -12.75 (fast_cold)
     - -12.25
     - -10.0 (slow_hot)
     - dBm
     - -8 or less
     - extracted core
     - ``sensitivity_28g``
     - met
   * - ``swing_28g``
     - 309.7 (slow_hot)
     - 408.5
     - 452.8 (fast_cold)
     - mV
     - 300 or more
     - extracted core
     - ``divide_28g``
     - met
   * - ``quiet``
     - 3.504 (slow_cold)
     - 3.7972
     - 3.8638 (slow_hot)
     - mV
     - 10 or less
     - extracted core
     - ``quiet``
     - met
   * - ``power_tt``
     -
     - 24.84
     -
     - mW
     - 55 or less
     - extracted core
     - ``lock_28g``
     - met
   * - ``budget_mixer``
     -
     - 5.541432
     -
     - mA
     - 6 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``budget_follower``
     -
     - 3.110771
     -
     - mA
     - 4 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``budget_bias``
     -
     - 0.4811376
     -
     - mA
     - 0.5 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``vce_max`` (vdd=2.625)
     - 1.473 (tt)
     - 1.473
     - 1.504 (slow_cold)
     - V
     - 1.5 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at slow_cold vdd=2.625)
   * - ``bias_loop``
     - 72.2 (tt)
     - 72.2
     - 73.0 (slow_cold)
     - deg
     - 45 or more
     - schematic
     - ``bias_loop``
     - met on the schematic
   * - ``model_25g``
     -
     - -1.81
     -
     - dB
     - -3 or more and 3 or less
     - extracted core
     - ``model_25g``
     - met
   * - ``model_28g``
     -
     - -1.56
     -
     - dB
     - -3 or more and 3 or less
     - extracted core
     - ``model_28g``
     - met
   * - ``model_31g``
     -
     - -0.84
     -
     - dB
     - -3 or more and 3 or less
     - extracted core
     - ``model_31g``
     - met
   * - ``divide_mismatch``
     - 1.999968 (tt)
     - 8 samples a corner
     - 2.000016 (tt)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``quiet_mismatch``
     - 4.478 (fast_cold)
     - 8 samples a corner
     - 9.5146 (tt)
     - mV
     - 10 or less
     - extracted core
     - ``quiet``
     - met
   * - ``lock_range``
     -
     - 32.52
     -
     - %
     - 15 or more
     - extracted core
     - ``lock_range``
     - met (stretch)
   * - ``additive_noise``, an estimate
     -
     - -151.1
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
     - 0.7095 (slow_hot)
     - 0.7698
     - 0.7698 (tt)
     -
     - 0.9 or less
     - extracted core
     - ``loop_gain``
     - met
   * - ``vce_max_25g`` (vdd=2.625)
     - 1.422 (slow_cold)
     - 1.472
     - 1.486 (fast_cold)
     - V
     - 1.5 or less
     - extracted core
     - ``lock_25g``
     - met
   * - ``mixer_ma``
     -
     - 5.851
     -
     - mA
     - 6 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``vbc_max_25g``
     - 0.382 (slow_hot)
     - 0.552
     - 0.746 (fast_cold)
     - V
     - 0.4 or less
     - extracted core
     - ``lock_25g``
     - miss (worst at fast_cold)
   * - ``vbc_max_28g``
     - 0.39 (tt)
     - 0.39
     - 0.684 (slow_cold)
     - V
     - 0.4 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at slow_cold)
   * - ``bias_loop_driven``
     - 55.9 (slow_hot)
     - 58.2
     - 60.7 (slow_cold)
     - deg
     - 45 or more
     - extracted core
     - ``bias_drive``
     - met
   * - ``v_tail_shift_28g``
     - 0.48 (fast_cold)
     - 1.11
     - 2.87 (slow_hot)
     - mV
     - 5 or less
     - extracted core
     - ``lock_28g``
     - met
   * - ``code_margin_28g``
     - 0.0 (slow_cold)
     - 0.0
     - 6.0 (fast_cold)
     -
     - 1 or more
     - extracted core
     - ``divide_28g``
     - miss (worst at tt)
   * - ``code_margin_25g``
     - 0.0 (fast_cold)
     - 7.0
     - 7.0 (tt)
     -
     - 1 or more
     - extracted core
     - ``lock_25g``
     - miss (worst at slow_hot)
   * - ``if_cm_25g``
     - 32.7 (slow_hot)
     - 70.4
     - 107.9 (fast_cold)
     - mV
     - 30 or less
     - extracted core
     - ``lock_25g``
     - miss (worst at fast_cold)
   * - ``if_cm_28g``
     - 17.3 (tt)
     - 17.3
     - 41.9 (fast_cold)
     - mV
     - 30 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at fast_cold)
   * - ``out_mean``
     - 0.1 (fast_cold)
     - 0.1
     - 0.2 (slow_cold)
     - mV
     - 20 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``lock_31g_0dbm``
     -
     - no figure
     -
     -
     - 1.9996 or more and 2.0004 or less
     -
     - ``lock_31g``
     - not measured
   * - ``vce_max_31g``
     -
     - no figure
     -
     - V
     - 1.5 or less
     -
     - ``lock_31g``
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
   * - ``code_margin_31g``
     -
     - no figure
     -
     -
     - 1 or more
     -
     - ``lock_31g``
     - not measured
   * - ``if_cm_31g``
     -
     - no figure
     -
     - mV
     - 30 or less
     -
     - ``lock_31g``
     - not measured
   * - ``mixer_cell_divides``
     - 1.999981 (slow_cold)
     - 1.999982
     - 1.999987 (slow_hot)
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

- ``bias_drive`` in ``signoff/slate.toml``: ``python3 benches/divider.py bias_drive --fin 31e9 --dbm 0 --stop 8e-9``
- ``bias_loop`` in ``signoff/slate.toml``: ``python3 benches/loop.py bias_loop``
- ``divide_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py divide --fin 28e9 --dbm -5``
- ``divide_28g`` in ``signoff/slate_core.toml``: ``python3 benches/divider.py divide --fin 28e9 --dbm -5``
- ``filter`` in ``signoff/slate.toml``: ``python3 benches/loop.py filter``
- ``filter`` in ``signoff/slate_core.toml``: ``python3 benches/loop.py filter``
- ``lock_25g`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock --fin 25e9 --dbm 0 --stress``
- ``lock_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock --fin 28e9 --dbm 0 --stress``
- ``lock_range`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock_range --fin 28e9 --dbm 0``
- ``loop_gain`` in ``signoff/slate.toml``: ``python3 benches/loop.py loop_gain``
- ``model_25g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 25e9``
- ``model_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 28e9``
- ``model_31g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 31e9``
- ``noise`` in ``signoff/slate.toml``: ``python3 benches/noise.py``
- ``quiescent`` in ``signoff/slate.toml``: ``benches/quiescent.sp``
- ``quiet`` in ``signoff/slate.toml``: ``python3 benches/divider.py quiet``
- ``sensitivity_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py sensitivity --fin 28e9``
