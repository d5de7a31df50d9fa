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

Failures still open
-------------------

These were met in the whole run (``signoff run signoff/slate.toml``) and are
not mended yet. Each stands in signoff/pending with its figure.

The trim range is too narrow. At tt, 25 GHz takes end code 15 and at the slow
corners 31 GHz takes code 0. With the smaller bank the codes span only about
27 degrees of filter phase. The fix is a wider bank or a second delay tap,
weighed against the gain that the smaller bank bought.

The swing at slow_hot is 233.7 mV against 300 mV, because the driven gain
there is about 0.7 of tt. It needs more driven gain at slow_hot, and so it is
tied to the gain and quiet-gain trade described above.

One tt mismatch sample reads 10.9 mV without input. It is an 8.2 mV DC offset,
6.3 mV of it from the follower pair (V_be and sink-current mismatch), under
0.7 mV rms of injected noise. Larger followers or more degeneration in the
sinks should bring it down.

One 12 ns divider transient takes 67.7 s of CPU at tt, over the 60 s budget.
A coarser maximum step has not been tried yet.
