Design notes
============

These notes keep the failures met while the first cut was brought up at the
typical corner, each with its cause and the fix. Figures are from ngspice runs
at tt unless a corner is named. S and P are the self and injected terms of the
driven open loop at the output frequency (the loop broken at the LO input, a
10 mV test tone at two phases), and the growth factor is
S cos D + sqrt(P^2 - S^2 sin^2 D) for a phase error D.

Operating point against the plan
--------------------------------

The first cut lands away from the plan in four places.

=========================  ====================  ==============================
Item                       Plan                  First cut
=========================  ====================  ==============================
Quiescent tail per cell    0.4 mA                0.1 mA
Total emitter resistance   8 to 10 ohm           8.6 ohm (re 3.6, R_E 5)
IF line                    100 ohm, matched      200 ohm, 685 ohm back end
LO delay line              four sections         three sections (12 ps)
Filter R_F                 150 ohm               40 ohm, bank of 7 to 56 fF
=========================  ====================  ==============================

The reasons are in the notes below. In short, under drive the pair's gain
saturates, so we buy driven gain with a higher IF impedance and pay for it in
quiet gain by idling the tail lower.

The first transient did not divide
----------------------------------

With the plan's sizes (0.4 mA a cell, 100 ohm IF line, mid code) the output
stayed at the noise floor for 12 ns at -5 dBm and at 0 dBm. The driven open
loop gave S = 0.55 and P = 0.37 at -23 degrees, a growth factor of 0.81.

Cause: the input drives the tails in class C. The mean current rises about
six times, but the pair's averaged transconductance rises only about twice,
because the current arrives in short pulses. S grew only from 1.13 to 1.19
between -5 and 0 dBm. The quiet loop gain, on the other hand, scales with the
idle current.

Fix: idle the tail at 0.1 mA a cell. That halved the quiet loop gain a0 and
cost 12% of S. Then raise the IF impedance (200 ohm line, back end 685 ohm)
and shrink the filter capacitance, which raises every gain. At code 8 the
growth factor is now 1.35, and a0 over all codes and corners is 0.45 at most.

Larger switching transistors lowered the driven gain
----------------------------------------------------

Nx = 8 switches (for a lower re) halved S at the IF (1.13 to 0.62), and Nx = 6
gave no gain over Nx = 4, only 9 degrees more lag. The larger bases load the
LO taps and the common-emitter node. The switches stay at Nx = 4.

A higher IF impedance alone did not raise the gain
--------------------------------------------------

Going from a 150 to a 200 ohm IF line raised the quiet LO-to-IF gain by only
11%. At 14 GHz the IF end's impedance was set by the filter capacitance, not
by Z0, so gain times bandwidth stayed fixed. The bank had to shrink with the
higher source impedance (units of 7, 14, 28 and 56 fF, minimum fixed cap)
before the gain rose. A lower R_F did not help by itself.

Four delay sections lagged too much under drive
-----------------------------------------------

With four sections the phase error was -7 degrees at code 0 and -24 degrees at
code 8, so only the end code could lock. Three sections centre 28 GHz at
code 8 to 9 at tt.

The 0 dBm transient stopped with "timestep too small"
-----------------------------------------------------

Two causes were found in turn. First, the CML latch load's npn tail saturated,
because the pair's emitters sit near 0.7 V, below the tail's base. The bench
load now has a resistor tail. Second, with R_E = 2.5 ohm the tail's peaks at
0 dBm pulled the common-emitter node P down to 0.12 V and both the tail and
the switches saturated. R_E = 10 ohm kept P above 0.7 V and the 0 dBm run at
tt completed, but the -5 dBm swing fell from 399 to 273 mV. R_E = 5 ohm gives
359 mV at -5 dBm and still locks at 0 dBm at tt and 2.5 V.

Still open: at 0 dBm the switches' V_BC reaches 0.8 V against the 0.4 V budget
and a tail's V_CE 1.97 V against 1.5 V, because the loop swing grows with the
drive (about 1.4 V peak differential at the IF). At 2.625 V and at most other
corners the 0 dBm run stops with "timestep too small" in a switching
transistor. Trapezoidal integration, reltol 1e-3 and a finer step did not get
past it, so the fix must limit the IF and LO swing. It is left for the corner
work.

The beta-helper loop rang
-------------------------

The first compensation (1.9 pF at the reference collector) gave 69% overshoot
of v_tail for a 2.5% iref step, about 13 degrees of margin. The helper's
emitter pole with the 1.9 pF tail decoupling sits near 90 MHz, below the
loop's crossover. A 1.7 kohm resistor in series with the compensation cap adds
a zero, and the overshoot falls to 4.8% (about 65 degrees).

The model's cell run disagreed with the whole mixer
---------------------------------------------------

The first model picked code 0 with a 38 degree error, while the direct open
loop showed code 8 at -5 degrees. The standalone cell testbench had left v_lo
without decoupling, so the tail pulses swung the LO common mode. We also
divided each run's output by the complex test phasor, which removed the
quarter turn twice and made P equal S even without drive. With v_lo decoupled,
the phasor fixed and S referred to the LO source, the model picks code 9 with
a 0.9 degree residual at tt. That is within about 8 degrees of the direct
measurement.

The waveform reader rejected a locked divider
---------------------------------------------

The first complementarity test asked the two outputs to correlate at -0.9 or
below. The divider's outputs carry about 85 mV of common-mode ripple at f_in on
top of 170 mV single-ended, which gave a correlation of -0.41. The reader now
projects each output onto out_p - out_n, which ignores ripple at f_in, and
asks each to carry at least a sixth of the differential signal.

signoff's netlist holds one cell
--------------------------------

For a command testbench, signoff's netlist holds only the bench's own cell,
in the view it judges (extracted, since both drawn cells have a layout key).
The decks take the other drawn cell from build/extracted, which ``make
extract`` writes with ``signoff extract`` from the GDS that ``make layout``
builds. They stop with an error if that file is missing, because falling back
to the schematic would hide the layout. Every bench prints one line for each
drawn cell, for example ``view slate_trim_bank: extracted
(build/extracted/slate_trim_bank.spice)``. The remaining leaves come from
circuits/. So CI runs ``make extract`` before any ``signoff run``.

The tail's mean grew with the drive
-----------------------------------

In the first cut the input drove the tails in class C with only 8.6 ohm in
the emitter, so the mean current, the IF's DC drop and the loop swing all grew
with the drive. The whole divider at 28 GHz (``benches/divider.py lock
--stress``, the model's code) drew 1.41, 2.78 and 8.13 mA from the mixer at
-8, -5 and 0 dBm at tt, and the swing went 152, 359 and then down to 199 mV,
because at 0 dBm the switches saturated (V_BC 0.81 V). Most 0 dBm runs stopped
with "timestep too small".

We split R_E. 5 ohm carries the RF current and sets the crest, and 50 ohm
under a 2.4 pF bypass carries only the mean, so the emitter's DC level rises
with the drive. The mean then grows roughly in proportion to the drive instead
of exponentially. Each reference transistor is Nx=5 with 88 ohm, 1.6 times the
tail's DC emitter resistance at 5/8 of its area, so a cell idles at 0.16 mA.
Alone, 100 ohm of DC resistance cut the -5 dBm mean to 1.37 mA and lost lock
(129 mV), and 50 ohm gave 214 mV. The drive at the tail bases had to rise as
well, so the RF line became a 100 ohm line fed through an L section from the
50 ohm source. That raises the tap voltages by 1.7 to 2.8 dB and keeps the
input return loss at 16 to 19 dB over 25 to 31 GHz at tt (an AC run of
slate_mixer from a 50 ohm source). A plain 100 ohm termination on the 50 ohm
line raised the second tap and lowered the first, since the reflection reaches
them a third of a turn apart, and gained nothing.

``make compare`` runs the first cut's tail, mirror and RF line against the
present ones, with everything else shared and every cell as a schematic, at
28 GHz with each candidate's own model code. The table gives the mixer's mean
current, the swing (or no lock), and the largest V_BC and V_CE of any
npn13G2.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - First cut
     - Passive mean limit and input match
   * - tt, -8 dBm
     - 1.40 mA, no lock (145 mV), 0 V, 1.37 V
     - 1.78 mA, 194 mV, 0.14 V, 1.39 V
   * - tt, -5 dBm
     - 2.78 mA, 346 mV, 0.49 V, 1.65 V
     - 2.89 mA, 339 mV, 0.63 V, 1.55 V
   * - tt, 0 dBm
     - 8.12 mA, 208 mV, 0.81 V, 1.97 V
     - stopped at 8.7 ns ("timestep too small")
   * - slow_hot, -8 dBm
     - 0.90 mA, no lock, 0 V, 1.29 V
     - 1.31 mA, no lock, 0 V, 1.30 V
   * - slow_hot, -5 dBm
     - 1.73 mA, 253 mV, 0.11 V, 1.43 V
     - 2.09 mA, 271 mV, 0.30 V, 1.38 V
   * - slow_hot, 0 dBm
     - stopped ("timestep too small")
     - 4.40 mA, 419 mV, 0.70 V, 1.56 V

The passive limit holds the 0 dBm mean at about half of the first cut's and
keeps the switches further from saturation, and the match gives the small
inputs their lock at tt. Neither candidate meets the V_BC and V_CE rows at
0 dBm, and the passive one still stops at tt, 0 dBm, with schematic cells.
The comparison uses the schematic bank, whose code 0 pole is higher than the
drawn one's, so its slow_hot swing is lower than with the extracted core.

The plan's other candidate, a loop from the IF common mode into v_tail, was
not built. The reason first written here, that the helper loop settles over
tens of ns so that such a loop would act too late for the 12 ns record, was
wrong: in bias_loop's records v_tail is within 5% of its final value 0.4 to
1.5 ns after the iref step at every corner. Whether an active loop holding the
0 dBm mean below the passive limit's 6.1 mA at tt would bring V_BC down has
not been tried. We also tried a diode-
connected npn13G2 on the end of the RF line, which conducts only at large
drive and lowers the line's DC level through a feed resistor. With its
emitter on a 0.2 to 0.6 V divider it never conducted (the SiGe V_be is higher
than we allowed for), and with its emitter grounded it drew its current
through v_tail, which the helper cannot source, and every run stopped in the
reference transistor. A series limiter in the emitter was ruled out in review.

At 0 dBm the crest, not the swing, sets V_BC
--------------------------------------------

With the mean bounded, V_BC at 0 dBm stayed near 0.75 V at tt. The IF taps
carried 28, 42 and 56 GHz components as large as the 14 GHz signal (0.16 to
0.36 V each), because the tail's crest current flows into roughly 100 ohm of
IF line, whose cut-off is near 80 GHz. The 28 GHz part is common mode. It
passes the filter and the followers and reaches the LO taps and the common-
emitter node P, which swung from 0.87 to 1.91 V. We tried, in turn, with the
whole divider at tt and 0 dBm:

#. An IF line with 10 ps sections (cut-off 32 GHz) at 200 ohm. The first cell
   improved (V_BC 0.24 V), but the second tap sat near a 28 GHz standing wave
   and V_BC stayed at 0.62 to 0.66 V. At 100 ohm it fell to 0.40 V, but the
   -5 dBm run no longer locked (125 mV).
#. A 150 ohm series resistor at the LO line's input, so that the switches see
   half the output. In hard switching the output does not depend on the LO
   amplitude, but the resistor and coupling cap moved the loop phase, and no
   run locked at the model's code.
#. Series LC traps tuned to 28 GHz, which load only the common mode, at the
   LO line's input and at the IF end. The LO trap broke lock and the IF trap
   still stopped at 0 dBm.

The V_BC rows and the V_CE rows at 0 dBm therefore stay open with these
figures. The crest can only come down with a tail that is not driven in
class C, which the idle current and a0 do not allow.

Runs stop through the self-heating network of a saturated switch
----------------------------------------------------------------

Every "timestep too small" met in this round named a switching transistor
while it was saturated. We reran one of them (fast_cold, 0 dBm, 2.625 V, which
stopped at 4.24 ns) with selft=0 on the switching pair only. It ran to the end
and locked (ratio 2.000122) with V_BC still at 0.84 V. So the stop goes
through the VBIC thermal network, whose time constant is about 5 ns (rth
3.26 K/mW and cth 1.6 pF at Nx=4), but only in saturation. The design keeps
the kit's self-heating, because the cause is the saturation, and the listed
V_BC rows are the fix.

Which of these runs stops changes with small changes elsewhere. After the
trim bank's LSB change (below), which moved no code at 25, 28 or 31 GHz, the
0 dBm runs of lock_25g at tt and slow_hot completed and locked where they had
stopped, and lock_31g at fast_cold (code 6) stopped at 5.47 ns where it had
locked. That stop did not move with 40 or 100 transient Newton steps (itl4)
or without the larger operating-point limit (itl1), so it is not the solver's
limits but the saturated switch. The lock rows at 0 dBm are listed as they
fall in each whole run.

A wider bank did not cover the trim's need
------------------------------------------

The trim must cover about 53 degrees of filter lag at 14 GHz over corners and
band, from 17 degrees at the slow corners and 31 GHz to 70 at fast_cold and
25 GHz (the model's block runs at each corner). With the loop opened at the LO
input, the model's phase is within 2 degrees at tt and 3.4 degrees at fast_cold
(see choosing the code for growth, below). A bank four times larger (14
to 112 fF, wider switches, R_F 12 ohm, no fixed cap) spanned 30 degrees at tt
on the schematic against the first cut's 27, and no more is possible with
sg13_lv switches. Their R_on C_off is about 0.43 ps at tt, so a switched unit
whose series resistance is a sixth of its reactance at 14 GHz has an on-to-off
capacitance ratio near 5, and the follower's input caps the pole ratio near
3.5. At equal lag the larger bank's ``|H_F|`` was no worse.

It sat lower in frequency, though. Drawn, its code 0 pole fell to 15.3 GHz at
tt, and centring its codes meant shortening the delay line by 3.5 ps, which
moved every corner to more filter lag. The -5 dBm swing fell to 186 mV at tt
and 158 mV at slow_hot, and fast_cold did not lock at code 15 (``signoff sim
signoff/slate.toml divide_28g``, extracted core). The slow corners need the
least lag, so the first cut's bank, whose poles sit higher, serves them
better. With it and the first cut's delay line, divide_28g gives 406 mV at tt
at code 2. The end codes at the corners' band edges remain and are listed
under code_margin.

The extracted bank loses the top of the trim
--------------------------------------------

When each unit was drawn as a column, with the capacitor on top, the switch
below it and the bleed resistor at the bottom, the four switch drains of one
side carried 17.4 fF of wiring, mostly to ground, which adds to the open
state. Code 0's pole at tt fell from 25.3 GHz on the schematic to 20.3 GHz
extracted (``signoff sim signoff/slate.toml filter``, with ``--schematic`` for
the schematic bank), while code 15 moved only from 10.0 to 9.5 GHz.

Each switch and the head of its bleed resistor now sit under the unit's own
bottom plate, and every drain strip goes straight up to the plate on a single
via stack. The sources are contacted over the lower half of each finger and the
drains over the upper half, so a drain strip no longer runs alongside two
grounded source strips. This brought the drain wiring down as follows (one
side, every extracted capacitance on the node):

=====  ======  ===========
Bit    Column  Under plate
=====  ======  ===========
trim0  3.0 fF  1.4 fF
trim1  3.5 fF  1.8 fF
trim2  4.5 fF  2.5 fF
trim3  6.4 fF  3.1 fF
=====  ======  ===========

Code 0 is now at 21.8 GHz and code 15 at 9.5 GHz, the span at tt went from 21.1
to 23.0 degrees and the smallest step from 0.53 to 0.59 LSB. Note that the
halved contacts add some diffusion resistance to every finger, which the
extraction leaves out.

The helper loop under drive
---------------------------

Design review T10 asked whether v_tail holds while the tails draw up to 26 uA
of base current at 0 dBm against the helper's 28 uA bleed. The lock benches
now print the largest shift of v_tail's 1 ns running mean from its operating
point over the 12 ns record. In the whole run it is 0.60 to 1.87 mV over the
0 dBm runs at 25, 28 and 31 GHz that completed, a dip near 2 to 2.5 ns, when
the drive has just come on, which recovers to 0.3 to 0.8 mV by the end; at
0.16 mA a cell a tail's idle share moves by about 4.6 uA per mV. The rows
v_tail_shift_28g and v_tail_shift_31g hold it at 5 mV.

For the loop's margin under drive, ``benches/divider.py bias_drive`` runs the
whole divider twice with the same noise, once with a 5% step of iref halfway
through an 8 ns record and once without, and reads the overshoot of the
difference of v_tail, averaged over each output period, as bias_loop does at
rest. At 31 GHz and 0 dBm it gives 73.3 degrees at tt, 63.1 at slow_cold and
71.7 at slow_hot (bias_loop at rest: 70.0, 69.6 and 67.9), so the larger
base current does not take the margin near the 45 degree limit. At fast_cold
that run stops at 5.47 ns, before the step, in a saturated switch (below). One
28 GHz run there, where the divider runs but does not lock at 0 dBm, gave 60.7
degrees (``signoff sim signoff/slate.toml bias_drive --corner fast_cold
--samples 0`` with the bench's command changed to ``--fin 28e9`` for that run
only); at 28 GHz the step run at slow_hot stopped at 7.02 ns, so the
bench stays at 31 GHz and fast_cold is listed under bias_loop_driven.

The LSB's step at slow_hot
--------------------------

trim_bank_monotonic read 0.472 at slow_hot with the bank above (0.592 at tt).
A least-squares fit of the 16 time constants to four bit weights gave the LSB
0.39 of bit 1 at slow_hot and 0.42 at tt, against 0.5, while bits 1 to 3 were
within 3% of binary. The LSB's switch was the only one-finger device: its one
drain strip carried the drain capacitance of bit 1's for half the width, and
its R_on C, at ss, 85 C and a 1.08 V gate, was large enough near 20 GHz (code
0) to cost the LSB most of its step there; the step grew from 0.45 to 1.55 of
the mean between code 0 and code 14.

A larger plate alone did not help: at 2.36 and 2.60 um (against 2.16) the LSB
steps at the top codes grew to 1.5 of the mean while the first step stayed
near 0.45 at slow_hot, because the plate's R_on C grew with it. The LSB now
takes bit 1's switch, two fingers on one shared drain strip, so its drain
capacitance is unchanged and its R_on halves, and its plate went to 2.10 um so
that it stays near half of bit 1 with the stronger switch (2.36 um made it
0.58 of bit 1 and left the odd steps at 0.41). ``signoff sim
signoff/slate_core.toml filter`` with the extracted bank:

=========  =====================  ===========================
Corner     min_step_lsb, before   min_step_lsb, LSB on 2 fingers
=========  =====================  ===========================
tt         0.592                  0.686
slow_cold  0.523                  0.676
slow_hot   0.472                  0.584
fast_cold  0.660                  0.693
=========  =====================  ===========================

The span moved by 0.2 degrees at most. The steps still grow with the code (0.67
to 1.37 of the mean at slow_hot), because every unit's R_on C matters more
where the pole is higher.

An operating point lost at slow_hot
-----------------------------------

With the LSB's plate at 2.18 um, the filter deck at slow_hot and code 0 stopped
with "Transient op failed, timestep too small": the default 100 Newton steps of
the operating point ran out, and in the gmin stepping that followed an
npn13G2's self-heating node went to NaN ("The temperature limiting function
received NaN") in the reference transistor. Any of 500 Newton steps, a skipped
first Newton pass, gmin 1e-15 or rshunt 1e12 gave the same pole (19.61 GHz), so
the point exists and the default path to it is marginal. Every deck now takes
``.options itl1=500`` from the common preamble; it changes no converged
solution.

Centring the codes
------------------

With the bank the trim has, no delay puts every corner and frequency on codes
1 to 14, so the delay line is set where the model's worst residual over the
four corners and 25, 28 and 31 GHz is smallest. We ran the model's own block
runs (``slate.blocks.characterise``) at each corner and frequency with both
cells extracted and shifted the delay by hand:

==================  ==============  ==================================
Delay line          Worst residual  Codes at 28 GHz (tt, slow, fast)
==================  ==============  ==================================
12 ps (first cut)   29 degrees      3, 0, 11
10.5 ps             20 degrees      7, 0, 15
10 ps               23 degrees      9, 0, 15
==================  ==============  ==================================

The line is now three 3.5 ps sections. The slow corners stay at code 0 at 28
GHz either way, so their swing does not change, and 31 GHz at the slow corners
improves from -29 to -21 degrees, where the 0 dBm runs now lock. fast_cold
moved to code 15 at 28 GHz, where the swing was 179 mV and the sensitivity
-5.00 dBm. The cause there turned out to be the drawn cell and the choice of
code, not the trim's span (the sections after the next). A lower R_F (28 ohm
against 40) moved code 0 only from 20.3 to 21.9 GHz at tt, and drawing the
switches under their plates, described above, was worth about as much, so
both widen the top of the trim by a code at most.

The model's code against the transistors
----------------------------------------

The trim's misses at fast_cold were read as the bank running out: the model
picks end code 15 at 28 GHz there with 4 degrees left over. Runs with other
codes say otherwise. We took the sensitivity search's own decks from the CI
run (``level_-6.50.sp``, ``level_-8.00.sp`` and ``level_-10.50.sp`` in
``build/signoff/slate/spec/sensitivity_28g/CORNER/``: extracted core, 14 ns,
the same noise), changed only the VT lines of the trim pins, ran each copy
with ``ngspice -b`` and judged it with ``slate.measure.lock``:

=========  =========  ==========================================
Corner     Level      Code: result (smallest cycle peak)
=========  =========  ==========================================
fast_cold  -6.5 dBm   0: locked, 407 mV; 3: locked, 304 mV;
                      5: locked, 237 mV; 7: no lock; 9: 131 mV;
                      11: 94 mV; 13: 64 mV; 14: 49 mV;
                      15 (the model's): 41 mV
fast_cold  -8.0 dBm   3: locked, 329 mV
tt         -10.5 dBm  2: locked, 191 mV; 5: locked, 157 mV;
                      8 (the model's): 119 mV; 12: 77 mV
=========  =========  ==========================================

At both corners the lower codes win. We first read this as an error in the
model's phase, with the delay line centred on it too long. The runs in the
next two sections show two other causes. At fast_cold the drawn mixer cell
broke the loop's symmetry at the higher codes, and at tt the lower codes win on
loop gain, not on phase. These runs were made by hand with changed trim pins,
and no bench or row was changed by them.

The drawn mixer cell broke its own symmetry
-------------------------------------------

In the fast_cold runs above, the differential output carries a mean that grows
with the code, from 65 mV at code 0 to 187 mV at code 14, and a common-mode
tone at f_out comes with it. The smallest cycle peak falls under 150 mV because
of that mean, not because the tone is small (code 9 swings 716 mV peak to
peak). The same decks with the schematic mixer cell lock at codes 7 and 15
(429 and 345 mV) with no mean, so the cause is in the extraction.

We opened the loop at the LO input, driving the mixer from two sources and
loading the follower with the latch and a second mixer. These open-loop runs,
here and in the next section, were decks written by hand around
``slate.spice.preamble`` at the CI corner headers, with both cells from
``build/extracted``, and judged by reading the phasors and means of their
waveforms; they are not benches of the project. At fast_cold, -6.5 dBm
and code 7, with a 300 mV LO in quadrature with the input, the mean of the IF
difference is -124 mV with the extracted cell, 0 mV with the schematic cell and
0 mV with the extracted cell stripped of its wiring capacitance. Removing one
capacitor at a time showed that the total on the common-emitter node p decides
it. Without the 6.4 fF from p to the tail's emitter the mean is -5 mV, without
the 4.2 fF from p to ground -31 mV, and without the 2.1 fF from each collector
to p -41 mV. Evening out the small differences between the two sides changed
nothing, so this is a symmetric circuit leaving its symmetric solution, not a
mismatch. In the closed loop it grows out of the locked state: at code 15 the
output's mean is 5, 33, 116 and 155 mV in successive 1.5 ns windows, and then
it settles.

The first drawing stacked the tail's collector to Metal3 along its whole 15
um, beside the emitter's stack, and stacked both switch emitters along their
bars. The collector now rises on Metal1 clear of the emitter and reaches
Metal3 on one 3 um stack, the switches' emitters are joined at their inner ends
only, and their collectors leave on Metal1 and change to Metal2 above the
devices. The wiring on p falls from 16.1 to 8.1 fF. An intermediate drawing
with 9.3 fF on p already took the open-loop mean from -124 to -7 mV, and with
it code 3 at -6.5 dBm locks with 447 mV and a 4 mV mean (304 mV and 118 mV
before). With the final drawing, codes 7, 11 and 15 still settle with 77 to
158 mV of mean in the closed loop. In the closed loop at code 15, the schematic
cell with 8 fF added from p to ground still locks with no mean, and so does the
drawn cell stripped of every capacitance but those on p. p's capacitances
together with the tail emitter's, or together with those of the IF and LO ports
to ground, break it again. No one capacitance is the cause, and the schematic
may itself sit close to the edge. Base resistors
of 19 ohm in series with each switch, tried in a copy of the mixer, left 113
and 137 mV at codes 7 and 15, so they were not kept. Five more changes were
tried in copies of the mixer, each alone, at fast_cold, -6.5 dBm and code 15
(the search's -6.5 dBm deck from above, with the cell's and the mixer's
includes changed and nothing else), where the final drawing gives a 98.6 mV smallest peak and a 158 mV mean:

=====================================  ==================  =========
Change                                 Smallest peak       Mean
=====================================  ==================  =========
LO coupling capacitors halved          172 mV              117 mV
Base resistors of 50 ohm               157 mV              113 mV
v_lo decoupling halved                 64.6 mV             173 mV
v_tail decoupling halved               120 mV              141 mV
IF back termination 229 ohm (681)      244 mV              31 mV
=====================================  ==================  =========

Only the near-matched IF back termination helps much, and it costs the
backward wave's gain and moves the loop's phase. With it, ``signoff sim
signoff/slate.toml divide_28g`` gives 296.7 mV at slow_hot (code 0) against
the 300 mV row, and fast_cold moves to code 15 with 210.9 mV, so it was not
kept either. Most of the remaining 8 fF
is the PCells' own metal. On the drawn cell the upper codes at fast_cold
therefore stay unsafe, and the margin of the cell against this mode is an open
item of the design review.

Choosing the code for growth
----------------------------

With the loop opened at the LO input at tt and -10.5 dBm, and a 10 mV LO so
that the loop is small-signal, the phase at the model's code 8 is 1.4 degrees.
The model's phase was right there. Code 2 leaves 7 degrees, but the filter
passes 0.44 of the signal at code 2 against 0.36 at code 8, and the growth
(``slate.model.growth``) is 1.61 against 1.37. The divider follows the growth:
code 2 locks with 191 mV and code 8 does not. Near zero error the growth
hardly moves with the phase, while every code of lag costs about 3% of the loop
gain.

The model now picks, among the codes whose residual is within the 15 degree
budget, the one of largest growth, with the filter's single-pole magnitude at
f_out scaling S and P (the cell's figures at -5 dBm). If no code is within the
budget, it takes the code nearest zero as before. In practice this is the
lowest code within the budget, and when code 0 is outside it the residual sits
near the budget's edge. At 28 GHz, ``signoff sim signoff/slate.toml divide_28g
--corner CORNER --samples 0`` on the extracted core gives:

=========  ===========================  ===========================
Corner     Before: code, residual,      Now: code, residual,
           swing                        swing
=========  ===========================  ===========================
tt         8, -0.5 deg, 378 mV          0, 13.5 deg, 491 mV
slow_hot   0, -0.9 deg, 322 mV          0, -0.9 deg, 319 mV
fast_cold  15, 3.9 deg, 179 mV          8, 14.1 deg, 314 mV
=========  ===========================  ===========================

With this choice no fixed delay puts every corner on codes 1 to 14. The
residual at code 0 runs from -0.9 degrees at slow_hot to 27.3 degrees at
fast_cold (the model's figures at 28 GHz), 28 degrees apart, while codes 1 to
14 span about 20 degrees. Code 0 would have to be outside the budget at
slow_hot, and fast_cold would then be outside it at every code.

In the whole run that followed (``make ci``), min_input_28g reads -12.0,
-13.25, -8.75 and -13.0 dBm at tt, slow_cold, slow_hot and fast_cold, and the
swing 491, 453, 319 and 314 mV, so both rows are met at every corner. The
fast_cold output at code 8 still carries a mean of about 110 mV at -5 dBm,
from the symmetry break above. The 0 dBm runs moved with the codes, as runs
through a saturated switch do. 25 GHz now locks at slow_cold and stops at
slow_hot, 28 GHz no longer locks at slow_cold, and 28 GHz at fast_cold (code 8
instead of 15) stops at 2.57 ns, which takes away v_tail_shift_28g's figure
there. bias_loop_driven gained its fast_cold figure (70.8 degrees) and lost
slow_cold's. These rows are listed with their figures.

The followers' offset
---------------------

One tt mismatch sample read 10.9 mV without input, an 8.2 mV DC offset with
6.3 mV from the follower pair. The kit draws one area spread per npn13G2
instance whatever its Nx, so an Nx=4 follower matched no better than an Nx=1.
Each follower is now six Nx=1 devices and each sink two Nx=4 devices on one
emitter resistor. A DC run over 16 seeds at tt took the followers' share from
6.2 to 3.2 mV rms and out_p - out_n from 5.7 to 4.0 mV rms.

CPU time of one transient
-------------------------

One 12 ns divider transient took 80 to 140 s of CPU in a whole run of the previous round (100 to 217 s in the last one, with the search's concurrent rounds loading every core). The error control holds
the step near 0.25 ps once the input is on, so a maximum step of 1, 2 or 3 ps
made almost no difference to the number of time points (68,426 against
68,364), and 2 or 3 ps made the 0 dBm run at tt stop. Without any noise source
a run still needs 90% of the iterations. Holding the injected noise for 8 ps
instead of 4 ps, scaled to the .noise density at f_out, saves about 5% and
moves no figure by more than 2.4e-5 in ratio, 0.3 mV in swing or 2 mV in V_BC
(divide_28g and lock_28g at tt, seed 1, code 9). The quiet bench keeps 4 ps,
because its figure is a peak that includes the noise.

KLU, ngspice's other direct solver (``.options klu``), solved one 12 ns
divider transient at tt (divide_28g's deck, code 8) in 115 s of CPU against
130 s, and the two outputs agreed within 14 uV over the whole record. In the
next whole run, though, four runs stopped with "timestep too small" that had
completed before: a -5 dBm mismatch sample and a quiet mismatch sample at tt
(in an output follower, the quiet one with no input at all), lock_28g at
fast_cold and at slow_cold and 2.625 V. The quiet sample's deck, run again
without KLU and nothing else changed, completed. KLU is not used.

Two changes shorten the sensitivity search, the longest serial path:

- signoff starts the benches in the order of the rows of the specification's
  limits, so the search, whose row is sixth, started 7 to 8 minutes into the
  run behind divide_28g and lock_25g, and listing its bench first in the
  project's configuration changed nothing. Its levels now run in rounds of
  concurrent transients: -5 dBm with the middle of -14 to -5 dBm, then rounds
  of 2, 2 and 1 levels that split the bracket into equal parts, seven runs in
  four rounds against six runs in six, and a bracket of 0.25 dB below -5 dBm
  against 0.28. Each run is still one ngspice process with one thread.
- The sensitivity search ran 20 ns a level so that a slowly growing output
  near threshold would not read as locked (design review R6). In the 24 level
  runs of the last whole run before this change (all four corners, six levels
  each), the output's 2 ns envelope was within 2% of its final value by 4 ns at tt,
  slow_cold and slow_hot; at fast_cold, where the output beats between two
  tones, it moved until about 10 ns. Judged again from the same records
  truncated at 14 ns and at 12 ns (the measure's own lock test, windows before
  the new stop), every one of the 24 levels got the same verdict as at 20 ns,
  and the swing of the locked ones moved by 1.2 mV at most at tt and the slow
  corners (195 against 184 mV at fast_cold, -5 dBm). The search now runs 14 ns
  a level, which keeps 8 ns of build-up before the first window, and saves 30%
  of each run's CPU.

Additive noise estimate
-----------------------

The stretch row on additive phase noise is estimated by the noise testbench
(``benches/noise.py``). ngspice has no periodic noise analysis, so we run
.noise on the whole closed loop at its DC operating point with no input. The
latch load is on and the trim holds the model's code for 28 GHz. The density of
out_p - out_n is read at 14 GHz and at 14 GHz + 1 MHz. The carrier comes from
a 12 ns transient at 28 GHz and -5 dBm with the same code and injected noise as
the divide testbench. The run must lock, and its amplitude A is the peak of the
14 GHz component of out_p - out_n over the last 3 ns. Half of the additive noise
is counted as phase noise, so with S_v the single-sided density at the offset
(V^2/Hz) the figure is 10 log10((S_v / 2) / (A^2 / 2)). If the carrier does not
lock, the testbench prints the reason, gives no figure and exits with an error.

The figure is an estimate and probably an optimistic one. Around the operating
point the tails idle at 0.16 mA a cell, while under drive they run in class C,
and the switching pair folds noise from around the harmonics onto the output,
which .noise cannot see. Flicker noise that the carrier would carry up to a
1 MHz offset is missing too, so the density at 14 GHz + 1 MHz equals the one at
14 GHz to within 2e-6. How much the folding adds has not been found.

The figures below come from
``signoff sim signoff/slate.toml noise --corner tt --samples 0``, with the
mixer cell and the trim bank extracted. The row is judged at tt only.

=====================================  ==================================
Quantity                               tt
=====================================  ==================================
Model's code at 28 GHz                 0 (residual 13.5 degrees)
rppd density over sqrt(4kTR)           0.998
Density of out_p - out_n, 14 GHz       3.601 nV/rtHz
Density at 14 GHz + 1 MHz              3.601 nV/rtHz (1.297e-17 V^2/Hz)
Carrier A, 14 GHz peak                 328.8 mV (locked, ratio 2.000003)
additive_dbc_hz                        -159.2 dBc/Hz
=====================================  ==================================

The specification's limit is -140 dBc/Hz. The transient took 134.6 s of CPU and
each .noise run about 1 s.

Integration settings against CPU time
-------------------------------------

One 12 ns divider transient takes about 130 s of CPU at reltol 1e-4 with gear
integration, against a 60 s budget. We compared four looser settings and one
tighter one with the baseline on the CI's own decks: ``signoff sim
signoff/slate.toml divide_28g`` and ``lock_28g`` at tt and fast_cold
(``--samples 0``), each setting in a copy of the tree with the options of the
configuration's header, the divider transient and the cell runs changed
together. Twelve to fourteen runs shared the 8 cores, so the CPU times are
loaded ones, and they are given for the runs that reached 12 ns. A setting could be taken only if it moved no figure by more than
20 ppm in ratio, 5 mV in swing or 10 mV in V_BC and V_CE.

=================  ============  ===========  ==========  =================  ==========
Setting            divide, tt    divide,      lock, tt:   lock, tt, 2.625 V  CPU of one
                   (swing)       fast_cold    V_CE, V_BC  V_CE, V_BC         transient
=================  ============  ===========  ==========  =================  ==========
reltol 1e-4        491.4 mV      313.9 mV,    1.771,      1.869, 0.779 V     123 to
(as is)                          2.000062     0.787 V                        162 s
reltol 5e-5        490.2 mV      304.9 mV,    1.753,      1.853, 0.777 V     182 to
                                 2.000065     0.786 V                        237 s
trtol 20           493.6 mV      347.4 mV,    1.782,      1.884, 0.783 V     113 to
                                 2.000055     0.789 V                        145 s
reltol 3e-4        493.6 mV      350.2 mV,    1.790,      1.890, 0.783 V     91 to
                                 2.000067     0.789 V                        134 s
reltol 5e-4        495.1 mV      393.2 mV,    1.793,      1.893, 0.784 V     89 to
                                 2.000048     0.788 V                        121 s
reltol 1e-3        490.5 mV      499.0 mV,    1.783,      1.890, 0.777 V     58 to
                                 1.999920     0.780 V                        85 s
=================  ============  ===========  ==========  =================  ==========

Every looser setting moves V_CE of the 0 dBm run at tt by 11 to 24 mV and the
fast_cold swing by 33 to 185 mV, and reltol 1e-3 also moves the fast_cold ratio
by 71 ppm, so none is taken. The tighter setting moves the same figures by 16
to 18 mV and 9 mV, which says that these figures are not resolved to the
comparison's bounds at reltol 1e-4 either. Both come from runs that are not in
a clean steady state: at 0 dBm and tt the loop collapses into common mode and
its differential output is noise (design review W1), and at fast_cold the
output carries the drawn cell's mean, from which the smallest cycle peak is
taken (design review W3). The well-behaved figure, the swing at tt and -5 dBm,
moves by 2.2 mV or less under every setting. The lock_28g run at fast_cold
stops with "timestep too small" at 2.57 ns in the baseline, at 2.74 ns with
1e-3 and at 10.8 ns with 5e-4 and trtol 20, and completes with 3e-4, so which
of these runs completes depends on the integration settings as well.

The other candidates were already taken or give little: the injected noise is
held for 8 ps (the section above), and the divide bench saves two nodes and one
supply current. The transient budget stays listed in ``signoff/pending`` until
revision 3's bounded crest gives the error control smoother edges.

The model's minimum input
-------------------------

The model's minimum input at a frequency is the lowest level at which the
driven loop, at the code picked from the -5 dBm blocks, starts from noise and
holds an output whose cycle peak meets the lock criterion (150 mV). The loop
gain is equation 8 of the reference with all three of its terms: the self term,
the injected term and the injected current mixed with the LO's third harmonic.
The cell is driven at 11 levels from -20 to 0 dBm, each with an LO test tone at
six phases, which separates the three terms, and at four amplitudes (10, 50,
100 and 150 mV). A quiescent AC run of the whole loop, broken at the LO input,
divided by the lone cell's quiescent gain carries the cell's terms round the
loop. At 10 mV a gain above 1 means the loop starts. Going up in amplitude,
the pair compresses, and the loop settles where its gain falls to 1. The
output's crest comes from the cell's IF harmonics (1, 3 and 5) passed through
an AC run of the filter and follower at those frequencies, and the held peak is
the settled amplitude times that crest.

Three forms were compared with the transistors at tt, each with the bench's own
transistor search (``signoff sim signoff/slate.toml model_NNg --corner tt
--samples 0``, the search bracketed by the model's figure plus or minus 3.25
dB, 0.25 dB wide):

===============================================  =========  =========  =========
Model (and its figure, against the transistors)  25 GHz     28 GHz     31 GHz
===============================================  =========  =========  =========
Transistors (min_input, lowest locking level)    -9.12 dBm  -12.04     -11.35
Start-up: the cell at a 10 mV LO, two terms      not run    -15.13     not run
                                                            (-3.1 dB)
The cell at a 150 mV LO, three terms             -7.31      -9.27      -8.82
                                                 (+1.8 dB)  (+2.8 dB)  (+2.5 dB)
The held peak, with the output's crest           -7.80      -10.35     -9.70
                                                 (+1.3 dB)  (+1.7 dB)  (+1.7 dB)
===============================================  =========  =========  =========

The start-up form is optimistic because near its threshold the loop divides
with too little swing: at -14.05 dBm and 28 GHz the output locks in frequency
but its smallest cycle peak is 74 mV. Taking the LO at the criterion's 150 mV
is pessimistic because the output's crest lets the transistors reach 150 mV
with a smaller fundamental. At -12.52 dBm the output's fundamental is 101 mV,
its third harmonic 33 mV, and its cycle peak 133 mV. The third form models
that crest, and it is the one used. It still reads high by 1.3 to 1.7 dB, and
at 28 GHz it holds 101 mV at -12 dBm where the transistors hold 133 mV at
-12.52 dBm. The model's figures came from the bench's own functions run on the
tt header of the model_28g run, and the transistor figures from the three
benches run with the second form, whose brackets held the transistors' levels.

In the whole run that followed (``bash .ci/run`` on a clean clone), the model
benches found the transistors at -9.12, -11.91 and -11.51 dBm at 25, 28 and 31
GHz, so error_db is 1.32, 1.56 and 1.81 dB, all within the 3 dB rows. Their
brackets differ from the comparison's runs above, which is why 28 and 31 GHz
moved by 0.13 and 0.16 dB.

The code a line-delay error moves is printed by divide_28g as
delay_error_codes: equation 13 gives the pole shift for a 5% error in the
delay line's 3.5 ps section delay, each way, and the code nearest the shifted
pole is taken.

Side-by-side runs in one folder lost the resistor model
-------------------------------------------------------

One of the model's cell runs at 28 GHz and tt (``cell_2_150mv_-12``, with three
model runs and their searches sharing the machine) stopped with "Unable to
find definition of model xbias.xrc:res_rppd". The same deck ran at every other
level. Cause: every run rewrote the folder's ``.spiceinit``, which loads the
OSDI models, and the runs of one bench start side by side in one folder, so
an ngspice could read the file while another thread had just truncated it.
Fix: ``slate.spice.write_spiceinit`` leaves an identical file alone and
otherwise writes a spare file and renames it over the old one, so a reader
sees the whole file or the old one. The sensitivity search's concurrent
levels had the same exposure.

A stopped level read as a failed bench
--------------------------------------

The first ``make sweeps`` run at tt failed the power bench when its -2 dBm level
stopped with "timestep too small", although the bench counts such a level as
data. Cause: signoff reads an ngspice error line printed by a bench as the
bench's own failure, and the level's message quoted the error whole. The
sensitivity search and the model benches printed the same line for a stopped
level. Fix: ``divider.stop_reason`` gives only the stop time and the log's
name, and ``locks`` and the sweeps print that.

The model's curve printed no figure
-----------------------------------

The four model-curve runs of ``make sweeps`` wrote their CSV rows and exited
0, but signoff noted "no line 'name = number' was printed" for each. Cause:
the sweep bench printed its curve as text and its table as CSV, and signoff
asks every bench for at least one figure. Fix: the bench prints its counts
(frequencies and frequencies_held). The committed curve comes from the runs
before this fix, which wrote the same rows.

Revision 3: the steered tail
----------------------------

Revision 3 replaces each cell's driven tail with a current-steering pair. Q_R
(four Nx=1 instances, base on the RF tap, collector on P) and Q_D (four Nx=1
instances, base on v_off, collector on the v_dump rail) share the emitter node
e, which goes to ground through R_EE (111 ohm, e near 0.3 V). slate_bias sets
I_EE through a replica of one Q_D instance and a scaled R_EE with the beta
helper as before, makes v_tail a fixed Delta V below v_off, and gives Q_D's
collectors the v_dump rail, an emitter follower from vcc_mix. The RF line is a
matched 50 ohm line again, and each IF tap pair has a common-mode trap. The
notes below follow the order in which the problems were met. Unless a note
says otherwise, its figures come from ``signoff sim signoff/slate.toml BENCH
--corner CORNER --samples 0 --schematic`` on a copy of the working tree, at
the corner named.

The first build at tt divided at -5 dBm with a 305.5 mV swing (262.2 mV
fundamental) and 5.78 mA in the mixer, at code 0 with a residual of -8.6
degrees. A 50 ohm line with 120 pH sections and a 24 fF pad at each tap gave
a return loss near 20 dB from 25 to 31 GHz and 0.47 of the source voltage at
both taps (an AC run of slate_mixer at tt).

The loop phase moved with the new cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With three 3.5 ps delay sections, the residual at code 0 was -23 degrees at
both slow corners and 28 GHz and -39 to -41 degrees at 31 GHz, so every code
was past the 15 degree budget there and the slow_hot search read -6.0 dBm.
Cause: the trap capacitors and the new cell add lag on the IF side. Fix, in
steps as the IF changed (the phase of every code from the model's block runs
at each corner and frequency, 12 runs each time): LO coupling capacitors of
0.35 pF (see below) brought about 10 degrees of lead at 28 GHz, one delay
section came out, the IF line's inductors were doubled (10 degrees of lag) and
the shunt peaking of the IF load gave 7 degrees of lead. The line now has two
630 pH / 28 fF sections (8.4 ps), chosen for the slow_hot swing below. At 28 GHz the residual at code 0 is within
4 degrees of zero at both slow corners, and fast_cold takes a code near the top
of the bank.

The steered tail's mean current is lower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The swing at -5 dBm fell to 273.9 mV at tt and 212.8 mV at slow_hot, against
491 and 319 mV in the second cut, although the cell's S and P at -5 dBm were
higher than the second cut's (1.158 and 0.773 at tt against 0.993 and 0.669).
Cause: the steered pair passes I_EE to Q_R only over the part of the RF cycle
where the tap is Delta V above v_off, so Q_R's mean at -5 dBm is 0.87 to 1.19
mA a cell (the model's cell runs at slow_hot, tt and slow_cold) against about
1.43 mA from the second cut's class C tail, and the saturated swing follows
that mean times the loop's transimpedance. The quiescent return ratio at code
0 and tt (``slate.blocks.loop_scale`` times the cell's idle gain) was checked
for each change to the loop:

=======================================  ===============
Change (tt, code 0, 14 GHz)              Return ratio
=======================================  ===============
First build (27 fF traps, 800 pH IF)     0.67
Traps removed (for comparison only)      0.81
IF line inductors doubled                0.80
IF output load shunt-peaked, 2.4 nH      0.91
=======================================  ===============

Each gain step also raises a0 by the same factor, so Delta V was raised with
it to hold a0 (next note). The swing at slow_hot went from 212.8 mV (IF line
doubled) to 223.5 mV (Delta V balanced over the corners) and 258 mV (shunt
peaking, residual +9 degrees), and to 300.9 mV with 4 ps delay sections, which
took its residual to -4.8 degrees (``signoff sim ... divide_28g`` at the four
corners, schematic). On the extracted cell it read 288.2 mV at -8.0 degrees.
The smallest cycle peak, which swing_28g reads, depends on where the third
harmonic sits, so at slow_hot it rises as the residual goes negative while the
fundamental stays near 206 mV: 3.5 ps sections gave -0.9 degrees and 260.4 mV,
and 4.4 ps sections -13.6 degrees and 299.8 mV. With the peaking inductor at
2.7 nH (16% over no peaking, return ratio at tt and code 0) the extracted
slow_hot swing is 303.0 mV at -13.4 degrees, and 31 GHz at the slow corners
locked at -27 to -30 degrees with the 4.4 ps sections and 2.4 nH (lock_31g).
In the second whole run, though, lock_28g at 0 dBm read 42 GHz at both slow
corners with 4.4 ps sections. The output divided, with 287 mV at 14 GHz, but
its third harmonic was 151 mV, so the difference crossed zero three times
each half-period and the waveform reader, rightly for a latch that would
toggle on each crossing, did not call it locked. With 4.2 ps sections the
slow_hot swing at -5 dBm is 309.7 mV at -10.6 degrees, and lock_28g locks at
both slow corners at both supplies (runs on a copy with these sizes).

a0 is not held by a PTAT Delta V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Delta V equal to V_T ln 16 (two replica groups at a density ratio of
16), loop_gain read a0_max of 0.78 at tt, 1.00 at fast_cold, 1.36 at
slow_cold and 0.62 at slow_hot. Cause: a0 follows the idle current over V_T,
not the idle current, and it also has a part that does not scale with the idle
share. Two Delta V settings per corner give that part as about 0.40 at
slow_cold and 0.15 elsewhere, and the part that scales as 17 times the share at
slow_cold, 14 at fast_cold, 11 at tt and 9 at slow_hot. A Delta V of
V_T ln 8.2 plus 26 mV brought a0 to 0.65 to 0.95, still 0.95 at slow_cold.
Fix: Delta V is mostly a fixed drop, V_T ln 1.5 plus 66 to 75 mV, which reads
a0_max of 0.73 to 0.80 over the four corners in the current design. The fixed
drop is 20 uA from a sink on v_off in a resistor ahead of the v_tail
followers' bases, so v_tail keeps the followers' 1/gm (about 400 ohm at 64 uA)
and v_tail_shift reads 0.3 to 2.9 mV at 0 dBm. An earlier form with the
resistor in series with the followers' output gave 3.1 mV at slow_cold.

The reference saturated when Q_U's current grew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Q_U at 64 uA the operating point put the reference's collector at 0.44 V
and v_off at 1.37 V, and the self-heating model printed a NaN. Cause: Q_U
returns its current into v_off, and the beta helper, an emitter follower,
cannot sink it, while the 19 uA bleed could not either. Fix: the bleed takes
about 75 uA and Q_U now returns 43 uA, so the helper keeps 35 to 42 uA.
bias_loop reads 72.2 to 73.0 degrees over the four corners.

The input's start sagged v_lo and the LO line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold and 0 dBm the largest V_BC was Q_R's, 0.756 V, 0.12 ns after the
input started (``lock_28g``, its waveform read at every npn). At that instant
v_lo had dropped by 85 mV and the LO taps by up to 0.11 V, and P dipped to
0.75 V. Cause: when the input starts, the cells' mean current steps up, and the
IF's mean drop reaches out_p and out_n as a 0.19 V common-mode step. It passes
the 1 pF coupling capacitors into the LO line and shares charge with the 2 pF
on v_lo, whose generator recovers over nanoseconds. Fix: 0.35 pF coupling
capacitors and 5.4 pF on v_lo. v_lo now dips by 8 mV, while the LO line's
common mode still dips by 85 mV for about 0.1 ns. With the LO not yet built
up, both switches share Q_R's crest at that instant, so P sits 0.15 V lower
than once the loop runs, and Q_R's V_BC at the start stays the largest at the
slow corners (below).

The IF common-mode trap
~~~~~~~~~~~~~~~~~~~~~~~

Each tap pair has a 27 fF capacitor from each tap to a shared node, which
returns to ground through 640 pH with Q 15 at 28 GHz. The common mode at f_in
reads 16.9 to 42.3 mV at 28 GHz and 0 dBm over the corners, but 33 to 94 mV at
25 GHz and 26 to 64 mV at 31 GHz, against the 30 mV budget (lock_25g,
lock_28g and lock_31g at the four corners, runs made while the trap was
chosen). In the last whole run, on the extracted core, they read 17.3 to
41.9 mV at 28 GHz, 32.7 to 107.9 mV at 25 GHz and 53.2 to 74.1 mV at 31 GHz
where the runs complete. The trap's reactance rises by
about 0.21 times its characteristic impedance at the band edges, and 30 mV
there needs that impedance under about 55 ohm. Three forms were compared (an
AC run with a common-mode current at the taps of cell 1, and the return ratio
at tt and code 0):

===============================================  ====================  ============
Form                                             Tap voltage per amp   Return
                                                 at 25 / 28 / 31 GHz   ratio
===============================================  ====================  ============
27 fF, 640 pH (kept)                             33 / 8 / 21 ohm       0.91
56 fF, 300 pH                                    12 / 4 / 12 ohm       0.62 (1)
56 fF, 300 pH, 8 nH from tap to tap              12 / 4 / 12 ohm       0.78 (1)
===============================================  ====================  ============

(1) Before the shunt peaking, against 0.80 for the 27 fF trap at that time.

The inductor from the if_p tap to the if_n tap carries no common-mode
current, and for the differential signal it resonates part of the larger
capacitance. It took back the gain, but it widened the spread of the loop
phase over the band at tt from 36 to 49 degrees, so that 25 GHz at fast_cold
needed a residual of 44 degrees at end code 15, and the block runs at slow_hot
failed to find an operating point. One reviewer who had only the
specification and the changed plan read it and found the same dispersion by
hand (design review). The narrow trap is kept, and the if_cm rows at the band
edges are listed.

Headroom at 0 dBm
~~~~~~~~~~~~~~~~~

c was raised by 0.15 V (1.18 V at slow_cold, 1.42 V at tt and 2.625 V),
because Q_R's V_BC was the larger of the two at slow_cold. At slow_cold,
28 GHz and 0 dBm the largest V_BC went from 0.756 V (Q_R, at the input's
start) to 0.628 V with the higher c and the smaller LO coupling capacitors
together, and to 0.504 V with the IF line doubled and the delay line retuned,
at 2.375 V, and from 0.605 to 0.439 and 0.451 V at 2.625 V. Once the loop gain
rose further (shunt peaking), the 0 dBm IF swing grew with it. At the four
corners the largest V_BC is now the switches' of cell 2 once the loop runs (up
to 0.75 V, at 31 GHz and slow_cold), and Q_R's at the input's start (up to
0.67 V, at 25 GHz and slow_cold). The sum of the two grows with the 0 dBm swing,
which R_EE lets grow with the drive, so no c meets 0.4 V on both (design
review S1 and the revision's own review). In the last whole run vce_max at
2.625 V reads 1.473 to 1.504 V over the four corners at 28 GHz (1.504 V at
slow_cold), 1.422 to 1.486 V at 25 GHz, and 1.535 and 1.557 V at 31 GHz at
slow_cold and slow_hot. Lowering c to relieve the switches
lowers P with it and raises every switch's V_CE by as much, so 50 mV less c
would put vce_max near 1.54 V at fast_cold; that setting was not run. In the last
whole run the 31 GHz runs at fast_cold and at tt and 2.625 V stopped with
"timestep too small" in a switching transistor of cell 2 (at 9.29 and 6.70 ns),
where the same switches' V_BC reaches 0.75 V in the runs that complete; the
cause is the same 0 dBm swing, and no fix was found this round (listed).

The loop free-ran at the edge of the code budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first whole run of revision 3 (``bash .ci/run`` on a clean clone),
divide_28g at fast_cold and -5 dBm did not divide on the extracted core. The
model took code 4 with a residual of 14.8 degrees, the lowest code within the
15 degree budget, and the output carried 14.75 and 13.25 GHz, the loop's own
oscillation and its product with the input, 900 mV peak to peak. On the
schematic cell the same corner had taken code 7 (14.0 degrees) and divided.
Cause: with the steered tail S is 1.5 at fast_cold, and a residual at the
budget's edge leaves the loop's own frequency far enough from f_in/2 that it
does not pull in, although the residual is inside the window asin(P/S) of the
model. Fix: the budget is 10 degrees. The model then took code 8 (8.3
degrees), and the corner divided with a 418.2 mV swing
(``signoff sim signoff/slate.toml divide_28g --corner fast_cold --samples 0``
on a copy with the budget changed). The model's pytest cases that worked a
code by hand were reworked for the 10 degree budget.

The crossed-feedback fault no longer applied
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The last whole run of this round (``bash .ci/run`` on a clean clone) ended in
SIGNOFF FAIL on its fault check alone: ``crossed_lo_feedback.patch`` was
written against the top cell's old XMIX and XBIAS lines, and revision 3 gave
both new ports, so the patch did not apply. Fix: the patch swaps out_p and
out_n on the new XMIX line, and ``git apply --check`` passes on the tree. In
``signoff run signoff/slate.toml --only faults`` afterwards, both patched
copies failed divide_tt at tt with no ratio printed. The check's clean
reference run of the whole specification was stopped before it ended, so
signoff gave no verdict on the faults group then. The next whole run
(``bash .ci/run`` on a clean clone) passed the faults group, 2 of 2: both
patched copies fail divide_tt.

Integration settings on revision 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The earlier comparison (integration settings against CPU time) was left until
revision 3 gave steady 0 dBm runs, since at 0 dBm and tt the loop then sat in
common mode. Revision 3 locks there, so the comparison was run again with the
same bounds (20 ppm in ratio, 5 mV in swing, 10 mV in V_BC and V_CE) on the
same decks: ``signoff sim signoff/slate.toml divide_28g`` and ``lock_28g`` at
tt and fast_cold (``--samples 0``, extracted core), each setting in a copy of
the tree with reltol changed in the configuration's header, the divider
transient and the cell runs together. The eight runs of each setting shared
the 8 cores with the others, so the CPU times are loaded ones.

====================  ===========  ===========  ==============  ==============  ============
Setting               divide, tt   divide,      lock, tt:       lock, tt,       CPU of one
                      (swing)      fast_cold    V_CE, V_BC      2.625 V: V_CE,  transient
                                   (swing)                      V_BC
====================  ===========  ===========  ==============  ==============  ============
reltol 1e-4 (as is)   408.5 mV     452.8 mV     1.426, 0.390 V  1.473, 0.368 V  118 to 168 s
reltol 3e-4           412.3 mV     447.8 mV     1.444, 0.401 V  1.478, 0.380 V  80 to 123 s
reltol 5e-4           414.7 mV     446.3 mV     1.445, 0.438 V  1.477, 0.427 V  66 to 104 s
====================  ===========  ===========  ==============  ==============  ============

Every ratio stayed within 4 ppm of the baseline, if_cm_mv within 2.7 mV and
the fundamental of the output within 1.9 mV. But reltol 3e-4 moves V_CE at tt
by 18 mV and V_BC by 11 to 12 mV, and the fast_cold swing by 5.0 mV, and 5e-4
moves V_BC by 48 mV and the tt swing by 6.2 mV. The crest figures (V_CE, V_BC
and the smallest cycle peak) follow the time step at the crest, so neither
setting is taken, and transient_cpu stays listed: 27 to 44% of the CPU of a
transient would have been saved. These are the comparison's own runs, not a whole run.

The lock range's two sides run side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the last whole run the stretch lock range took 1465 s of wall time, the
longest bench, because its eleven 0 dBm transients (the centre, then five
bisection steps on each side) ran one after another. The two sides do not
depend on each other, so they now run side by side, and the centre runs beside
their first steps: the same eleven frequencies in five steps. A centre that
does not lock still ends the bench with no figure, and each side stops before
its next step. The search's pytest cases check that both edges come out of the
same eleven runs. In the next whole run (``bash .ci/run`` on a clean clone,
nothing else running) the bench took 738 s of wall time, read the same eleven
verdicts and the same 32.52%, and the whole run took 2753 s of wall time and
19,637 s of CPU, against 3726 s and 19,252 s in the run before it, which had
make crossings and the short sweeps beside it for about 20 minutes. The run
after it, on docs-only changes, took 836 s for the bench and 3002 s and
21,972 s of CPU in all, with every row's figure the same.

Revision 4: where the 0 dBm excursions come from
------------------------------------------------

Revision 4 is meant to make the loop hold its own amplitude at 0 dBm, so that
the switches stay out of saturation. This round measured where the
excursions come from and tried five of the revision's changes on copies of
the tree or in whole runs. None was kept: the circuit is revision 3's. A later
change of the IF load and v_lo (the IF load's DC path and v_lo, below) was not
kept either. The other three moved the slow_hot swing below its row, and the mean
cap is not yet stable at the cold corners. The figures below come from
``signoff sim signoff/slate.toml BENCH --corner CORNER --samples 0`` with the
extracted mixer cell, on a copy of the tree where a change is named.

The lock benches now print four more figures. if_tap_pp_mv is the largest
peak to peak of any IF tap from the input's start, lo_over_v_lo_mv the largest
excursion of an LO tap above v_lo, and qr_mean_ma Q_R's mean in each cell over
the last 3 ns. We take Q_R's mean from the branch currents of the IF line's
section inductors, because the trap capacitors carry no DC, so each cell's
current is the section current into its taps less the current out of them.
divide_28g prints the output's third harmonic and its phase against three
times the fundamental's. On revision 3 as landed, lock_31g at slow_cold reads:

=================================  ======================  ======================
Figure                             2.375 V                 2.625 V
=================================  ======================  ======================
if_tap_pp_mv                       1070.7 (in2)            1095.0 (in2)
lo_over_v_lo_mv                    496.1 (ln2, 0.83 ns)    514.9 (ln2, 0.83 ns)
qr_mean_ma, cell 1 and cell 2      1.492 and 1.572         1.498 and 1.576
the same, 1 to 2 ns after start    1.479 and 1.561         1.481 and 1.561
swing_fundamental_mv               338.0                   371.5
vce_max_v                          1.324 (rf2)             1.535 (rf2)
vbc_max_v                          0.741 (switch2p)        0.716 (switch2n)
=================================  ======================  ======================

Q_R's mean reaches its final value within 1 ns of the input's start, so a
cap on the mean must act that fast (plan, Operation). divide_28g at tt reads
a third harmonic of 114.3 mV at 54.2 degrees beside a 299.7 mV fundamental.

The harmonics in that run (slate.measure.harmonics over the last 6 ns, the
amplitude on each side, differential and common mode) show where the
excursions sit. Cell 2's taps carry nearly as much third harmonic (0.178 V)
and common mode at 2 f_in (0.176 V) as fundamental (0.239 V).

=============  =========  =========  =========  =========
Node pair      DM f_out   CM f_in    DM 3f_out  CM 2f_in
=============  =========  =========  =========  =========
IF tap 1       0.169 V    0.073 V    0.087 V    0.134 V
IF tap 2       0.239 V    0.055 V    0.178 V    0.176 V
filter node    0.292 V    0.076 V    0.054 V    0.033 V
output         0.169 V    0.112 V    0.034 V    0.038 V
LO tap 1       0.166 V    0.046 V    0.039 V    0.038 V
LO tap 2       0.183 V    0.117 V    0.042 V    0.170 V
=============  =========  =========  =========  =========

Two things follow. The followers pass only 0.58 of the filter node's
fundamental and add common mode at f_in, because they cut off on the falling edge (next
note). And the LO taps of cell 2 carry 0.17 V of common mode at 2 f_in that
the output does not, so it comes from the cell itself: the switches' base
charge at Q_R's crest flows into the LO line, whose common-mode impedance at
cell 2's taps is high at 56 to 62 GHz. The common-emitter node P follows the
higher LO tap less one V_be, so it bounces with it (0.93 to 1.63 V at cell 2).
At the instant of the largest V_BC (0.80 ns) the LO taps' common mode is
0.31 V above v_lo while the IF tap dips to 1.85 V.

The IF taps' impedances
~~~~~~~~~~~~~~~~~~~~~~~

``make taps`` runs ``benches/if_taps.py``: AC runs at the quiescent operating
point (no input, the loop broken at the LO input, code 0) that give each tap
pair's differential impedance at f_out and 3 f_out (+1 A into p, -1 A out of
n), its common-mode impedance at f_in and 2 f_in (0.5 A into each tap), and
the return ratio. They are small-signal figures at rest, not the 0 dBm state.
On the design as it stands (``make taps``, tt):

=====  ========  =============  ==============  ==============  ===============
f_in   Return    Tap 2, diff    Tap 2, diff     Tap 2, CM f_in  Tap 2, CM
       ratio     f_out          3 f_out                         2 f_in
=====  ========  =============  ==============  ==============  ===============
25     0.848     161 ohm        508 ohm         23.5 ohm        67.5 ohm
28     0.808     127 ohm        432 ohm         6.9 ohm         137.5 ohm
31     0.775     100 ohm        334 ohm         15.2 ohm        137.7 ohm
=====  ========  =============  ==============  ==============  ===============

Cell 1's taps read 212 to 270 ohm at 3 f_out. The same bench on 21 variants of
the IF side (one worker's runs at tt, each on a copy of slate_mixer) showed
that the load does not set cell 2's impedance at 3 f_out, the line does:

======================================  ==========  ============  ==============
IF side (at 25 / 28 / 31 GHz)           Return      Lead at       Tap 2, diff
                                        ratio, 28   f_out         3 f_out
======================================  ==========  ============  ==============
as built                                0.792       0             510/432/334
2.7 nH damped by 300 ohm                0.769       -2.8 deg      625/432/329
no peaking                              0.695       -4.5 deg      702/418/321
10 nH choke and 40 ohm, R_L 400 ohm     0.770       -3.0 deg      642/431/328
AC-coupled
line of 580/1160 pH, 16 fF traps with   0.833       +8.3 deg      168/257/362
990 pH, peaking kept
same with the choke, R_L 500 ohm        0.789       +5.2 deg      200/303/411
======================================  ==========  ============  ==============

Damping the peaking inductor, removing it or moving the DC path to a choke
each cost return ratio and leave tap 2's 3 f_out impedance where it is or
raise it. Only the faster line lowers it, and it does so at 25 and 28 GHz
but not at 31 GHz. The smaller trap capacitors raise the trap's common-mode
impedance by 1.55 times (8.0 to 12.6 ohm at 28 GHz).

The followers cut off on the falling edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold, 31 GHz and 0 dBm the followers' V_be falls to 0.675 V for about
10 ps of each period, while the filter node falls at 29 mV/ps. At 1.55 mA a
side the sink slews about 55 fF at that rate, and the output node, the latch
and the LO coupling present about that much. We tried the sinks' emitter
resistors at 4.9 um against 4 um (1.78 mA a side), which raised the slow_hot
swing at -5 dBm from 309.7 to 323.1 mV and the 0 dBm fundamental at slow_cold
and 31 GHz from 338 to 369 mV. The followers still cut off, for less time.
Three side effects followed, each met in turn:

* With the level shift widened to 2.3 um to hold its old drop, the sink's own
  V_CE at the input's start reached 1.507 V at slow_hot and 2.625 V
  (lock_28g). The level shift stays at 2 um, so its drop grows to about 0.36 V.
* The larger LO swing raised the switches' V_CE at the input's start to 1.509 V
  at slow_cold and 2.625 V, where vce_max already failed at 1.504 V. v_lo's R_1
  is now 4.6 um against 4.9 um, which lifts v_lo and c by about 15 mV (4.75 um
  left 1.501 V).
* In the whole run on those sizes (``bash .ci/run`` on a clean clone of
  a473749), vce_max was met at every corner, but bias_loop_driven had no figure
  at fast_cold: its 31 GHz, 0 dBm run stopped at 7.42 ns in a saturated switch
  of cell 2, inside its 8 ns record, where revision 3's stopped at 9.29 ns
  (lock_31g_0dbm, listed). With the sinks at 4.5 um (1.68 mA a side,
  budget_follower 3.36 mA) the run reaches 8 ns, and bias_drive reads
  61.0 degrees at fast_cold.

With the sinks 8% stronger and v_lo 15 mV higher, ``signoff sim`` on a copy,
one bench at a time, gave:

=================================  ==================  ==================
Run                                Revision 3          Sinks and v_lo
=================================  ==================  ==================
divide_28g, slow_hot: swing_mv     309.7               317.2
same, swing_fundamental_mv         207.5               213.7
lock_28g at 2.625 V: vce_max_v     1.473 to 1.504 V    1.465 to 1.489 V
lock_25g at 2.625 V: vce_max_v     1.422 to 1.486 V    1.407 to 1.481 V
lock_28g: vbc_max_v                0.39 to 0.68 V      0.41 to 0.71 V
bias_drive, fast_cold              60.4 deg            61.0 deg
budget_follower                    3.11 mA             3.36 mA
budget_bias                        0.481 mA            0.483 mA
=================================  ==================  ==================

The switches' V_BC rises with v_lo by about as much as their V_CE falls. But
the whole run on these sizes (``bash .ci/run`` on a clean clone of 27ad888)
met vce_max at every corner and lost bias_loop_driven at tt instead: the
31 GHz, 0 dBm run at tt stopped at 6.47 ns in a saturated switch of cell 2,
where revision 3's locks, and the fast_cold run completed without locking.
Which 31 GHz run stops moves with every small change (Headroom at 0 dBm), so
the sinks and v_lo were put back to revision 3's sizes, and vce_max stays
listed. The sinks wait for the excursions to come down. The figures in the next two notes
were taken with the 4.9 um sinks, on copies whose level shift was 2.3 or
2.45 um.

The slow_hot fundamental does not move
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan asks for 300 mV of fundamental at slow_hot and -5 dBm, 2.7 dB over
the 219.0 mV that the 4.9 um sinks gave, so that the swing row no longer rests on
the third harmonic. Six single changes, each on a copy of the tree with the
4.9 um sinks (level shift 2.3 um), moved it by 5% at most (divide_28g at slow_hot):

=============================================  ===========  ==========  ==========
Change                                         Fundamental  swing_mv    Third
=============================================  ===========  ==========  ==========
none (4.9 um sinks)                            219.0 mV     323.1 mV    103.9 mV
R_Y 10% shorter (Delta V about 6 mV less)      230.0 mV     342.2 mV    111.3 mV
IF back termination 1 kohm against 685 ohm     220.8 mV     324.4 mV    106.0 mV
R_F 25 ohm against 40 ohm                      222.3 mV     no lock     117.6 mV
LO coupling 0.5 pF against 0.35 pF             221.2 mV     328.9 mV    107.2 mV
sinks 1.95 mA a side                           225.1 mV     330.6 mV    106.1 mV
IF line of 1.0/2.0/1.0 nH (224 ohm)            230.5 mV     299.9 mV    65.1 mV
=============================================  ===========  ==========  ==========

With R_F at 25 ohm the third harmonic sat in phase with the fundamental
(9.9 degrees) and crossed zero three times a half-period, so the reader
rightly found no lock. The loop is deep in saturation at -5 dBm, and the
output follows Q_R's current at f_in more than the gain around the loop, so
no small change of the transimpedance brings the 2.7 dB. A shorter R_Y would
raise a0 with the idle share at every corner, not only at slow_hot.

A trap at 2 f_in on the LO taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LO taps' padding capacitors (about 10 fF each) were tied to a shared node
per tap pair with 330 pH to ground, a series resonance near 56 GHz for the
common mode. The differential load of the LO line is unchanged, because the
shared node is a virtual ground for it. lock_28g at slow_cold improved at both
supplies: V_BC 0.713 and 0.692 V to 0.603 and 0.560 V, V_CE 1.454 and 1.509 V
to 1.406 and 1.457 V, and lo_over_v_lo_mv 391 and 416 to 276 and 289. But at
31 GHz (2 f_in of 62 GHz, above the trap) lock_31g at slow_cold got worse:
V_CE 1.55 to 1.71 V at 2.625 V, V_BC 0.744 to 0.834 V and the IF taps'
peak to peak 1.07 to 1.58 V. divide_28g at slow_hot fell from 323.1 to
288.2 mV, again because the third harmonic moved (103.9 to 75.1 mV). Not taken.

v_lo as vcc_mix less a drop
~~~~~~~~~~~~~~~~~~~~~~~~~~~

One worker built v_lo as a shunt regulator in a copy of slate_bias: a
resistor from vcc_mix carries the drop, and a pair compares v_lo with a node
one V_be below vcc_mix, with a PTAT offset from a 4:1 area ratio, and drives a
sink on v_lo. The drop is 300 to 312 mV at every corner and supply (its own
decks of the whole divider with no input), within 1.2 mV from 2.375 to 2.625 V,
and it falls by 0.09 mV/K rather than rising. A 30 uA load moves v_lo by 4 to
9 mV, and the regulator loop has 53 to 66 degrees of margin with 5.4 pF. It
meets the Headroom windows for the resistive load (slow_cold 2.064 V at
2.375 V, fast_cold 2.323 V at 2.625 V), draws 86 uA more from vcc_mix and
frees about 0.1 mA of the bias budget. With today's 0 dBm excursions the
higher v_lo raised Q_R's V_CE at 2.625 V from 1.528 to 1.599 V at slow_cold
and from 1.626 to 1.701 V at fast_cold (lock_31g, on the faster IF line). The
windows assume the plan's 0.65 V taps and 0.2 V of LO excess, so the
regulator waits for the excursions to come down. Not taken.

The mean cap
~~~~~~~~~~~~

A first cut was built in a copy of slate_bias (one worker's runs). Two rppd of
40 kohm sense the IF's common-mode DC onto a decoupled node, which a diode and
a 7.5 uA sink drop 150 mV. The replica is 10 uA from a sink on v_off in a
resistor from vcc_mix, sized for 1.1 mA a cell in the IF's 162 ohm DC path
plus the same 150 mV. A pair with a 12 uA tail compares the two, and its
output drives, through a PMOS mirror and an expanding npn mirror, one sink
that pulls from the Delta V generator's drop node and one that pulls v_tail
directly. It adds 30 uA to the mixer's supply and moves Delta V at idle by
under 0.02 mV.

It lowers Q_R's mean, but it is neither fast nor stable enough yet:

* lock_31g at slow_cold and 0 dBm: Q_R's mean falls from about 1.7 to about
  1.3 mA a cell, the fundamental from 338 to 300 mV and the mixer's current
  from 6.43 to 6.18 mA, while Delta V rises from 78 to 130 to 150 mV and rings
  with a period near 4 ns. V_CE and V_BC do not move (1.536 and 0.737 V),
  because their largest values come 0.3 to 0.4 ns after the input's start.
* The cap acts 2 to 3 ns after the start, against the plan's 1 ns: the IF's DC
  settles in about 0.5 ns, the mirror chain wakes in 1 to 1.5 ns, and v_tail
  must then slew about 4 pF, the RF line's 1.35 pF coupling capacitor
  included.
* mean_cap (the loop's phase margin from a small step of the replica under
  drive) read 26.3 degrees at slow_cold and 65.3 at slow_hot. At fast_cold the
  31 GHz run no longer locks: it free-runs at 16.6 to 18.3 GHz.
* divide_28g at slow_hot fell from 309.7 to 305.2 mV (fundamental 206.7 mV),
  which the sense resistors' load on the IF may cause.
* The cap moves v_tail by 48 to 89 mV by design, so it cannot meet the
  v_tail_shift rows as they are written. Those rows were set for Q_R's base
  current against the Delta V generator, and they need to read the
  generator's error apart from the cap's intended shift before the cap lands.
* The PMOS mirror's output device holds 1.4 to 1.6 V from source to drain
  while the cap is off, over the sg13_lv rating.

Not taken. The lone cell's fixture in the model's block runs has 20 pF on
v_tail and a 2 ns record, so the cap would barely act there either.

The 31 GHz run at fast_cold free-runs at the model's code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lock_31g at fast_cold and 0 dBm stops with "timestep too small" at 9.288 ns in
switch2n of cell 2, with reltol 1e-4 as the benches run it. We ran the same
bench on a copy of the tree with reltol 3e-5 in the divider transient
(``signoff sim signoff/slate.toml lock_31g --corner fast_cold --samples 0``),
and the run completed without a lock. From the input's start the output runs
near 16.8 GHz rather than 15.5 GHz, with its third harmonic and a product near
45 GHz, and the reader finds the crossings of 26.03 GHz in 6 to 9 ns. That
run's excursions are the largest we have seen: 1849 mV of IF tap peak to peak,
708 mV of LO above v_lo, V_CE of 2.087 V (switch2n, 6.70 ns) and V_BC of
0.931 V. The stop at 9.288 ns is therefore this free-running loop's saturated
switch, not a lock that the simulator lost.

The model picks code 0 there (residual 3.3 degrees, lock window 43.9 degrees,
from its -5 dBm blocks). A second copy of ``benches/divider.py`` overrode the
model's code with a fixed one. Code 1 free-runs as code 0 does, and codes 2
and above lock:

======  ========  =====================  =========  =========  ===============
Code    reltol    swing_fundamental_mv   vce_max_v  vbc_max_v  if_tap_pp_mv
======  ========  =====================  =========  =========  ===============
0       3e-5      17.2 (no lock)         2.087      0.931      1848.9
1       1e-4      21.9 (no lock)         2.019      0.903      1785.6
2       1e-4      461.1                  1.725      0.830      1611.3
4       3e-5      464.5                  1.709      0.802      1564.8
4       1e-4      444.1                  1.693      0.813      1585.0
8       3e-5      410.6                  1.695      0.776      1528.4
8       1e-4      394.8                  1.701      0.786      1556.5
12      3e-5      361.5                  1.705      0.776      1491.0
======  ========  =====================  =========  =========  ===============

fast_cold is at 2.625 V, so these V_CE figures are vce_max_31g's. With
reltol 3e-5 the locked runs reach their largest values 0.2 to 0.46 ns after
the input's start, as at the other corners. With 1e-4 some come there and some
late in the record (V_BC of switch2n at 10.43 and 11.27 ns, V_CE of rf1 at
11.31 ns), so the time that the benches print is itself not resolved at 1e-4. So lock_31g_0dbm at fast_cold is a code
choice miss at 0 dBm (review X5) on top of the excursions: at 0 dBm the
loop's phase at code 0 is far enough from the model's -5 dBm figure that the
self term runs the loop at its own frequency. We did not change the pick in
this round. A pick off code 0 moves the code of every bench at every corner,
including slow_hot, where the swing row stands 9.7 mV above its limit at code
0 and the sensitivity was found at code 0, so it needs the corners run again
before it lands.

Off code 0 the slow_hot swing falls below its row. divide_28g at slow_hot,
with the code forced in the same copy, read 294.4 mV (fundamental 203.9 mV,
third harmonic 91.3 mV) at code 1 and 274.6 mV (195.6 and 82.9 mV) at code 2,
against 309.7 mV at the model's code 0. So the pick cannot simply leave code 0
at every corner while the slow_hot swing rests on code 0's loop gain (X4).

The 0 dBm lock over the band at tt (``make sweeps``, band:tt, in the
datasheet) locks at twelve of thirteen frequencies from 25 to 31 GHz. The
30 GHz run stopped at 8.35 ns in switch2n, at code 0, between 29.5 and
30.5 GHz runs that lock with V_BC of 0.724 and 0.757 V. V_CE at 2.5 V reaches
1.689 V at 29.5 GHz. The model takes code 0 from 27 GHz up, with its residual
at -12.0 degrees at 31 GHz, outside its 10 degree budget.

The pairs at 1e-4 and 3e-5 also show that reltol 1e-4 does not resolve the
0 dBm run to the run-time issue's bounds: V_CE moves by 6 and 16 mV, V_BC by
10 and 11 mV and the fundamental by 16 to 20 mV. Each forced-code transient
took 125 to 128 s of CPU at either setting.

The free-run at fast_cold and 31 GHz follows neither the level nor the phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mean cap was meant to help here, on the idea that the 0 dBm level raises
Q_R's mean and with it the self term S. The level alone does not explain it. We ran
``python3 benches/divider.py lock --fin 31e9 --dbm LEVEL --stress`` in the
environment that signoff gives lock_31g at fast_cold (2.625 V, extracted
cell). At -5 and -2 dBm the loop free-runs at code 0 as well, with 22.1 and
20.6 mV of fundamental at 15.5 GHz. At -5 dBm Q_R's mean is already 1.11 and
1.05 mA a cell, which is the plan's ceiling. Even so, a second cut of the
mean cap, on branch h-cap, which is not merged, made the 0 dBm run complete
and lock (``signoff sim signoff/slate.toml lock_31g --corner fast_cold
--samples 0`` on 5332d24, one helper's run: ratio 2.000026, V_CE 1.966 V,
V_BC 0.865 V). So the cap acts there through Delta V, not only through the
mean.

We then compared the model's loop phase with the transistors. A short script
outside the project called ``slate.blocks`` and ``slate.model`` in the same
environments. For each code it printed the phase of the whole loop's return
ratio at rest at f_out (``slate.blocks.return_fixture``, the fixture of the
loop_gain bench) beside the model's block sum at rest (equation 10 with the
lone cell at -40 dBm). At every corner and frequency we tried, the block sum
lags the whole loop:

=========  =====  ============  =============  =============
Corner     f_in   Code 0        Code 8         Code 15
=========  =====  ============  =============  =============
fast_cold  25     +7.8 deg      +10.9 deg      +14.3 deg
fast_cold  28     +9.5 deg      +11.3 deg      +13.5 deg
fast_cold  31     +9.1 deg      +7.8 deg       +7.7 deg
slow_hot   28     +11.7 deg     +10.4 deg      +12.1 deg
tt         31     +9.4 deg      +5.5 deg       +4.4 deg
=========  =====  ============  =============  =============

The loop_gain bench shows the same thing as frequency. At code 0 the whole
loop's zero-phase frequency at rest is 15.00, 14.00, 13.80 and 16.40 GHz at
tt, slow_cold, slow_hot and fast_cold. The model's self loop at rest crosses
zero at 14.03, 12.88, 12.72 and 15.60 GHz. The blocks are measured in
fixtures that load each other differently from the loop. The lines' deck
leaves the IF without the filter, and the filter is driven from 100 ohm a
side. The model's minimum input still meets its 3 dB row, so the bias has not
shown up there.

The bias does not explain the free-run, though. With the cell at -5 dBm the
whole loop's phase at fast_cold is about +20 degrees at 28 GHz and code 6,
which locks at -5 and 0 dBm. At 31 GHz it is about +12 degrees at code 0, which
free-runs at every level we ran, +10 at code 1, which free-runs at 0 dBm, and
+8 at code 2, which locks at 0 dBm. The cell's own
phase also leads by a further 3.4 to 7.1 degrees at the LO amplitudes the
locked loop holds (0.4 and 0.8 V), about equally at the three frequencies. So
no phase budget separates the locked runs from the free-running ones. The
31 GHz run differs in its loop gain. Code 0 has the largest quiescent a0 of
the codes at fast_cold (0.725, loop_gain bench), against 0.666 at code 6 and
0.566 at code 15, and the pick by largest growth takes exactly that code. Gain
alone does not decide it either: code 0 at tt has an a0 of 0.770 and locks at
31 GHz, but there the whole loop lags by about 3 degrees. We have not found a
rule in the model's terms that moves the fast_cold pick off codes 0 and 1 at
31 GHz while keeping code 0 at slow_hot and 28 GHz, where the swing needs it.
The model is unchanged, and lock_31g_0dbm stays listed.

The extracted cell has one instance a side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract`` merges the four parallel Q_R instances, and the four Q_D
instances, of the drawn mixer cell into one nx=4 device each
(build/extracted/slate_mixer_cell.spice). The kit draws one area spread per
instance whatever its Nx, so the extracted core draws one spread a side where
the schematic draws four, and quiet_mismatch on the extracted core reads the
idle share's spread about twice as wide as the drawn row gives. quiet_mismatch
is met all the same (4.53 to 9.47 mV at tt in the whole run on 6dd4930), but
swing_mismatch misses on it (the slow_hot swing and the quiet output with
mismatch, below). The figures are pessimistic, not
optimistic. A redraw with every npn13G2 of the cell at Nx=1 (the switching pair
as four instances a side, not kept) came out of the same extraction with all 16
instances apart. It is listed in signoff/pending.

The IF load's DC path and v_lo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review X6 put the largest V_CE and V_BC at 0 dBm down to the input's start, when
the cells' mean current steps up and the IF's DC drop reaches the LO line. We
measured how much of the excursion belongs to the start with short runs of the
whole divider (2 to 3 ns, the bench's own transient and noise from
``benches/divider.py`` on copies of the circuits, code as the model picks it).
They give the bench's figures exactly where both exist (1.504 V in switch2p at
0.914 ns, lock_28g at slow_cold and 2.625 V). The loop locks within about
0.3 ns at 0 dBm, and the largest V_CE in the first 0.5 ns stands only 5 to
20 mV above the largest once the loop runs (1.504 against 1.489 V, and 1.535
against 1.524 V for Q_R at 31 GHz). So the rows are missed by the locked loop's
own excursions, and the start adds little.

The plan's load was tried first (commit 023f61a): a 10 nH choke (Q 15) and a
40 ohm sense resistor from vcc_mix, R_L of 500 ohm AC-coupled through 2 pF, no
peaking, and v_lo as vcc_mix less 0.24 V at slow_cold and 0.26 V at slow_hot,
inside the Headroom windows. ``make taps`` read return ratios of 0.813, 0.788
and 0.771 at 25, 28 and 31 GHz. ``signoff sim`` at 2.625 V gave:

=====================================  ======================  ======================
Run                                    Revision 3              Choke and 40 ohm
=====================================  ======================  ======================
lock_28g, slow_cold: vce_max_v         1.504 V (switch2p)      1.600 V (rf1, 0.81 ns)
lock_31g, slow_cold: vce_max_v         1.535 V (rf2)           1.720 V (rf2, 0.80 ns)
lock_31g, slow_hot: vce_max_v          1.557 V (rf2)           1.716 V (rf2, 0.86 ns)
lock_28g, slow_cold, 2.375 V: V_BC     0.684 V                 0.644 V
lock_31g, slow_cold, 2.375 V: V_BC     0.741 V                 0.703 V
=====================================  ======================  ======================

With the choke the IF sits about 0.13 V higher at 0 dBm. That lowers the
switches' V_BC, but it raises their V_CE and, in the short runs, the follower
sinks' V_CE by about 0.13 V, and the followers, with more headroom, drive a
larger LO, which raises Q_R's V_CE at 31 GHz. The higher v_lo of the windows
then adds to Q_R's V_CE. The windows assume the plan's 0.65 V taps and 0.2 V of
LO excess, and today's excursions are about twice those. Not taken.

The short runs show which way each V_CE moves at 2.625 V. The switches' V_CE
at 28 GHz and slow_cold falls 1 to 1 as v_lo rises or the IF's DC level falls,
and Q_R's V_CE at 31 GHz rises 1 to 1 with v_lo. With R_L at 200 ohm, no v_lo
meets both at slow_cold (2.225 V or more against 2.185 V or less). A larger R_L
lowers the IF by about 0.9 mV per ohm at 0 dBm, within 0.15 ns of the input's
start, while the return ratio hardly moves, because the line and the 2.7 nH
set it (``make taps``: 0.831, 0.792 and 0.760 at 200 ohm, 0.819, 0.790 and
0.765 at 280 ohm). A choke with a large sense resistor gives the same DC drop,
but its coupling capacitor lets the IF settle over about 1 ns, after the start.

Fast_cold needs v_lo higher than slow_cold does, because the switches of cell 1
reach their largest V_CE in the first crest at 25 GHz (0.61 ns), with the IF
still at its idle level. The drop is therefore a copy of the reference's
current in rppd, which scales with the sheet (about 65 mV more at slow than at
fast), plus a Delta V_be for a small rise with temperature. On those sizes
v_lo was:

===========  ==============  ==============  ==============  ==============
Supply       tt              slow_cold       slow_hot        fast_cold
===========  ==============  ==============  ==============  ==============
2.5/2.375 V  2.08 V (2.13)   1.94 V (2.04)   1.91 V (2.02)   none
2.625 V      2.21 V (2.23)   2.19 V (2.24)   2.16 V (2.22)   2.26 V (2.24)
===========  ==============  ==============  ==============  ==============

Revision 3's figures are in parentheses. The generator drew 73 uA from
vcc_bias. From vcc_mix it took the mixer to 6.03 mA at fast_cold and -5 dBm.
Its 6.3 kohm source moves v_lo by 6 mV for each uA of load. Revision 3's v_lo
showed about 5 uA of base current at 0 dBm, so v_lo would sag by about 30 mV
over some tens of nanoseconds. The 12 ns benches see part of it, which lowers
Q_R's V_CE and raises the switches'.

R_L of 280 ohm is the balance between the switches at slow_cold and the
followers at fast_cold. At 300 ohm the IF at fast_cold sat low enough that a
follower reached 1.509 V at 8.46 ns, at code 4, which the model picked there
on those sizes (code 6 on revision 3). ``signoff sim`` at 2.625 V, and the nominal supply for V_BC,
on 0d2a53e where named, otherwise on ba23ab1 (R_L 300 ohm, v_lo 10 mV lower):

=====================================  ===============  ==========================
Row, corner                            Revision 3       After
=====================================  ===============  ==========================
vce_max, tt                            1.473 V          1.473 V (dump1, 11.9 ns)
vce_max, slow_cold                     1.504 V          1.484 V (switch2n, 0.74 ns)
vce_max, slow_hot                      1.486 V          1.410 V (sink_n, 0.97 ns)
vce_max, fast_cold                     1.482 V          1.497 V (follower_p, 8.5 ns)
vce_max_25g, tt/sc/sh/fc               1.422 to 1.486   1.395 to 1.481 V
vce_max_31g, slow_cold                 1.535 V          1.482 V (rf2, 0.83 ns)
vce_max_31g, slow_hot                  1.557 V          1.479 V (rf2, 0.86 ns)
vbc_max_25g, tt/sc/sh/fc               0.55/0.61/       0.54/0.73/0.52/0.77 V
                                       0.38/0.75 V
vbc_max_28g, tt/sc/sh/fc               0.39/0.68/       0.43/0.74/0.54/0.60 V
                                       0.54/0.56 V
vbc_max_31g, slow_cold/slow_hot        0.74/0.55 V      0.76/0.53 V
swing_28g, slow_hot                    309.7 mV         305.6 mV
swing_28g, fast_cold                   452.8 mV         471.2 mV (code 4)
min_input_28g, slow_hot                -10.0 dBm        -10.0 dBm
loop_gain_a0, tt                       0.770            0.776
mixer_ma, tt                           5.851 mA         5.851 mA
budget_bias                            0.481 mA         0.410 mA
=====================================  ===============  ==========================

The rows at fast_cold and slow_cold for vce_max and both vce_max_31g figures
are from 0d2a53e. The short runs on 0d2a53e give 306.3 mV of swing at slow_hot
and 1.477 V for vce_max_25g at fast_cold. Every V_CE row with a figure is met,
with 3 to 21 mV to spare at the corners that decide it. The V_BC rows stay
missed and get worse at the slow corners at the nominal supply, by up to
0.14 V (vbc_max_25g at slow_hot): v_lo is 0.1 V lower there, and Q_R's V_BC
in the first crest after the start (0.62 to 0.66 ns) now sets the figure. A
short run at tt and 2.625 V still gives Q_R 1.557 V at 31 GHz, the run that
stops before a figure in the whole run, so vce_max_31g at tt waits for smaller
excursions, like the V_BC rows.

The whole run on these sizes (``bash .ci/run`` on a clean clone of 8ab0a66,
R_L 280 ohm and the new v_lo) met vce_max at every corner (1.423 to 1.497 V),
and v_tail_shift_31g too (0.46 to 2.88 mV). swing_28g read 306.3 mV and
min_input_28g -10.0 dBm at slow_hot, and budget_bias 0.408 mA. But
quiet_mismatch failed: 10.67 mV at tt, sample 5, against its 10 mV row, where
revision 3 reads 9.51 mV at most. R_L carries the idle share's offset to the
output, so the larger load raises it. The row was met before, so the change was
not kept and the circuit is revision 3's again. vce_max stays listed, and R_L
against quiet_mismatch is the trade the next attempt must resolve, for example
with v_lo alone placed for the slow_cold switches.

The slow_hot swing and the quiet output with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two project rows hold the mismatch figures over wider draws than the locked
eight samples: swing_mismatch, the swing at slow_hot over 16 samples, and
quiet_mismatch_wide, the quiet figure at tt over 24. On revision 3
(``signoff sim signoff/slate.toml divide_28g --corner slow_hot --samples 16``
and ``quiet --corner tt --samples 24`` on a71998a) the swing read 243.3 to
319.6 mV, 11 of 16 samples under 300 mV, and the quiet figure 3.92 to
13.63 mV, with samples 12 and 22 over 10 mV (10.95 and 13.63 mV).

We took the causes apart with DC operating points of the whole divider with
no input over 64 to 128 seeds, where the static figures of a sample equal the
first point of its transient (-6.34 mV on slow_hot sample 1 in both). Each
device group was in turn given a copy of the kit's npn13G2 model without its
area draw. These scratch decks are not in the project.

* The slow_hot swing follows cell 2's idle Q_R current (correlation 0.80 over
  the 16 samples, against 0.24 for cell 1), because cell 2's crest sets the
  third harmonic on which the smallest cycle peak stands. That current spreads
  by 16.2% rms a cell. Without the draw of Q_R and Q_D it spreads by 5.2%, and
  without the draws of every bias device by 14.1%. The extracted cell holds Q_R
  and Q_D as one device each (the extracted cell has one instance a side), so
  it draws about twice the spread that four instances a side give. The
  schematic cell reads 288.2 to 323.9 mV over the same 16 samples
  (``--schematic``).
* The follower current fell to 2.46 mA at slow_hot against 3.11 mA at tt and
  3.81 mA at fast_cold, because the sinks' reference was a resistor from
  vcc_bias and followed the supply and the sheet. Raising it to the tt figure
  at slow_hot alone took the swing there from 309.7 to 336.8 mV.
* At tt the static offset was 3.87 mV rms over 128 seeds. 3.14 mV of it is the
  IF's, and drawing the switching pair without its spread leaves 0.36 mV, so
  nearly all of it is the pair's V_be difference, one Nx=4 instance a side,
  which steers Q_R's idle current into R_L and the back termination. The
  follower pair's part is 2.04 mV rms, about 1.7 mV from the followers and
  0.75 mV from the sinks.

Attempts, each judged on the extracted core unless named:

=================================================  =====================  ======================
Change                                             swing_mismatch         quiet_mismatch_wide
=================================================  =====================  ======================
revision 3                                         243.3 mV, 11 under     13.63 mV, 2 over
1. sinks on v_off, level shift cut to 40 ohm       276.8 mV, 1 under      not run
2. sinks on v_off, level shift kept (taken)        265.4 mV, 2 under      12.51 mV, 2 over
3. as 2, twelve followers and eight Q_U, Q_T       251.5 mV, 15 under     18.91 mV, 2 over
4. as 2, switching pair four Nx=1 a side, drawn    277.2 mV, 14 under     12.73 mV, 1 over
   same, schematic cells                           320.7 mV, none under   9.78 mV, none over
=================================================  =====================  ======================

In the first attempt the follower sinks take their bases from v_off, with a
0.34 V emitter drop like the tails', so they copy the reference as I_EE does
and the follower current stays at 3.10 to 3.13 mA at every corner. The level
shift was cut to 40 ohm to hold the sinks' DC V_CE. But the smaller resistor
no longer filtered the output's edges at the sinks' collectors, and at 2.625 V
their V_CE at the input's start reached 1.542, 1.523 and 1.511 V at tt,
slow_hot and fast_cold (lock_28g), which would have lost vce_max at three
corners. The second attempt keeps the 203 ohm level shift. Its sinks' V_CE
stays under 1.23 V, and lock_28g at 2.625 V reads the same as revision 3 at tt
and fast_cold (1.473 and 1.482 V in dump1), 1.393 V at slow_hot against
1.486 V, and 1.507 V at slow_cold against 1.504 V. The sinks' V_BC rises to
0.16 to 0.28 V, under the switches'. The larger follower current at slow_hot
drives a larger LO there, so lo_over_v_lo_25g and lo_over_v_lo_28g at
slow_hot rise from 270.9 and 282.2 mV to 297.3 and 307.4 mV, just under a
tenth. budget_bias falls by the 0.1 mA that the old reference drew.

The third attempt added capacitance to the filter node, which moved the
slow_hot residual from -10.1 to -15.4 degrees and the nominal swing to
296.9 mV, and one tt sample's loop rang up to 18.9 mV with only 1.4 mV of
static offset. Not taken.

The fourth draws the switching pair as four Nx=1 instances a side, like the
steering row, in the schematic and in a redraw of the cell (one worker's
drawing, DRC and LVS clean, on branch sw at 495b7d9, not merged). With the
schematic cells it meets both rows and quiet_mismatch at fast_cold (4.04 to
6.42 mV over 8 samples). The redrawn cell's extraction keeps every npn13G2
instance apart, where today's cell comes out with one nx=4 device a side, so
its mismatch runs draw the spreads that the layout holds. Its 16 slow_hot
samples spread by 7.9 mV rms against 18.0 mV for today's cell. But its wiring put
about 4 fF more on each IF and LO tap (7.2 and 6.7 fF against 3.2 and
2.8 fF), which moved the slow_hot residual from -10.1 to -16.6 degrees and the
nominal slow_hot swing to 293.8 mV, under its row, so it was not taken. The
taps' padding would have to give back that capacitance first. Both rows stay
listed in signoff/pending with the figures of the second attempt.

The whole run on the second attempt (``bash .ci/run`` on a clean clone of
6dd4930) gave the same figures as the single-bench runs above, and every row
that held on revision 3 still holds. min_input_28g moved to -10.5 dBm at
slow_hot and -12.5 dBm at fast_cold (-10.0 and -12.75 before), and the 31 GHz
runs at tt and 2.625 V and at fast_cold now complete, so vce_max_31g has a
figure at every corner (2.038 V at fast_cold, where the run does not divide).
v_tail_shift_31g is now met at every corner. Of the listed misses,
lo_over_v_lo_25g at slow_hot moved most (+9.7%), and vbc_max_28g at slow_cold
rose from 0.684 to 0.723 V (+5.7%). ``make crossings`` on the same
commit holds the bias supply under its budget at every crossing (0.40 mA at
slow_devices_fast_passives_hot, 0.503 mA before), and ``make sweeps`` locks
all thirteen frequencies of the band at tt, where the 30 GHz run had stopped.

``make crossings`` and ``make sweeps`` started side by side in one clone both
ran ``make layout``, and the kit's PCell library in one of them stopped on a
missing temporary file (/tmp/bondpad_code_pre.py) that the other had removed.
The fix is to start the second target only once the first is past its layout
step, and crossings was run again alone. The Makefile does not guard this.

The output crossed zero three times near 30 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt between 29.5 and 30.25 GHz the divider at the model's code 0 kept its
half-rate fundamental, but its third harmonic grew to about half of it with
its crest on the fundamental's, so out_p - out_n crossed zero three times
each half-period, which a latch on the output would follow. The project row
band_30g_lock holds this: the bench band_30g runs the divider at tt and the
model's code from 29.25 to 30.75 GHz in 0.25 GHz steps at -5 and 0 dBm and
counts the runs that the waveform reader does not call locked. With the
model as it was (``signoff sim signoff/slate.toml band_30g --corner tt
--samples 0`` on the tree of 5ceca1c plus the bench) five of the fourteen did
not lock, all at code 0:

==========  ==============================  ==============================
f_in        -5 dBm                          0 dBm
==========  ==============================  ==============================
29.25 GHz   locked; third 0.55 at 49 deg    locked; 0.64 at 63 deg
29.50 GHz   6.00 crossings; 0.55 at 11 deg  locked; 0.69 at -87 deg
29.75 GHz   5.99 crossings; 0.49 at 4 deg   stopped at 9.66 ns
30.00 GHz   6.00 crossings; 0.44 at -1 deg  locked; 0.44 at 1 deg
30.25 GHz   3.57 crossings; 0.38 at -4 deg  locked; 0.37 at -4 deg
30.50 GHz   locked; 0.33 at -5 deg          locked; 0.32 at -7 deg
30.75 GHz   locked; 0.29 at -5 deg          locked; 0.28 at -8 deg
==========  ==============================  ==============================

Crossings are those of out_p - out_n per output period over the last 6 ns,
and the third is its amplitude over the fundamental's, at its phase against
three times the fundamental's (0 puts its crest on the fundamental's). The
same bench at slow_cold and slow_hot locked at all fourteen points, with the
third at 0.24 to 0.40 of the fundamental and 10 to 18 degrees.

A loop of delay and an inversion is in phase at every odd multiple of the
frequency where it is in phase, and the single-pole filter takes only part of
that away, so near the top of the band the self loop at 3 f_out (about
45 GHz) comes near zero phase as well. Its quiescent return ratio there
(the return fixture of ``slate.blocks``, AC, at tt and code 0) runs from
0.35 at 28 degrees at 28 GHz through 0.27 at 4 degrees (29.25 GHz),
0.26 at 0 degrees (29.5 GHz), 0.24 at -5 degrees (29.75 GHz), 0.23 at
-9 degrees (30 GHz) and 0.22 at -13 degrees (30.25 GHz) to 0.21 at
-17 degrees (30.5 GHz) and 0.20 at -25 degrees (31 GHz). The runs that
crossed three times are those where it was above 0.21 between -13 and 0
degrees, and codes 2 and 4 at 29.75 GHz (0.19 and 0.16) and code 2 at
30 GHz (0.19) divided cleanly. Higher codes lower the return at 3 f_out by
about a tenth a code and move its phase little.

Two predictors of the output's third harmonic were tried in scratch scripts
and not kept. The square-wave terms of Safarian and Heydari, "Design and
Analysis of a Distributed Regenerative Frequency Divider Using a Distributed
Mixer", Section 2.2, carried to the third harmonic with the loop's small-signal
transfer at f_out and 3 f_out, gave about 0.12 of the fundamental at the output
against 0.55 in the transient. The loop opened at the LO input with an ideal
sinusoidal LO at eight phases (2.5 ns runs at code 0 and -5 dBm, 28 s of CPU
each) locked its own phase at 0.28 V and gave a third of 0.30 at 30 degrees
at 29.25 GHz, which divides, and 0.33 at 43 degrees at 29.75 GHz, which
crosses three times, so it does not tell them apart: in the closed loop the
output's own third harmonic on the LO roughly doubles it.

The model now leaves out the codes whose quiescent return at 3 f_out is above
0.205 with its phase between -16 and +2 degrees (``slate.model.third_regenerates``,
from ``slate.blocks.third_returns``, sixteen AC runs a pick). The bounds are
fitted to the tt runs above. The upper one has little room: at slow_hot and
28 GHz code 0, which divides and on whose third harmonic the swing row
stands, reads 0.245 at 4.1 degrees (0.239 at 3.3 degrees at 2.625 V). Where
every code within the 10 degree budget is left out, the clear code of
smallest error is taken, outside the budget. On the model's picks over 25 to
31 GHz in 0.25 GHz steps (scratch runs of ``slate.blocks.characterise`` at
the four corners and at 2.625 V), the code changes only at these points:

==================  ========================  ==========================
Corner              f_in                      Code before, now
==================  ========================  ==========================
tt (and 2.625 V)    29.5, 29.75, 30, 30.25    0, 0, 0, 0; 2, 2, 2, 1
slow_cold           28.5, 28.75, 29           0, 0, 0; 2, 2, 2
slow_cold, 2.625 V  28.25 to 29               0; 2, 2, 2, 1
slow_hot            28.25, 28.5, 28.75        0, 0, 0; 2, 1, 1
slow_hot, 2.625 V   28.25, 28.5, 28.75        0, 0, 0; 2, 1, 1
fast_cold           30.75, 31                 0, 0; 2, 2
==================  ========================  ==========================

So no bench of CI but band_30g and the 31 GHz benches at fast_cold (lock_31g,
model_31g, bias_drive and the 31 GHz code of quiet) runs another code. After
the change band_30g at tt locks at all fourteen points, with the third at 24
to 63 degrees at codes 2 and at 4.4 and 6.4 degrees (0.35 and 0.36 of the
fundamental) at code 1 at 30.25 GHz. At the changed frequencies the bench's
band mode at the nominal supply locked every run at -8, -5 and 0 dBm at tt,
slow_cold, slow_hot and fast_cold (30.75 GHz), 33 runs, each from the model's
code. Two points stand near the edge: 30.25 GHz at code 1 and 30.5 GHz at
code 0 lock with the third near zero phase and a third of the fundamental,
and with the noise of seeds 2 and 3 over 18 ns they lock again, 30.5 GHz
with ratios of 1.99985 and 1.99986. The slow corners at 2.625 V were not run
at the changed frequencies.

Not mended by this, and listed:

* At fast_cold band_30g free-runs at 16.8 to 18.6 GHz at 29.5 GHz and 0 dBm
  (code 1) and at 29.75 GHz at both levels (code 0), with residuals of +9.0
  and +8.7 degrees, near the edge of the budget, as at 31 GHz (the loop
  free-ran at the edge of the code budget). The rule does not move these
  codes. At 31 GHz and fast_cold the model now takes code 2, and the 0 dBm run
  still does not divide.
* At slow_devices_fast_passives_hot and 28 GHz (``make crossings``) the
  output crosses zero three times with a return at 3 f_out of 0.34 at
  31 degrees, outside the interval, where tt at 28 GHz (0.35 at 28 degrees)
  divides cleanly. So the quiescent return does not separate every case, and
  the rule is a fit, not a model of the third harmonic.

In the whole run that followed (``bash .ci/run`` on a clean clone of
b76d2ac) band_30g_lock is met at tt, and the rows that changed are those of
the 31 GHz code at fast_cold, now code 2: quiet 3.17 mV, quiet_mismatch 3.55
to 6.73 mV, bias_loop_driven 60.4 degrees, code_margin_31g 2 (met there),
vce_max_31g 2.020 V and vbc_max_31g 0.891 V. Every other row reads as before.

``make sweeps`` on the same commit locks all thirteen band frequencies at
0 dBm and tt, with code 2 at 29.5 and 30 GHz, where the largest V_CE at the
nominal supply at 29.5 GHz falls from 1.684 to 1.469 V. The model's minimum
input at 29.5 GHz and tt reads -12.80 dBm (-13.40 dBm at code 0), and at
31 GHz and fast_cold -14.05 dBm (-14.60 dBm).

The loop free-ran at fast_cold near 29.75 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

band_30g_lock now holds fast_cold as well as tt. With the model as it was
(``signoff sim signoff/slate.toml band_30g --corner fast_cold --samples 0`` on
a507ea9 plus the row), three of the fourteen runs did not divide: 29.5 GHz at
0 dBm (code 1, lead 9.0 degrees) and 29.75 GHz at -5 and 0 dBm (code 0, lead
8.7 degrees). Their output ran at 16.8, 17.5 and 18.6 GHz with 51 to 92 mV of
fundamental, above f_in/2, as a loop that leads runs. The other eleven locked,
code 0 among them at 30 GHz with a lead of 7.7 degrees.

A scratch script outside the project ran ``slate.blocks.characterise`` from
25 to 31 GHz in 0.25 GHz steps at the four corners and at 2.625 V, and the
model on the saved figures. At fast_cold the code of largest growth is the
lowest one within the 10 degree budget, and it leads by 7.7 to 10.0 degrees
from 25.75 to 30 GHz. Its self term at the filter's magnitude, S |H| from the
cell's -5 dBm figures, is 1.00 to 1.24 from 26.25 to 31 GHz (0.96 to 0.98
below, at codes 14 and 15), against 0.84 to 0.96 at tt, 0.94 to 1.04 at
slow_cold and 0.69 to 0.77 at slow_hot. The bench's band
mode at fast_cold from 28.25 to 29 GHz at -5 and 0 dBm, in the environment
that signoff gives band_30g, locked all eight runs at codes 2 to 5, with leads
of 8.7 to 9.5 degrees and S |H| of 1.16 to 1.21. So a lead near 9 degrees
free-ran only at codes 0 and 1, where S |H| is largest (1.22 and 1.24). The
quadrature part of the self term, S |H| sin D, does not separate the runs
either: 0.188 and 0.192 free-ran, and 0.175 to 0.200 locked.

Where S |H| is over one, the self loop has gain over one under drive, so the
divider is an oscillator that the input must pull in, and a lead sets the
oscillator's own frequency above f_in/2. Where it is under one, the loop only
regenerates, and a lag of 23 degrees (slow_cold, 31 GHz) or a lead of
9.4 degrees (tt, 27 GHz) divides. The model's block sum also lags the whole
loop by 8 to 14 degrees at fast_cold (the free-run at fast_cold and 31 GHz
follows neither the level nor the phase), so the loop's own lead is larger
than the model's residual.

The model now holds the lead where the self loop runs: where the chosen code's
S |H| is over one and it leads by more than 7 degrees
(``slate.model.LEAD_BUDGET_DEG``), the choice is made again by growth among the
codes within the budget that lead by 7 degrees or less. 7 degrees is under the
7.7 degrees at which code 0 locked at 30 GHz, and 1.7 degrees from the
8.7 degrees at which it free-ran. On the saved figures the code changes at
these points only, and not at tt, slow_hot or any corner at 31 GHz:

==================  ===============================  ===============================
Corner              f_in (GHz)                       Code before; now
==================  ===============================  ===============================
fast_cold           26.25 to 27.75 in 0.25 steps     12, 12, 10, 9, 8, 8, 6;
                                                     15, 14, 12, 11, 10, 10, 8
fast_cold           28 to 30 in 0.25 steps           6, 5, 4, 3, 2, 2, 1, 0, 0;
                                                     7, 6, 6, 5, 4, 3, 3, 2, 1
slow_cold           25, 25.25, 25.5                  2, 1, 0; 4, 3, 2
slow_cold, 2.625 V  25, 25.25, 25.5                  1, 0, 0; 3, 2, 1
==================  ===============================  ===============================

After the change band_30g at fast_cold locks all fourteen runs, at codes 3,
3, 2 and 1 from 29.25 to 30 GHz. The bench's band mode, in the same
environments and each run at the model's code, locked every run at the changed
points: at fast_cold 26.25 to 29 GHz at -8, -5 and 0 dBm (36 runs) and 29.25 to
30 GHz at -8 dBm (4 runs), at slow_cold 25 to 25.5 GHz at -8, -5 and 0 dBm
(9 runs), and at slow_cold and 2.625 V the same (9 runs). The rows of the
changed codes in CI are those of 28 GHz at fast_cold (code 7) and 25 GHz at
slow_cold (code 4, and code 3 at 2.625 V). 31 GHz at fast_cold keeps code 2,
with a lag of 0.6 degrees, and its 0 dBm run still does not divide
(lock_31g_0dbm), so the lead is not the cause there.

The lock_28g run at fast_cold at code 7, run alone with ``signoff sim``, read
a v_tail shift of 0.14 mV, which signoff took for a figure printed in another
unit (the whole run on b76d2ac had read 0.13 mV there without that), so
lock_28g and lock_31g now declare v_tail_shift_mv as printed in mV
(as_printed).

In the whole run that followed (``bash .ci/run`` on a clean clone of b678e98)
band_30g_lock is met at tt and fast_cold, and every row that held still
holds. The rows that moved are those of the changed codes: at fast_cold and
28 GHz (code 7) the swing 428.4 mV (436.8), V_BC 0.556 V (0.548), the
common mode 44.2 mV (43.2), the IF taps 1098.3 mV (1094.5) and the LO taps
366.1 mV above v_lo (372.6); at slow_cold and 25 GHz (code 4, and code 3 at
2.625 V) V_CE 1.429 V (1.424), V_BC 0.625 V (0.622), the common mode
41.4 mV (38.3), the IF taps 826.5 mV (840.2) and the LO taps 303.0 mV
(333.1), with the figures of b76d2ac in brackets. min_input_28g at fast_cold
reads -12.5 dBm, as before.

``make sweeps`` on b678e98 after that run gives the same band table at tt and
the same output, period and filter curves as on b76d2ac. The model's curve
moves where the code moved: at fast_cold -12.00, -13.45 and -14.15 dBm at
26.5, 28 and 29.5 GHz (-12.45, -13.60 and -14.65 before), and at slow_cold
-13.20 dBm at 25 GHz (-13.80 before).

Three crossings near 30.5 GHz with a finer time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bounds of the interval that the model leaves out for the third harmonic
were fitted to band_30g runs with gear and a 1 ps largest step, which read the
third harmonic near 46 GHz about a tenth low. The band bench now takes a
largest step (``--max-step``), and below 1 ps it also writes the record at that
step. The project row band_30g_fine_lock runs the band bench at tt with a
0.25 ps largest step from 30.35 to 30.75 GHz in 0.05 GHz steps at -5 dBm. With
the model as it was (``signoff sim signoff/slate.toml band_30g_fine --corner
tt --samples 0`` on b5c9e31 plus the bench, with the range then ending at
30.65 GHz), 30.45 and 30.5 GHz at code 0 did not lock: their returns at
3 f_out were 0.215 at -16.0 degrees and 0.213 at -16.9 degrees, just outside
the interval, and the third was 0.36 and 0.35 of the fundamental at -5.3 and
-5.5 degrees, with 2.41 and 2.11 zero crossings a period. Each such run took
60 to 63 s of CPU, no more than a run at 1 ps. 30.35, 30.4 (code 1) and 30.55
to 30.65 GHz (code 0) locked.

A first change moved the lower bound to -20 degrees. In the bench's band mode
at tt and a 0.25 ps step (run outside signoff in the environment it gives)
30.35 to 30.65 GHz then took code 1 and locked at -8, -5 and 0 dBm (21 runs),
but 30.7 GHz at code 0, whose return is 0.206 at -20.1 degrees, did not lock
at -5 dBm (2.02 crossings a period, third 0.32 at -5.8 degrees), while 30.75
and 30.8 GHz at code 0 (returns 0.204 and about 0.203, under 0.205) and 30.85
to 31 GHz at -5 dBm locked. The bound is now -22 degrees. 30.7 GHz then takes
code 1 and locks at -8, -5 and 0 dBm (third 0.30 at +2 degrees at -5 dBm).

On the block figures saved for the lead rule above (25 to 31 GHz in 0.25 GHz
steps at the four corners and at 2.625 V), the code changes only at tt and
30.5 GHz (also at 2.625 V), and at slow_cold at 29.25 GHz (also at 2.625 V)
and 29.5 GHz, each from code 0 to code 1; 30.7 GHz is not on that grid. No
lock row's frequency moves. At a 0.25 ps step every one of these locks at -8,
-5 and 0 dBm, and the tt band from 29.25 to 30.25 GHz at its codes (0, 2, 2,
2 and 1) does as well (15 runs). In the 33 runs at tt at code 1 the third is
0.29 to 0.38 of the fundamental at +1.7 to +10.8 degrees, and none fails the
waveform reader. At slow_cold and 29.5 GHz code 0 had locked with the third at +10
to +15 degrees, so that move was not needed there. As at 30.5 GHz, the
thirds at code 0 between 30.55 and 31 GHz (0.28 to 0.34 at -5.3 to -5.8
degrees) lie close to where the output crosses three times, and whether a
run crosses there follows its noise as much as the return: 30.55 to 30.65 GHz
locked at code 0 and 30.7 GHz did not. The interval is a fit to these runs.

In the whole run that followed (``bash .ci/run`` on a clean clone of a79b948)
band_30g_fine_lock is met at tt: 30.35 to 30.7 GHz at code 1, with the third
0.30 to 0.35 of the fundamental at +2.0 to +3.8 degrees, and 30.75 GHz at
code 0 (0.31 at -5.8 degrees). band_30g at tt takes code 1 at 30.5 GHz and
locks at both levels, and every other figure of the run is the same as on
b678e98. The nine runs at 0.25 ps took 805 s of CPU.

``make sweeps`` on a79b948 after that run moves only what the code moves: the
0 dBm band at tt takes code 1 at 30.5 GHz and locks (V_CE 1.466 V, V_BC
0.753 V, against 1.463 and 0.758 V at code 0), and the model's curve at
slow_cold reads -12.95 dBm at 29.5 GHz (-13.15 dBm at code 0).
