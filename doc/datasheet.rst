SLATE datasheet
===============

SLATE is a regenerative (Miller) divide-by-two for the 28 GHz LO chain of a
millimetre-wave transceiver, built on IHP SG13G2. It takes a single-ended
input of 25 to 31 GHz from a 50 ohm source and gives a differential output at
half the input frequency into the input stage of a CML latch. Two mixer cells,
each steering a set current between the RF transistors and a dump path,
multiply the input by the fed-back output, a loop filter and emitter followers
close the loop, and a 4-bit trim sets the filter pole so that the loop phase
is right at the corner and frequency in use. The chip does not search for the
code itself. A model of the loop phase (``slate/model.py``) picks it from
block runs at the corner, and the trim pins are set from outside.

Pins
----

The ports are those of the ``slate`` subcircuit in ``circuits/slate.sp``, in
this order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Driven by, or drives
   * - ``rf_in``
     - input
     - The RF input, 25 to 31 GHz, from a 50 ohm source. It is AC coupled
       inside SLATE, so no DC path is needed outside.
   * - ``out_p``, ``out_n``
     - output
     - The differential half-rate output from emitter followers, into the
       input pair of a CML latch (``benches/latch_input.sp`` is the load in
       every testbench). The polarity of a divider's output is arbitrary.
   * - ``trim0`` to ``trim3``
     - input
     - The filter trim code, ``trim3`` the MSB. Static logic levels, 0 V or
       vlogic, set from the model's code.
   * - ``iref``
     - input
     - The bias reference, 0.2 mA sourced into the pin.
   * - ``vcc_mix``
     - supply
     - The mixer cells, 2.5 V.
   * - ``vcc_buf``
     - supply
     - The emitter followers, 2.5 V.
   * - ``vcc_bias``
     - supply
     - The bias block and its beta-helper loop, 2.5 V.
   * - ``gnd``
     - ground
     - Common ground of every block.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply (``vcc_mix``, ``vcc_buf``, ``vcc_bias``)
     - 2.375
     - 2.5
     - 2.625
     - V
   * - Ambient temperature
     - -40
     - 27
     - 85
     - C
   * - Input frequency, from 50 ohm
     - 25
     - 28
     - 31
     - GHz
   * - Input level, into a 50 ohm match
     - -8
     - -5
     - 0
     - dBm
   * - Trim logic high level (vlogic)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Reference current into ``iref``
     -
     - 0.2
     -
     - mA

Every figure is taken at 0.2 mA into ``iref``, and no range is characterised.
The mixer's tail current and the follower current both follow iref, so the
output swing falls with it. The slow_hot swing stands 35.6 mV above its 300 mV
limit at 0.2 mA (whole run on b678e98), so a reference below 0.2 mA can take
it under the limit.

The lowest input level is the specification's minimum-input limit, and 0 dBm
is the level at which it asks for lock. The trim code is whatever the model
picks for the corner and input frequency. At 28 GHz it picked code 0 at tt,
slow_cold and slow_hot and code 7 at fast_cold in the whole run on b678e98
(README, Results). Note that code 0 leaves no spare code below it, which is the miss of
``code_margin_28g``. The model leaves out the codes at which the loop's return
at 3 f_out would regenerate the output's third harmonic, which at code 0 made
out_p - out_n cross zero three times each half-period at tt from 29.5 to
30.25 GHz (design notes, the output crossed zero three times near 30 GHz). At
tt it takes codes 2, 2, 2 and 1 at 29.5, 29.75, 30 and 30.25 GHz and code 1 from
30.35 to 30.7 GHz, and the row
band_30g_lock is met: at tt and fast_cold every 0.25 GHz step from 29.25 to
30.75 GHz locks at -5 and 0 dBm, and so does band_30g_fine_lock: at tt every
0.05 GHz step from 30.35 to 30.75 GHz locks at -5 dBm with a 0.25 ps largest
time step, which resolves the output's third harmonic (whole run on a79b948). Where the self loop has gain over one
under drive, the model keeps the loop's lead within 7 degrees, which moves the
code at fast_cold from 26.25 to 30 GHz and at slow_cold from 25 to 25.5 GHz
(design notes, the loop free-ran at fast_cold near 29.75 GHz). At fast_cold
it takes codes 3, 3, 2 and 1 at 29.25, 29.5, 29.75 and 30 GHz. The output is
not delivered everywhere in the stated conditions: at fast_cold the divider
does not divide at 31 GHz and 0 dBm (lock_31g_0dbm), which is listed in
``signoff/pending``.

The four corners that every figure below is taken at are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - vlogic
   * - tt
     - typical
     - 2.5 V
     - 27 C
     - 1.2 V
   * - slow_cold
     - slow, worst-case passives
     - 2.375 V
     - -40 C
     - 1.08 V
   * - slow_hot
     - slow, worst-case passives
     - 2.375 V
     - 85 C
     - 1.08 V
   * - fast_cold
     - fast, best-case passives
     - 2.625 V
     - -40 C
     - 1.32 V

Electrical characteristics
--------------------------

Every figure comes from one whole run of ``signoff run signoff/slate.toml``
and ``signoff run signoff/slate_core.toml`` (``bash .ci/run`` on a clean clone
of commit a79b948). Minimum and maximum are taken
over the four corners and name the corner. Typical is the tt figure. The view
says what was simulated: "extracted core" means that slate_mixer_cell and
slate_trim_bank were simulated as extracted from their layout and every other
cell as a schematic. A row that misses its limit is marked as a miss, from
signoff's own verdict, and ``signoff/pending`` gives its reason. signoff gives
no figure of a row at any corner when one corner's run gave none, so for such
a row the table takes the figures of the corners that completed from the
bench's own log and says at which corners the row is met, missed or failed.
lock_31g_0dbm is such a row: it locks at tt, slow_cold and slow_hot and fails
at fast_cold.

.. include:: electrical.rst

The additive noise row is an estimate. ngspice has no periodic noise
analysis, so it is the ``.noise`` density of out_p - out_n near 14 GHz with
the loop at its operating point and no input, set against the carrier of a
12 ns run at 28 GHz and -5 dBm, with half of the noise counted as phase noise.
Noise that the switching folds in from the harmonics is not in it.

The table below is the 0 dBm lock over the band at tt, from 25 to 31 GHz in
0.5 GHz steps at each frequency's own model code, with the largest V_CE and
V_BC of any npn13G2 in the 12 ns run and where and when it occurs, run by
``make sweeps`` as ``signoff sim studies/sweeps.toml band --corner tt
--samples 0`` on commit a79b948 (``doc/band_lock.csv``). All thirteen
frequencies lock. At 29 GHz a switch of cell 2 reaches a V_CE of 1.530 V at
the nominal supply, over the 1.5 V that the specification sets at the highest
supply, and no row holds that frequency. At 29.5 GHz, where the model now
takes code 2, it reaches 1.469 V. The 0 dBm
excursions that set V_CE and V_BC are described in the design notes
(revision 4).

.. include:: band_lock.rst

Curves
------

The curves are drawn by ``doc/curves.py`` from the CSV files beside it. Each
CSV starts with the commands that wrote it, and a level that did not lock or a
run that stopped or failed stays in it as a row. ``make sweeps``, after a
whole run (``make ci``), reruns the sweeps and redraws every curve. The curves
below come from ``make sweeps`` on commit a79b948, after that commit's whole run.

.. figure:: curve_min_input.png

   Minimum input level for lock against input frequency. Lines are the model
   at each corner, filled markers the extracted core's transistor searches,
   and open markers a level that is only a bound. The model's curves come
   from ``signoff sim studies/sweeps.toml model_curve --corner C --samples 0``
   at each corner (``make sweeps`` with its model curves only, ``make sweeps
   SWEEPS=``), and the transistors' points from the model benches at tt and
   the sensitivity search at every corner of the whole run (``bash .ci/run``)
   on commit a79b948 (``doc/min_input.csv``).

The model reads 0.84 to 1.81 dB below the transistors wherever both exist:
-11.90 against -10.09 dBm at 25 GHz and tt, -13.75 against -12.19 dBm at
28 GHz (the model bench; the sensitivity search gives -12.25), -13.00 against
-12.16 dBm at 31 GHz, and at 28 GHz -13.65 against -12.50 dBm at slow_cold,
-11.70 against -10.50 dBm at slow_hot and -13.45 against -12.50 dBm at
fast_cold. Over the band the model's worst corner is slow_hot, where its curve
runs from -12.60 dBm at 25 GHz to -9.80 dBm at 31 GHz. If the model read
1.20 dB low there as it does at 28 GHz, the transistors would need about
-8.6 dBm at 31 GHz and slow_hot. The specification holds the minimum input
at 28 GHz only, and no transistor search runs at slow_hot away from 28 GHz.
Each corner's curve takes its own code at each frequency, as the model picks
it (codes 8, 2, 0, 2 and 0 at tt from 25 to 31 GHz).

.. figure:: curve_output_power.png

   Differential output at 14 GHz against input level at 28 GHz, at the
   model's code, at tt and slow_hot. The smallest cycle peak is drawn where
   the divider locks, and the 14 GHz fundamental of out_p - out_n at every
   level that completed. From ``signoff sim studies/sweeps.toml power
   --corner tt --samples 0`` and the same at slow_hot (``doc/output_power.csv``).

At tt the divider locks from -12 to 0 dBm, with a smallest cycle peak of 161
to 573 mV and a fundamental of 120 to 409 mV. At -14 dBm the smallest cycle
peak is 115 mV. At slow_hot it locks from -10 to 0 dBm, with a smallest cycle
peak of 166 to 515 mV and a fundamental of 128 to 327 mV, and at -12 and -14
dBm the smallest cycle peak is 119 and 82 mV. The mean of out_p - out_n stays
within 0.3 mV of zero at every level. The output grows with the drive at every
level, because R_EE lets the cells' current rise with the input.

.. figure:: curve_output_period.png

   The last whole output period of a 12 ns run at 28 GHz and -5 dBm, tt,
   model's code, from a rising crossing of out_p - out_n. From ``signoff sim
   studies/sweeps.toml period --corner tt --samples 0``
   (``doc/output_period.csv``).

The period is 71.36 ps and its differential peaks are 411 and -412 mV. They
come from the narrow dips of out_n and out_p, so the smallest cycle peak
stands above the 14 GHz fundamental at this level.

.. figure:: curve_filter_poles.png

   Loop-filter pole f_F against trim code with the extracted trim bank, at
   every corner. From ``signoff sim signoff/slate.toml filter --corner C
   --samples 0`` at each corner (``doc/filter_poles.csv``).

At tt the pole falls from 21.6 GHz at code 0 to 9.53 GHz at code 15. Over the
four corners code 0 runs from 19.9 GHz (slow_hot) to 23.5 GHz (fast_cold) and
code 15 from 8.81 GHz (slow_cold) to 10.4 GHz (fast_cold).

.. figure:: slate_mixer_cell.png

   The drawn mixer cell, slate_mixer_cell: the switching pair above, mirrored
   about the common-emitter node, the row of four Q_R and four Q_D instances
   (Q_R Q_D Q_D Q_R twice) and R_EE below. From ``make layout`` and
   ``layout/plot.py``.

.. figure:: slate_trim_bank.png

   The drawn trim bank, slate_trim_bank: the n side and its mirror image, each
   switch under its capacitor's plate. From ``make layout`` and
   ``layout/plot.py``.

Note that the output carries a narrow crest spike on top of its 14 GHz wave,
so the smallest cycle peak can stand well above the fundamental. Both are
given wherever a swing is given.
