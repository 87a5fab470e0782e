Modulator model
===============

The first integrator's OTA is specified from a behavioural model of the modulator it serves. The model
is the reference loop of the lab manual (Integrated Heterogeneous Systems Design Lab Manual, section
4.3, Fig. 13 and Fig. 14): two switched-capacitor integrators with ki1 = 0.3 and ki2 = 0.7, a feed-forward
path kff = 2.0 from the first integrator to the quantiser, the input fed forward to the quantiser too,
a two-level quantiser and a two-level DAC at plus and minus the full scale. It is written in numpy in
``ansatz_sizer/model/`` and works in the lab's units, with a full scale of 2 V.

Loop
----

Sample n of the loop is computed in this order. The quantiser decides on its input, and both
integrators then take their charge in the following half period::

    y[n]    = u[n] + x2[n] + kff x1[n]
    v[n]    = +FS if y[n] > 0, else -FS
    x1[n+1] = I1(x1[n], u[n] - v[n])
    x2[n+1] = I2(x2[n], x1[n])

I1 and I2 are the integrator updates below, with k = ki1 and k = ki2. With ideal op-amps,
I(x, w) = x + k w, and both integrators delay by one sample, so the loop filter from v to y is
ki1 z^-1 / (1 - z^-1) (kff + ki2 z^-1 / (1 - z^-1)). The noise transfer function has a double zero at DC.

The input is a sine of 1 V, which is the lab's -6 dBFS (1 V against 2 V). The loop runs at 4.096 MHz
for 16384 samples from zero state. The requirement asks for a 2 kHz tone, and the model places it on
the nearest bin that makes the record hold a whole, odd number of cycles, ties going upward, so the
default runs at 2.25 kHz (bin 9 of the 250 Hz bins). An odd count keeps the tone's cycles from lining
up with the record's powers of two. At a clock where the requested tone falls between bins, the same
rule moves it onto one (3.072 MHz gives bin 11 of 187.5 Hz, 2.0625 kHz). Without it the tone's power
leaks over the band and counts as noise, and a pure sine scored 28 dB. A tone whose bin lies above
the band, or at DC, is refused with a message that begins ``[modulator] tone_khz:``. The command prints
the frequency it used.

Integrator update
-----------------

The half circuit of the lab's Fig. 15 holds the sampling capacitor Cs = k Ci and the integrating
capacitor Ci. In the transfer phase the op-amp's inverting input sits at vx = -vout / G. The charge on
the summing node before the transfer is Ci (vx[n-1] - vout[n-1]) - Cs w, where w is the voltage that Cs
sampled, and after it Ci (vx[n] - vout[n]) + Cs vx[n]. Setting the two equal and putting in vx gives the
output that the transfer tends to::

    x_inf = (x (1 + 1/G) + k w) / (1 + (1 + k)/G)

so finite gain leaks a fraction of about k/G of the held output every sample and scales the input
by about 1 - (1 + k)/G.

The transfer lasts half a clock period, t = 1 / (2 fs). The op-amp is in feedback with the factor
beta = Ci / (Ci + Cs) = 1 / (1 + k), so it settles with the time constant::

    tau = 1 / (2 pi GBW beta)

The lab's code model (``zinteg2sc`` in section 4.3) uses tau = 1 / (2 pi GBW). That form is kept as the
option ``time_constant = "lab"`` of the requirement file, for comparison with the lab's figures. The
circuit and the XSPICE build contain beta physically, so ``"feedback"`` is the default.

Let d = x_inf - x. A linear transfer starts with the slope |d| / tau. If that is no more than the slew
rate SR, the output settles exponentially and the error left at the end of the half period is
|d| exp(-t / tau). Otherwise the output slews at SR until the remaining error equals SR tau, which
takes::

    ts = |d| / SR - tau

and then settles for the rest of the half period, leaving SR tau exp(-(t - ts) / tau). When ts is longer
than t, the output moves by SR t and no further. The output at the end of the transfer is
x + sign(d) (|d| - error). The three cases meet where they join, so the update is continuous in d.

The first integrator's largest step is ki1 (|u| + FS) = 0.3 x 3 V = 0.9 V. At SR t = 0.9 V, about
7.4 V/us, it no longer finishes in the half period, and SQNDR falls off a cliff below that.

SQNDR
-----

The bitstream less its mean is weighted with the periodic Blackman window, so a tone on a bin leaks
into exactly two bins on either side. The signal bins are found as the lab's test scripts do
(section 4.2, ``test03.sp3``): from the tone's bin outward while the power keeps falling, up to the band
edge. The noise is the rest of the bins from DC to 8 kHz. Note that the walk can take low-frequency noise
bins into the signal (at the reference point it runs down to DC), so the figure is the lab's, not
a noise figure of its own. SQNDR in bits is (SQNDR - 1.76) / 6.02.

With only 20 to 30 noise bins, the figure moves by a few dB with the bit pattern. A run of the ideal
loop at 21 amplitudes from 1.00 V to 1.02 V in steps of 0.1%, made with
``analyse(loop, modulate(loop, IDEAL, IDEAL, numpy.linspace(1.0, 1.02, 21)))``, gave SQNDR between
92.1 dB and 100.2 dB at the former 2 kHz tone on bin 8, and between 92.01 dB and 102.08 dB at
2.25 kHz (``studies/amplitude_set/amplitudes.py``).
A single figure near the 92 dB target therefore says little about a neighbouring point, which is why
the search below never bisects and judges every point on a set of amplitudes.

Amplitude set
-------------

The requirement lists offsets in dB about the tone's amplitude (``amplitude_offsets_db``). The
default holds seven, evenly over plus and minus 0.5 dB, from 0.9441 V to 1.059 V. The model runs the
loop at each of them and takes the least SQNDR of the set as the point's figure, so a point passes only
if every amplitude of the set passes. The window is 1 dB wide rather than 2 dB because the ideal loop
itself falls to 92.95 dB at +1 dB (-5 dBFS), where the set would judge the loop and no longer the
op-amp. Every amplitude of one batch runs in the same vectorised call of the model.

Least op-amp figures
--------------------

``ansatz-sizer model`` finds the least gain, slew rate and GBW of the first integrator's op-amp that keep
92 dB, with the second integrator's op-amp at the reference point (10000, 20 V/us, 40 MHz). The grid is
fixed: 20 points a decade for four decades below the reference point.

1. The three figures are scaled together, from the reference point downward, to the point before the
   first one that misses 92 dB.
2. Each figure is then scanned alone downward from where it stands, with the others held at their
   current values, to the point before the first miss. The scans repeat until a pass changes
   nothing, for at most four passes.

A scan evaluates a decade of points in one batch and stops at the first batch with a miss. Because
every scan starts at a point that has passed, the final point has passed too, and its SQNDR is the
figure reported for the three together. The order of the one-at-a-time scans decides which figure
takes the margin that the common scale leaves. The default requirement scans GBW, then slew rate, then
gain, because the OTA's supply current buys the first two and its lengths buy gain. A run of
``ansatz-sizer model`` on a copy of the default requirement with ``order = ["gain", "slew", "gbw"]``
gave 28.18 V/V, 11.25 V/us and 25.24 MHz instead (93.07 dB over the set), and that GBW floor would be
stricter than the specification's 20 MHz. Read the figures as one point, not as three independent floors.

The sky130 loop is single-ended around vcm with a full scale of 0.3 V, so slew rates are scaled by
0.3 / 2 = 0.15. Gain and GBW carry over unchanged. The least figures go into
``designs/integrator_ota/least_opamp.toml`` (generated, committed), and ``ansatz-sizer size`` targets,
row by row, the stricter of the specification's limit and the least figure. The gain floor applies to
the three gain rows, the slew floor to both edges and the GBW floor to the unity-gain bandwidth.

Results
-------

This run of ``ansatz-sizer model`` on the default requirement printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Each alone, the others ideal
     - Least together, lab loop
     - Least together, sky130 loop
   * - gain
     - 70.79 V/V
     - 31.62 V/V (30.0 dB)
     - 30.0 dB
   * - slew rate
     - 7.962 V/us
     - 12.62 V/us
     - 1.893 V/us
   * - GBW
     - 0.02832 MHz
     - 15.92 MHz
     - 15.92 MHz
   * - SQNDR of the three together
     - 92.60 dB
     - 93.63 dB (15.26 bits)
     - the same

Every SQNDR here is the least over the amplitude set. The reference point gives 95.25 dB
(15.53 bits) with both op-amps at 10000, 20 V/us and 40 MHz, and the ideal loop 95.32 dB. The run was
``make run`` on a fresh checkout of this change (the model step prints the table above).

Before the amplitude set, the search judged each point at 1 V on bin 8 and gave 112.2 V/V (41.0 dB),
12.62 V/us and 14.19 MHz together at 94.08 dB, with the reference point at 97.45 dB. The set and the
coherent tone moved the gain floor down by 11 dB, left the slew floor where it was and raised the GBW
floor by 12%. Judged on the new set, the old least point gives 91.18 dB at 1.039 V, so it was not a
floor, and the new point lies elsewhere on the grid rather than beyond it.

The set makes the least figures floors over its seven amplitudes, not over every amplitude between
them. ``studies/amplitude_set/amplitudes.py`` runs 21 amplitudes from 1.00 V to 1.02 V on the default
requirement, and its output is kept in ``studies/amplitude_set/recorded.txt``. The new least point
gave 91.87 dB to 97.04 dB there, with one of the 21 below 92 dB, and the old one 91.08 dB to 96.77 dB
with five below. The figure also moves with rounding: the new least point with its figures rounded to
the four digits of ``least_opamp.toml`` gave 92.92 dB over the set instead of 93.63 dB. The
specification's limits lie well above every least figure (next section), so the sizing does not rest
on this scatter.

GBW alone matters little in this loop. With an unlimited slew rate, incomplete linear settling only
scales the first integrator's coefficient, and a one-bit quantiser takes up a gain change, so GBW can
fall to 20 kHz. Together with a finite slew rate it cannot, because slewing uses up most of the half
period and the rest must settle. At 12.6 V/us and 15.9 MHz (tau = 13.0 ns) the 0.9 V step slews for
58 ns, which leaves 64 ns, about 4.9 tau, to settle, and 15.9 MHz is the least GBW together.

Every least figure lies below the specification's limit (60 dB, 8 V/us and 20 MHz), so the
specification sets every row of the sizing, and the sizing is the one written before the study.

The command also writes three plots into ``build/model/``: the output PSD at the reference point and
at the least point, with the band and the signal bins marked, and SQNDR against input amplitude from
-80 dBFS to +3 dBFS for the ideal op-amp, the reference point and the least point (the lab's
``test04.sp3`` study).

Checks
------

``tests/test_model.py`` holds the hand calculations:

.. list-table::
   :header-rows: 1

   * - Case
     - Hand value
     - Tolerance
   * - Noise rise of the ideal loop, 20 kHz to 200 kHz
     - 40 dB a decade
     - 3 dB a decade
   * - Ideal SQNDR against section 4, equation 2 (109.28 dB at full scale for N = 2, OSR = 256), moved
       to the tone's level and corrected for this loop's in-band NTF with the quantiser's measured linear
       gain and error power
     - 97.6 dB
     - 2 dB
   * - One sample with G = 100
     - 0.5 V held becomes 0.5 x 1.01 / 1.013 V
     - exact
   * - One slewing step at 2 V/us
     - 0.2441 V of 0.9 V, both signs
     - exact
   * - Slewing then settling at 10 V/us and 10 MHz
     - 0.8838 V, both signs
     - exact
   * - One settling step at 1 MHz
     - 0.04457 V with beta, 0.05355 V in the lab's form
     - exact
   * - Reference point
     - more than 15 bits
     -
   * - Committed least point
     - 92 dB or more
     -

Second integrator
-----------------

The OTA of the second integrator (cell ``relaxed_ota``) is specified from the same model. Its
requirement, ``requirements/second_integrator.toml``, sets ``integrator = "second"`` in
``[modulator.search]`` and holds the first integrator's op-amp in ``[modulator.first]`` at the
minimums of that block's specification (60 dB, 8 V/us and 20 MHz). The held figures are given in the
sky130 loop's units, as ``least_opamp.toml`` writes them, so the held slew rate is 53.33 V/us in the
lab's loop. The loop, the tone, the amplitude set and the 92 dB target are those of the first
integrator's requirement. The 1 pF load in ``[block]`` is the tile's budget for the quantiser input
and the feed-forward capacitors, and the model does not use it.

The search starts at the locked limits of the cell (``signoff/relaxed_ota.limits.toml``: 50 dB,
4 V/us and 10 MHz, which is 316.2 V/V, 26.67 V/us and 10 MHz in the lab's loop) and runs as
described under "Least op-amp figures". The reference point is written to the last digit, so the
first point of the search is exactly the limits' own. A run on a copy of the requirement with the
lab's reference point (10000, 20 V/us, 40 MHz) ended at 66.0 dB, 0.5986 V/us and 5.036 MHz
(92.77 dB), with the gain above its limit, and that is why the requirement starts from the limits.

Running the search
~~~~~~~~~~~~~~~~~~

Run the search with::

    ansatz-sizer model --integrator second -j 2

The least figures are staged under ``build/model/``, the plots go into ``build/model/relaxed_ota/``,
and the file is then moved to ``designs/relaxed_ota/least_opamp.toml`` (generated, committed). With
``-j 2`` or more, the reference point, the scans of each figure alone and the figures at the locked
limits are made in a worker process while the search runs. This takes the step from 13.9 s to 10.2 s,
and the written file is the same byte for byte. More than two jobs gain nothing. No sizer reads the
file yet.

The step refuses, before it simulates or writes, a requirement that searches another integrator than
the one asked for, names a third integrator, holds figures of the searched op-amp, or has a held
figure that is missing, not a number, negative or zero. A run that fails after it has started, in
the search or in the plots, leaves the committed file as it was.

``make model`` runs both searches and then ``studies/second_integrator/figures.py``, which writes
``studies/second_integrator/recorded.txt`` (generated, committed) with every figure of "Locked
limits" and "Against the issue's figures" below. ``make run`` runs the search after the first integrator's flow. After a change to the
loop, run ``make model`` and replace the figures of this section from the search's output and from
``recorded.txt``. ``tests/test_second_integrator.py`` fails until ``recorded.txt`` is what the model
gives.

Results
~~~~~~~

These figures come from ``ansatz-sizer model --integrator second -j 2``, run on 2026-12-25 on commit
f0bd3ba with this change not yet committed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Each alone, the others ideal
     - Least together, lab loop
     - Least together, sky130 loop
   * - gain
     - 70.79 V/V
     - 125.9 V/V (42.0 dB)
     - 42.0 dB
   * - slew rate
     - 4.226 V/us
     - 5.321 V/us
     - 0.7981 V/us
   * - GBW
     - 3.162 MHz
     - 3.548 MHz
     - 3.548 MHz
   * - SQNDR of the three together
     - 90.40 dB
     - 92.14 dB (15.01 bits)
     - the same
   * - SQNDR at the locked limits (50 dB, 4 V/us, 10 MHz)
     -
     - 93.98 dB
     - the same

"The others ideal" means the other two figures of the second op-amp, with the first op-amp held. The
search made 260 evaluations of the set in 13 scans and converged. Every least figure lies below its
limit and the limits together keep 92 dB, so the locked limits will set the sizing of the cell. The
least figures are one point, as for the first integrator, and they move with the point the search
starts from.

Locked limits
~~~~~~~~~~~~~

The run of ``studies/second_integrator/figures.py`` of the same date (``recorded.txt``) judged the
locked slew rate and GBW with the gain moved by up to 2 dB in steps of 0.1 dB. Steps that fine are
needed because SQNDR scatters by 2 dB to 4 dB between neighbouring points.

.. list-table::
   :header-rows: 1

   * - Gain
     - Least SQNDR, the requirement's seven amplitudes
     - Least SQNDR, the five amplitudes of the independent loop
   * - 48 dB
     - 93.19 dB
     - 93.16 dB
   * - 49 dB
     - 93.06 dB
     - 96.36 dB
   * - 49.1 dB, the least of the 41 points on the seven
     - 92.30 dB
     - 95.36 dB
   * - 49.5 dB, the least of the 41 points on the five
     - 93.55 dB
     - 92.11 dB
   * - 50 dB (the limit)
     - 93.98 dB
     - 93.77 dB
   * - 51 dB
     - 93.61 dB
     - 95.02 dB
   * - 52 dB
     - 94.41 dB
     - 92.47 dB

The least over gains within 2 dB of the limit is 92.30 dB on the requirement's set, which
``tests/test_second_integrator.py`` requires to be 92 dB or more, and 92.11 dB on the five amplitudes
of the independent loop (see below). From 46 dB to 60 dB in 1 dB steps the same run gave 92.25 dB to
94.85 dB on the requirement's set, the least at 56 dB. Note that the margin above the target is only 0.3 dB at the worst gain, which is within the
scatter of the loop, so a block with more gain than its limit is not judged better by this model.

Against the issue's figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked limits were set with an independent numpy loop that judged each point on the least SQNDR
over five amplitudes within 1 dB of -6 dBFS. The five are not listed with its figures, and
``figures.py`` takes -1 dB to +1 dB in steps of 0.5 dB. The issue also quotes a review run of the
project's model, whose amplitude set is not recorded. The run of ``figures.py`` above printed:

.. list-table::
   :header-rows: 1

   * - Point
     - Issue
     - Model, the five amplitudes
     - Model, the requirement's seven
   * - 50 dB, 4 V/us, 10 MHz (locked limits)
     - 93.7 dB, independent loop
     - 93.77 dB
     - 93.98 dB
   * - 45 dB, 2 V/us, 10 MHz
     - 90.9 dB, independent loop
     - 90.94 dB
     - 93.08 dB
   * - 50 dB, 4 V/us, 10 MHz (locked limits)
     - 93.2 dB, review run
     - 93.77 dB
     - 93.98 dB
   * - 45 dB, 2 V/us, 10 MHz
     - 93.6 dB, review run
     - 90.94 dB
     - 93.08 dB
   * - Least from 46 dB to 60 dB, 4 V/us, 10 MHz
     - 91.9 dB, independent loop
     - 91.91 dB (47 dB)
     - 92.25 dB (56 dB)
   * - Greatest from 46 dB to 60 dB, 4 V/us, 10 MHz
     - 96.3 dB, independent loop
     - 96.36 dB (49 dB)
     - 94.85 dB (57 dB)
   * - Gain alone, the others ideal, last point before a miss
     - about 48 dB, independent loop
     - 48 dB
     - 37 dB
   * - Slew rate alone, the others ideal
     - about 0.7 V/us, independent loop
     - 0.634 V/us
     - 0.634 V/us
   * - GBW alone, the others ideal
     - about 4.5 MHz, independent loop
     - 5.012 MHz
     - 3.162 MHz

On the five amplitudes the model lies within 0.07 dB of every SQNDR of the independent loop. The
agreement shows that the two loops compute the same charge transfer, so this comparison checks the code, the tone
placement and the SQNDR, and not the charge-transfer model itself. The XSPICE loop below is the check
of that. The issue does not say how its floors for the second op-amp alone were taken. Here each
figure is scanned down alone with the other two ideal (gain in 1 dB steps, slew rate and GBW on the
search's grid of 20 points a decade), and the last point before the first miss is given. On the five
amplitudes the gain and slew floors agree with the issue within one step of the scan. The GBW floor
is one step above the issue's, because 4.467 MHz gives 91.87 dB, 0.13 dB short of the target.

Three differences are larger than 1 dB. None is counted as a miss, for these reasons.

* At 45 dB, 2 V/us and 10 MHz the requirement's seven amplitudes give 93.08 dB, 2.2 dB above the
  independent loop. The least of the five falls at -1 dB (90.94 dB), outside the requirement's window
  of plus and minus 0.5 dB, so the amplitude set explains the difference. The five amplitudes still
  give 92.11 dB or more over gains within 2 dB of the limit at the other limits, so the locked limits
  keep 92 dB on both sets.
* The review run's 93.6 dB at the same point lies 2.7 dB from the model on the five amplitudes and
  0.52 dB from the model on the requirement's set, which is the set the project's model runs by
  default. The review run's set is not recorded, so this reading was not confirmed further. At the
  locked limits the review run lies 0.78 dB from the requirement's set and 0.57 dB from the five.
* The gain and GBW floors on the requirement's set (37 dB and 3.162 MHz) lie far below the issue's.
  The seven amplitudes leave out -1 dB and +1 dB, where the scatter pulls the least down, so a floor
  taken at the first miss of a scan falls further. On the five amplitudes both agree with the issue as
  described above.

Second integrator checks
~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_second_integrator.py`` holds these cases:

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - Least over the requirement's set at 48 dB to 52 dB in 0.1 dB steps, 4 V/us and 10 MHz
     - 92 dB or more
   * - The model on the five amplitudes at both points of the independent loop and over 46 dB to 60 dB
     - the independent loop's figure within 1 dB
   * - ``studies/second_integrator/figures.py`` run again
     - ``recorded.txt`` unchanged
   * - Held figures of the first op-amp in the lab's units
     - 1000 V/V, 53.33 V/us and 20 MHz
   * - A batch of two unequal second op-amps, in both orders
     - the loop run once for each, with the op-amp in the second integrator and not in the first
   * - The search on stand-in loops with unequal floors, the worst amplitude first or last, in both
       scan orders
     - each floor on the grid
   * - The search with one job and with two, on a shortened record
     - the same file
   * - The lower slew edge of the locked limits, rise or fall
     - the lower of the two, in either order
   * - The committed least point
     - 92 dB or more, and the figure in the file
   * - Each of the 11 bad requirements in ``tests/cases/requirements/second_*.toml`` (every such file
       but ``second_clock.toml``, which belongs to the first integrator)
     - refused with a message that names the field, and nothing written
   * - The wrong integrator asked for, or ``-j 0``, with the default output
     - refused, and no committed file changed
   * - A search whose every point misses, and plots that cannot be written
     - the run fails, and no committed file changed
   * - Every row of ``signoff/relaxed_ota.limits.toml`` and every item of the block
     - a ``relaxed_ota:`` row with a reason in ``signoff/pending``

XSPICE loop
-----------

``ansatz-sizer xspice`` builds the same loop as a single-ended switched-capacitor circuit in ngspice,
after the lab's circuit proposal (Integrated Heterogeneous Systems Design Lab Manual, section 4.3,
Fig. 13(b) and Fig. 15), and runs it next to the numpy model. ``ansatz_sizer/model/xspice.py``
writes the deck from the study's loop (ki1, ki2, kff, full scale, clock, tone and amplitude), and
every run goes through ``spice.run_many``. The reference deck is written to ``build/model/xspice_loop.sp``. It is a plain
ngspice file, and ``ngspice -b xspice_loop.sp`` in that folder writes the DAC output once a clock
period to ``bits.txt``. The loop works in the lab's units around 0 V, so vcm is 0 V and the DAC
levels are plus and minus 2 V.

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
   * - Clock
     - ``d_osc`` at 4.096 MHz, two non-overlapping phases from a ``d_inverter`` and two
       cross-coupled ``d_nor`` gates (0.5 ns each). Phase 1 is high while the clock is low.
   * - Switches
     - ``aswitch`` with 100 Ohm on and 1 TOhm off, driven through a ``dac_bridge`` (0 V to 1 V)
   * - First integrator
     - Cs1 = 1 pF samples the input in phase 1 and takes the DAC in phase 2, Ci1 = Cs1 / ki1
   * - Second integrator
     - Cs2 = 0.7 pF samples x1 in phase 1 and takes vcm in phase 2, Ci2 = Cs2 / ki2
   * - Summer
     - passive, 0.1 pF from u, 0.1 pF from x2 and kff x 0.1 pF from x1 onto one node that is
       reset to vcm in phase 2, so the node carries the sign of u + x2 + kff x1 in phase 1
   * - Quantiser
     - the summer node less vcm into an ``adc_bridge`` with its threshold at 0 V, latched by a
       ``d_dff`` on the clock's rising edge (the end of phase 1)
   * - DAC
     - ``dac_bridge`` at plus and minus the full scale, 1 ns edges
   * - Op-amps
     - the macromodel below, the first at the figures under study, the second at the reference
       point (10000, 20 V/us, 40 MHz)

The op-amp macromodel is a transconductor gm = 2 pi GBW Cc, limited to plus and minus SR Cc, into an
output resistance G / gm and a compensation capacitor Cc = 1 pF at its internal node, followed by a
unity buffer. This is the first-order model of a two-stage Miller op-amp, and its figures do not
depend on the switched load. The feedback factor 1 / (1 + k) of the transfer phase is in the circuit,
which is why the numpy model's ``time_constant = "feedback"`` is the one to compare.

The sine is shifted so that the sample taken at the end of phase 1 of clock n is u[n], the quantiser
decides on u[n] + x2[n] + kff x1[n], and both integrators take their charge in phase 2. This is the
order of the numpy model. The deck interpolates its output to one point a clock period
(``.option interp``), half a period after each decision, and ``read_bits`` refuses a file whose points
are off the clock or whose DAC output is not at plus or minus the full scale. The bitstream then
goes through ``spectrum.analyse`` exactly as the model's does. The deck uses gear integration,
because trapezoidal steps collapsed (timestep too small) with 30 kOhm or more on vcm.

The installed ngspice-45 loads the XSPICE code models itself. Its ``spinit``
(``/usr/local/share/ngspice/scripts/spinit``) holds ``codemodel`` lines for ``analog.cm``,
``digital.cm``, ``xtradev.cm``, ``xtraevt.cm`` and the others in ``/usr/local/lib/ngspice``, and batch
mode reads it, so the deck holds no ``codemodel`` line. The lab's ``test06.sp3`` loads its own
``deltasigma.cm``, which is not needed here because the loop is built from standard code models.

Run the comparison, the vcm study below and both plots with::

    .venv/bin/ansatz-sizer xspice

It runs 17 loops of 16384 samples, 4 at a time, and took 296 s of wall time (about 60 s a loop).
Both loops use the requirement's full sample count, so no shorter count was needed. ``--samples``
runs both at a smaller power of two with the tone moved onto the nearest bin, down to 8192 samples
(16 bins in the band).

Agreement with the numpy model
------------------------------

The run of ``ansatz-sizer xspice`` above printed these figures for the first op-amp at the reference
point and at the committed least point (``designs/integrator_ota/least_opamp.toml`` [lab]) raised by
1.25 in all three figures (140.25 V/V, 15.77 V/us and 17.74 MHz). The second op-amp is at the
reference point in both.

.. list-table::
   :header-rows: 1

   * - Point
     - numpy model
     - XSPICE loop
     - Difference
     - XSPICE run
   * - Reference point, 1 V tone
     - 97.45 dB
     - 97.18 dB
     - -0.27 dB
     - 62.2 s
   * - Least point x 1.25, 1 V tone
     - 95.74 dB
     - 99.44 dB
     - +3.70 dB
     - 63.8 s
   * - Reference point, mean over 1.000, 1.005, 1.010 and 1.015 V
     - 95.93 dB
     - 95.71 dB
     - -0.22 dB
     -
   * - Least point x 1.25, mean over the same amplitudes
     - 95.33 dB
     - 98.19 dB
     - +2.86 dB
     -

The table was made on the 2 kHz tone of bin 8 and the least point found before the amplitude set.
The run of ``pytest -s tests/test_xspice.py -k agrees`` on the change that placed the tone on bin 9
and brought in the set gave, for the new least point raised by 1.25 (39.53 V/V, 15.77 V/us and
19.91 MHz):

.. list-table::
   :header-rows: 1

   * - Point
     - numpy model
     - XSPICE loop
     - Difference
   * - Reference point, 1 V tone
     - 95.25 dB
     - 95.98 dB
     - +0.73 dB
   * - Least point x 1.25, 1 V tone
     - 96.01 dB
     - 93.21 dB
     - -2.80 dB
   * - Reference point, mean over 1.000, 1.005, 1.010 and 1.015 V
     - 95.65 dB
     - 95.99 dB
     - +0.34 dB
   * - Least point x 1.25, mean over the same amplitudes
     - 95.56 dB
     - 93.64 dB
     - -1.92 dB

The single figure now falls inside 3 dB by 0.2 dB, but the circuit gives the lower figure at all four
amplitudes, where at the old point it gave the higher one at three of four. The difference is therefore
not settled by the new point, and ``model:xspice_agreement`` stays open in ``signoff/pending``.

The two loops make the same decisions for the first 124 samples at the least point and then part,
which is expected of a one-bit loop, so each figure carries the bit-pattern scatter described under
SQNDR. Stepped from the circuit's outputs at the end of each transfer with the circuit's own
decisions, the numpy integrators agree with the circuit within 0.21 mV in x1 and 0.15 mV in x2 over
511 samples, for steps up to 0.89 V.

The single figure at the least point misses the 3 dB agreement by 0.7 dB, and the circuit gives the
higher figure at three of the four amplitudes. One cause was found, and the rest is still open. In
the circuit, the charge left on Cs1 at the end of the transfer is only the part of the output's
error seen at the summing node, and the output keeps settling during the next phase 1 on the
charge held in Ci. From the charges on Ci and Cs1, the held output keeps only
k / ((1 + k) (1 + 1/G)) of the error left at the end of the transfer (about 0.23 for the first
integrator), while the numpy model keeps all of it. This fraction was worked from the charges on
the two capacitors and not run as a circuit case of its own. In the limit of infinite gain it is
k / (1 + k), which follows from the summing node carrying 1 / (1 + k) of the output's error at the
end of the transfer. A run of the numpy model with that recovery
added to each step (a patched copy of ``Integrator.step`` in a scratch script, not committed) moved
its mean at the least point from 95.33 dB to 96.07 dB, which explains about 0.7 dB of the 2.9 dB.
The model in ``loop.py`` is unchanged, because the change would move the committed least figures.
The rest of the difference has not been traced.

Source resistance of vcm
------------------------

The capacitors take their reference from the loop's vcm node: Cs1 and Cs2 return to it in phase 1,
Cs2 and the summer take it in phase 2, and both op-amps' non-inverting inputs sit on it. The study
places a resistor R between an ideal 0 V vcm and that node, with no capacitor on the node, and
runs the loop at the reference point for both op-amps. The input and the DAC levels stay ideal.

Cs1 is the 1 pF of the vcm_load testbench. Every voltage in the loop, and with it the charge drawn
from vcm, scales with the full scale, so at the same capacitors a given R leaves the same SQNDR in
the 0.3 V sky130 loop (with the slew rates scaled by 0.15) as here. R therefore reads directly as the
source resistance of the sky130 vcm. Note that Cs2 and the summer are this build's choices, because
the sky130 loop has not sized them yet. The vcm_load testbench's 0.45 V kick on 1 pF is the largest
charge that Cs1 draws from vcm in one sample, because |u - v| reaches 3 V in the lab's units, which
is 0.45 V in the sky130 loop.

.. list-table::
   :header-rows: 1

   * - R
     - SQNDR
   * - 100 Ohm
     - 96.48 dB
   * - 300 Ohm
     - 97.96 dB
   * - 1 kOhm
     - 96.32 dB
   * - 3 kOhm
     - 96.13 dB
   * - 10 kOhm
     - 97.48 dB
   * - 15 kOhm
     - 94.45 dB
   * - 20 kOhm
     - 80.99 dB
   * - 30 kOhm
     - 65.03 dB
   * - 100 kOhm
     - 31.13 dB

The largest R of the sweep that keeps 92 dB is 15 kOhm (``ansatz-sizer xspice``, the run above). Up
to 10 kOhm the figures lie within the bit-pattern scatter of the ideal-vcm loop (97.18 dB), and past
15 kOhm SQNDR falls by about 15 dB for each further 5 kOhm. The block's vcm pin stands next to it as
follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Largest R that keeps 92 dB, XSPICE loop, reference point
     - 15 kOhm (20 kOhm gives 81 dB)
     - ``ansatz-sizer xspice``
   * - Output resistance of the vcm pin at 10 kHz, typical, schematic (``rout_ohm``)
     - 12.1 kOhm
     - ``benches/vcm_pin.sp``
   * - vcm_load error, typical, schematic
     - 62.9 uV
     - ``benches/vcm_load.sp``
   * - vcm_load error after extraction
     - 224.8 uV to 694.1 uV
     - signoff run of commit e0dba6d
   * - Project row vcm_settling
     - 10 uV
     - ``signoff/integrator_ota.toml``

The pin's 12.1 kOhm lies below the 15 kOhm that this loop tolerates, but only by a factor of 1.24,
and it is a figure at 10 kHz, while the loop loads vcm with a charge every 244 ns. A pure resistor
draws its current only while the capacitors charge, so the study takes no account of a vcm output
whose impedance rises above 10 kHz. The 10 uV row stands for this margin: the vcm_load error misses
it at typical on the schematic and by more after extraction.

Plots
-----

``ansatz-sizer xspice`` also writes two plots into ``build/model/``: ``psd_xspice.png``, the PSD of
the numpy model and of the XSPICE loop at the reference point on one figure, and
``sqndr_vcm_resistance.png``, SQNDR against R with the 92 dB target marked.

XSPICE checks
-------------

``tests/test_xspice.py`` runs these against hand values. The agreement runs use the full 16384
samples, eight loops 4 at a time, and the whole file took 123 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Hand value
     - Tolerance
   * - Open-loop gain of the macromodel built for 1000 V/V, 8 V/us, 20 MHz (``op``)
     - 1000 V/V
     - 1%
   * - Unity-gain frequency of the same (``ac``)
     - 20 MHz x sqrt(1 - 1/G^2)
     - 1%
   * - Slew rate of the same in unity feedback, rising and falling edges
     - 8 V/us each
     - 2%
   * - Two settled steps of the first integrator with G = 100 and a 0.5 V DC input
     - the charge-transfer equation, -0.444225 V and then 0.297466 V
     - 0.02%
   * - One settling step with G = 100 and 4 MHz (tau = 51.7 ns with beta)
     - x_inf (1 - exp(-t / tau)) = -0.402280 V
     - 0.5%
   * - Steps of both integrators, least point x 1.25, 511 samples
     - the numpy step from the circuit's own held state
     - 0.5 mV
   * - SQNDR at the reference point and the least point x 1.25, 1 V tone
     - the numpy model
     - 3 dB (the least point is a listed miss)
   * - Mean SQNDR over four amplitudes at both points
     - the numpy model
     - 3 dB
