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
     - 1.999988 (slow_hot)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``lock_25g_0dbm``
     - 1.999999 (fast_cold)
     - 2.0
     - 2.000003 (slow_hot)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``lock_25g``
     - met
   * - ``lock_28g_0dbm``
     - 1.999984 (tt)
     - 1.999984
     - 1.999987 (slow_hot)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``lock_28g``
     - met
   * - ``min_input_28g``
     - -12.5 (fast_cold)
     - -12.25
     - -10.5 (slow_hot)
     - dBm
     - -8 or less
     - extracted core
     - ``sensitivity_28g``
     - met
   * - ``swing_28g``
     - 335.6 (slow_hot)
     - 408.9
     - 428.4 (fast_cold)
     - mV
     - 300 or more
     - extracted core
     - ``divide_28g``
     - met
   * - ``quiet``
     - 3.174 (fast_cold)
     - 3.7445
     - 4.1109 (slow_hot)
     - mV
     - 10 or less
     - extracted core
     - ``quiet``
     - met
   * - ``power_tt``
     -
     - 24.61
     -
     - mW
     - 55 or less
     - extracted core
     - ``lock_28g``
     - met
   * - ``budget_mixer``
     -
     - 5.541178
     -
     - mA
     - 6 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``budget_follower``
     -
     - 3.103067
     -
     - mA
     - 4 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``budget_bias``
     -
     - 0.3818755
     -
     - mA
     - 0.5 or less
     - schematic
     - ``quiescent``
     - met on the schematic
   * - ``vce_max`` (vdd=2.625)
     - 1.393 (slow_hot)
     - 1.473
     - 1.507 (slow_cold)
     - V
     - 1.5 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at slow_cold vdd=2.625)
   * - ``bias_loop``
     - 72.3 (tt)
     - 72.3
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
     - 1.999977 (tt)
     - 8 samples a corner
     - 2.000009 (tt)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``quiet_mismatch``
     - 3.5526 (fast_cold)
     - 8 samples a corner
     - 9.4708 (tt)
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
     - -151.2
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
     - 0.712 (fast_cold)
     - 0.7697
     - 0.7697 (tt)
     -
     - 0.9 or less
     - extracted core
     - ``loop_gain``
     - met
   * - ``vce_max_25g`` (vdd=2.625)
     - 1.397 (slow_hot)
     - 1.472
     - 1.482 (fast_cold)
     - V
     - 1.5 or less
     - extracted core
     - ``lock_25g``
     - met
   * - ``vce_max_31g`` (vdd=2.625)
     - 1.541 (slow_cold)
     - 1.596
     - 2.02 (fast_cold)
     - V
     - 1.5 or less
     - extracted core
     - ``lock_31g``
     - miss (worst at fast_cold vdd=2.625)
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
     - 0.389 (slow_hot)
     - 0.552
     - 0.743 (fast_cold)
     - V
     - 0.4 or less
     - extracted core
     - ``lock_25g``
     - miss (worst at fast_cold)
   * - ``vbc_max_28g``
     - 0.393 (tt)
     - 0.393
     - 0.723 (slow_cold)
     - V
     - 0.4 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at slow_cold)
   * - ``bias_loop_driven``
     - 55.5 (slow_hot)
     - 56.6
     - 60.4 (fast_cold)
     - deg
     - 45 or more
     - extracted core
     - ``bias_drive``
     - met
   * - ``v_tail_shift_28g``
     - 0.14 (fast_cold)
     - 1.05
     - 2.97 (slow_hot)
     - mV
     - 5 or less
     - extracted core
     - ``lock_28g``
     - met
   * - ``v_tail_shift_31g``
     - 0.15 (fast_cold)
     - 1.06
     - 3.0 (slow_hot)
     - mV
     - 5 or less
     - extracted core
     - ``lock_31g``
     - met
   * - ``vbc_max_31g``
     - 0.572 (slow_hot)
     - 0.745
     - 0.891 (fast_cold)
     - V
     - 0.4 or less
     - extracted core
     - ``lock_31g``
     - miss (worst at fast_cold)
   * - ``code_margin_28g``
     - 0.0 (slow_cold)
     - 0.0
     - 7.0 (fast_cold)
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
   * - ``code_margin_31g``
     - 0.0 (slow_cold)
     - 0.0
     - 2.0 (fast_cold)
     -
     - 1 or more
     - extracted core
     - ``lock_31g``
     - miss (worst at tt)
   * - ``if_cm_25g``
     - 31.9 (slow_hot)
     - 70.3
     - 110.8 (fast_cold)
     - mV
     - 30 or less
     - extracted core
     - ``lock_25g``
     - miss (worst at fast_cold)
   * - ``if_cm_28g``
     - 17.2 (tt)
     - 17.2
     - 44.2 (fast_cold)
     - mV
     - 30 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at fast_cold)
   * - ``if_cm_31g``
     - 21.4 (fast_cold)
     - 53.2
     - 73.8 (slow_cold)
     - mV
     - 30 or less
     - extracted core
     - ``lock_31g``
     - miss (worst at slow_cold)
   * - ``out_mean``
     - 0.1 (fast_cold)
     - 0.1
     - 0.1 (tt)
     - mV
     - 20 or less
     - extracted core
     - ``divide_28g``
     - met
   * - ``if_tap_pp_25g``
     - 708.1 (slow_hot)
     - 1008.1
     - 1353.1 (fast_cold)
     - mV
     - 650 or less
     - extracted core
     - ``lock_25g``
     - miss (worst at fast_cold)
   * - ``if_tap_pp_28g``
     - 885.5 (tt)
     - 885.5
     - 1162.3 (slow_cold)
     - mV
     - 650 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at slow_cold)
   * - ``if_tap_pp_31g``
     - 869.1 (slow_hot)
     - 1235.1
     - 1775.1 (fast_cold)
     - mV
     - 650 or less
     - extracted core
     - ``lock_31g``
     - miss (worst at fast_cold)
   * - ``lo_over_v_lo_25g``
     - 292.8 (tt)
     - 292.8
     - 309.7 (fast_cold)
     - mV
     - 200 or less
     - extracted core
     - ``lock_25g``
     - miss (worst at fast_cold)
   * - ``lo_over_v_lo_28g``
     - 307.4 (slow_hot)
     - 381.8
     - 406.7 (slow_cold)
     - mV
     - 200 or less
     - extracted core
     - ``lock_28g``
     - miss (worst at slow_cold)
   * - ``lo_over_v_lo_31g``
     - 448.0 (slow_hot)
     - 494.1
     - 657.5 (fast_cold)
     - mV
     - 200 or less
     - extracted core
     - ``lock_31g``
     - miss (worst at fast_cold)
   * - ``swing_mismatch``
     - 265.4 (slow_hot)
     - 16 samples a corner
     - 337.2 (slow_hot)
     - mV
     - 300 or more
     - extracted core
     - ``divide_28g``
     - miss (worst at slow_hot sample 1)
   * - ``quiet_mismatch_wide``
     - 3.6526 (tt)
     - 24 samples a corner
     - 12.5063 (tt)
     - mV
     - 10 or less
     - extracted core
     - ``quiet``
     - miss (worst at tt sample 22)
   * - ``band_30g_lock``
     - 0.0 (fast_cold)
     - 0.0
     - 0.0 (tt)
     -
     - 0 or less
     - extracted core
     - ``band_30g``
     - met
   * - ``band_30g_fine_lock``
     -
     - 0.0
     -
     -
     - 0 or less
     - extracted core
     - ``band_30g_fine``
     - met
   * - ``lock_31g_0dbm``
     - 1.999985 (tt)
     - 1.999985
     - 1.999991 (slow_hot)
     -
     - 1.9996 or more and 2.0004 or less
     - extracted core
     - ``lock_31g``
     - met at tt, slow_cold and slow_hot; fails at fast_cold, where it does not lock (output at 26.3677 GHz, not f_in/2 within 200 ppm, in 6-9 ns)
   * - ``mixer_cell_divides``
     - 1.999981 (slow_cold)
     - 1.999982
     - 1.999988 (slow_hot)
     -
     - 1.9996 or more and 2.0004 or less
     - layout
     - ``divide_28g``
     - met
   * - ``trim_bank_monotonic``
     - 0.5731 (slow_hot)
     - 0.6853
     - 0.6927 (fast_cold)
     -
     - 0.5 or more
     - layout
     - ``filter``
     - met

The benches ran in ``signoff run`` on their configurations, with these commands:

- ``band_30g`` in ``signoff/slate.toml``: ``python3 benches/divider.py band --fin 29.25e9 --fstop 30.75e9 --fstep 0.25e9 --levels=-5,0``
- ``band_30g_fine`` in ``signoff/slate.toml``: ``python3 benches/divider.py band --fin 30.35e9 --fstop 30.75e9 --fstep 0.05e9 --levels=-5 --max-step 0.25e-12``
- ``bias_drive`` in ``signoff/slate.toml``: ``python3 benches/divider.py bias_drive --fin 31e9 --dbm 0 --stop 8e-9``
- ``bias_loop`` in ``signoff/slate.toml``: ``python3 benches/loop.py bias_loop``
- ``divide_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py divide --fin 28e9 --dbm -5``
- ``divide_28g`` in ``signoff/slate_core.toml``: ``python3 benches/divider.py divide --fin 28e9 --dbm -5``
- ``filter`` in ``signoff/slate.toml``: ``python3 benches/loop.py filter``
- ``filter`` in ``signoff/slate_core.toml``: ``python3 benches/loop.py filter``
- ``lock_25g`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock --fin 25e9 --dbm 0 --stress``
- ``lock_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock --fin 28e9 --dbm 0 --stress``
- ``lock_31g`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock --fin 31e9 --dbm 0 --stress``
- ``lock_range`` in ``signoff/slate.toml``: ``python3 benches/divider.py lock_range --fin 28e9 --dbm 0``
- ``loop_gain`` in ``signoff/slate.toml``: ``python3 benches/loop.py loop_gain``
- ``model_25g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 25e9``
- ``model_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 28e9``
- ``model_31g`` in ``signoff/slate.toml``: ``python3 benches/divider.py model --fin 31e9``
- ``noise`` in ``signoff/slate.toml``: ``python3 benches/noise.py``
- ``quiescent`` in ``signoff/slate.toml``: ``benches/quiescent.sp``
- ``quiet`` in ``signoff/slate.toml``: ``python3 benches/divider.py quiet``
- ``sensitivity_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py sensitivity --fin 28e9``
