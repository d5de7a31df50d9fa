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
     - 1.367
     - switch1p at 0.647 ns
     - 0.552
     - switch2n at 11.619 ns
     -
   * - tt
     - 25.5
     - 6
     - locked
     - 1.999998
     - 1.375
     - switch1p at 0.635 ns
     - 0.516
     - switch2p at 0.843 ns
     -
   * - tt
     - 26
     - 4
     - locked
     - 2.000002
     - 1.358
     - switch1n at 0.661 ns
     - 0.480
     - switch2n at 0.865 ns
     -
   * - tt
     - 26.5
     - 2
     - locked
     - 1.999997
     - 1.348
     - dump1 at 11.909 ns
     - 0.450
     - switch2p at 0.886 ns
     -
   * - tt
     - 27
     - 0
     - locked
     - 2.000003
     - 1.348
     - dump1 at 11.985 ns
     - 0.410
     - switch2n at 0.795 ns
     -
   * - tt
     - 27.5
     - 0
     - locked
     - 1.999991
     - 1.359
     - switch2p at 0.710 ns
     - 0.417
     - switch2p at 0.818 ns
     -
   * - tt
     - 28
     - 0
     - locked
     - 1.999984
     - 1.431
     - switch2n at 0.734 ns
     - 0.393
     - switch2p at 0.944 ns
     -
   * - tt
     - 28.5
     - 0
     - locked
     - 1.999993
     - 1.471
     - switch2n at 0.757 ns
     - 0.467
     - switch2n at 0.785 ns
     -
   * - tt
     - 29
     - 0
     - locked
     - 2.000006
     - 1.530
     - switch2n at 0.813 ns
     - 0.667
     - switch2n at 0.773 ns
     -
   * - tt
     - 29.5
     - 2
     - locked
     - 2.000017
     - 1.469
     - switch2p at 1.242 ns
     - 0.710
     - switch2n at 11.880 ns
     -
   * - tt
     - 30
     - 2
     - locked
     - 2.000026
     - 1.436
     - switch2p at 0.823 ns
     - 0.746
     - switch2n at 0.883 ns
     -
   * - tt
     - 30.5
     - 1
     - locked
     - 1.999993
     - 1.466
     - rf2 at 0.775 ns
     - 0.753
     - switch2n at 0.771 ns
     -
   * - tt
     - 31
     - 0
     - locked
     - 1.999985
     - 1.492
     - rf2 at 0.763 ns
     - 0.745
     - switch2n at 0.760 ns
     -
