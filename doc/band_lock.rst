.. Written by doc/sweep_tables.py (make sweeps) from the output of these commands; regenerate it rather than edit it.
   signoff sim studies/sweeps.toml band --corner tt --samples 0

.. list-table:: 0 dBm lock and junction stress over the band
   :header-rows: 1

   * - Corner
     - f_in (GHz)
     - Code
     - Status
     - Ratio
     - V_CE max (V)
     - Device
     - V_BC max (V)
     - Device
     - Reason
   * - tt
     - 25
     - 8
     - locked
     - 2.000000
     - 1.364
     - switch1p at 0.647 ns
     - 0.552
     - switch2n at 11.619 ns
     -
   * - tt
     - 25.5
     - 6
     - locked
     - 1.999997
     - 1.373
     - switch1p at 0.635 ns
     - 0.514
     - switch2p at 0.843 ns
     -
   * - tt
     - 26
     - 4
     - locked
     - 2.000002
     - 1.355
     - switch1n at 0.661 ns
     - 0.478
     - switch2n at 0.865 ns
     -
   * - tt
     - 26.5
     - 2
     - locked
     - 1.999997
     - 1.348
     - dump1 at 11.909 ns
     - 0.448
     - switch2p at 0.887 ns
     -
   * - tt
     - 27
     - 0
     - locked
     - 2.000002
     - 1.353
     - sink_n at 0.848 ns
     - 0.404
     - switch2n at 0.795 ns
     -
   * - tt
     - 27.5
     - 0
     - locked
     - 1.999991
     - 1.362
     - sink_n at 0.833 ns
     - 0.413
     - switch2p at 0.818 ns
     -
   * - tt
     - 28
     - 0
     - locked
     - 1.999982
     - 1.426
     - switch2n at 0.734 ns
     - 0.390
     - switch2p at 0.944 ns
     -
   * - tt
     - 28.5
     - 0
     - locked
     - 1.999993
     - 1.469
     - switch2n at 0.757 ns
     - 0.456
     - switch2n at 0.785 ns
     -
   * - tt
     - 29
     - 0
     - locked
     - 2.000006
     - 1.534
     - switch2n at 0.813 ns
     - 0.659
     - switch2n at 0.773 ns
     -
   * - tt
     - 29.5
     - 0
     - locked
     - 2.000020
     - 1.689
     - switch2n at 1.344 ns
     - 0.724
     - switch2n at 0.761 ns
     -
   * - tt
     - 30
     - 0
     - stopped
     -
     -
     -
     -
     -
     - stopped at 8.35 ns on its time step (band_30.log)
   * - tt
     - 30.5
     - 0
     - locked
     - 1.999995
     - 1.460
     - rf2 at 0.841 ns
     - 0.757
     - switch2n at 0.771 ns
     -
   * - tt
     - 31
     - 0
     - locked
     - 1.999984
     - 1.488
     - rf2 at 0.763 ns
     - 0.745
     - switch2n at 0.760 ns
     -
