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

Each integrator works in two phases of half a clock period. In the sampling phase (phase 1) the
sampling capacitors take their inputs, and the quantiser decides at its end. In the transfer phase
(phase 2) both integrators take their charge. Sample n of the loop is computed in this order::

    y[n]    = u[n] + x2[n] + kff x1[n]
    v[n]    = +FS if y[n] > 0, else -FS
    x1[n+1] = I1(x1[n], u[n] - v[n])
    x2[n+1] = I2(x2[n], x1[n])

x1[n] and x2[n] are the integrator outputs at the end of the sampling phase of sample n, which is what
the quantiser, the summer and the second integrator's sampling capacitor see. I1 and I2 are the
updates below over one transfer and the sampling phase after it, with k = ki1 and k = ki2. With ideal
op-amps, I(x, w) = x + k w, and both integrators delay by one sample, so the loop filter from v to y is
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

Here x is the output that the charge on Ci holds once the op-amp has settled in the sampling phase.
Finite gain leaks a fraction of about k/G of it every sample and scales the input by about
1 - (1 + k)/G.

The transfer lasts half a clock period, t = 1 / (2 fs). The op-amp is in feedback with the factor
beta = Ci / (Ci + Cs) = 1 / (1 + k). A single-pole op-amp of gain G and unity-gain frequency GBW then
settles with the time constant::

    tau = 1 / (2 pi GBW (beta + 1/G))

The 1/G term is the op-amp's own output conductance and shortens tau by about 1% at 42 dB.

Let d be the distance from the output at the start of the phase to the output it tends to. A linear
step starts with the slope ``|d|`` / tau. If that is no more than the slew rate SR, the output settles
exponentially and the error left at the end of the half period is ``|d|`` exp(-t / tau). Otherwise the
output slews at SR until the remaining error equals SR tau, which takes::

    ts = |d| / SR - tau

and then settles for the rest of the half period, leaving SR tau exp(-(t - ts) / tau). When ts is longer
than t, the output moves by SR t and no further. The three cases meet where they join, so the update
is continuous in d.

The transfer ends with the output short of x_inf by some error e. When the phase 2 switches open,
the summing node carries only beta of that error, so the charge left on Ci is that of the output::

    x_held = x_inf - k / ((1 + k) (1 + 1/G)) e

In the sampling phase Ci alone is in the feedback path (beta = 1), and the output settles on towards
x_held with tau = 1 / (2 pi GBW (1 + 1/G)), slewing first where the step asks for it, by the same three
cases. The first integrator keeps 0.3 / 1.3 = 23% of the transfer's error, and the sampling phase
recovers the rest before the quantiser decides. x1[n+1] above is the output at the end of this
sampling phase, and the next transfer starts from it and aims at the output given by x_held.

The lab's code model (``zinteg2sc`` in section 4.3) has one phase with tau = 1 / (2 pi GBW) and keeps
the whole error. That form is kept as the option ``time_constant = "lab"`` of the requirement file, for
comparison with the lab's figures. The circuit and the XSPICE build contain beta and the sampling phase
physically, so ``"feedback"`` is the default.

The first integrator's largest step is ki1 (``|u|`` + FS) = 0.3 x 3 V = 0.9 V. At SR t = 0.9 V, about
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

This run of ``ansatz-sizer model`` on the default requirement printed (2026-12-25, worktree at
f0bd3ba with the two-phase integrator of this change, run as
``ansatz-sizer model --out build/least_check.toml --no-plots``, whose output is identical to the
committed ``least_opamp.toml``):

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
     - 7.962 V/us
     - 10.02 V/us
     - 1.504 V/us
   * - GBW
     - 0.7981 MHz
     - 12.65 MHz
     - 12.65 MHz
   * - SQNDR of the three together
     - 93.73 dB
     - 92.23 dB (15.03 bits)
     - the same

Every SQNDR here is the least over the amplitude set. The reference point gives 95.43 dB
(15.56 bits) with both op-amps at 10000, 20 V/us and 40 MHz, and the ideal loop 95.32 dB.

The one-phase model that came before the sampling phase gave 31.62 V/V (30.0 dB), 12.62 V/us and
15.92 MHz together at 93.63 dB, with the reference point at 95.25 dB. The sampling phase moved the
gain floor up by 12 dB and lowered the slew and GBW floors by about 20%. With the whole transfer
error kept, a slow op-amp lost charge that the circuit recovers in the next phase, so speed was
overvalued against gain.

Before the amplitude set, the search judged each point at 1 V on bin 8 and gave 112.2 V/V (41.0 dB),
12.62 V/us and 14.19 MHz together at 94.08 dB, with the reference point at 97.45 dB. The set and the
coherent tone moved the gain floor down by 11 dB, left the slew floor where it was and raised the GBW
floor by 12%. Judged on the new set, the old least point gives 91.18 dB at 1.039 V, so it was not a
floor, and the new point lies elsewhere on the grid rather than beyond it.

The set makes the least figures floors over its seven amplitudes, not over every amplitude between
them. ``studies/amplitude_set/amplitudes.py`` runs 21 amplitudes from 1.00 V to 1.02 V on the default
requirement, and its output is kept in ``studies/amplitude_set/recorded.txt``. That record was made
with the one-phase model and its least point (31.62 V/V, 12.62 V/us, 15.92 MHz), which gave 91.87 dB
to 97.04 dB there, with one of the 21 below 92 dB. It has not been run again for the present least
point. The figure also moves with rounding: that least point with its figures rounded to the four
digits of ``least_opamp.toml`` gave 92.92 dB over the set instead of 93.63 dB. The specification's
limits lie well above every least figure (next section), so the sizing does not rest on this scatter.

GBW alone matters little in this loop. With an unlimited slew rate, incomplete linear settling
mostly scales the first integrator's coefficient, and a one-bit quantiser takes up a gain change, so
GBW alone can fall to 0.80 MHz. Together with a finite slew rate it cannot, because slewing uses up
most of the half period and the rest must settle. At 10.02 V/us and 12.65 MHz (tau = 16.2 ns) the
0.9 V step slews for 73.6 ns, which leaves 48.5 ns, about 3.0 tau, to settle. The transfer then ends
8.1 mV short, Ci keeps 1.9 mV of that, and the sampling phase recovers most of it before the
quantiser decides.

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
   * - One settling step with G = 10 at 1 MHz
     - tau = 1 / (2 pi GBW (beta + 1/G))
     - exact
   * - Transfer and sampling phase at 1 MHz, 0.1 V step
     - Ci holds 0.08721 V, the sampling phase ends at 0.06740 V
     - exact
   * - Share of the transfer error that Ci keeps with G = 10
     - k / ((1 + k) (1 + 1/G))
     - exact
   * - Sampling phase at 5 V/us and 10 MHz after a transfer that slews throughout
     - Ci holds 0.8332 V, the output slews for 28.65 ns and ends 0.225 mV short, both signs
     - exact
   * - Sampling phase at 2 V/us
     - slews another 0.2441 V, both signs
     - exact
   * - Transfer that starts from an output short of its held charge
     - aims at the held charge's x_inf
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
lab's reference point (10000, 20 V/us, 40 MHz) ended at 61.0 dB, 0.3366 V/us and 4.488 MHz
(92.06 dB), with the gain above its limit, and that is why the requirement starts from the limits
(``ansatz-sizer model --integrator second --no-plots -j 2`` on a copy in ``build/check/``,
2026-12-25, with the two-phase integrator).

Running the search
~~~~~~~~~~~~~~~~~~

Run the search with::

    ansatz-sizer model --integrator second -j 2

The least figures are staged under ``build/model/``, the plots go into ``build/model/relaxed_ota/``,
and the file is then moved to ``designs/relaxed_ota/least_opamp.toml`` (generated, committed). With
``-j 2`` or more, the reference point, the scans of each figure alone and the figures at the locked
limits are made in a worker process while the search runs. This took the step from 13.9 s to 10.2 s in the run that added it,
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

These figures come from ``ansatz-sizer model --integrator second -j 4`` (``make model``), run on
2026-12-25 on commit bd88413 with the two-phase integrator of the XSPICE agreement not yet
committed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Each alone, the others ideal
     - Least together, lab loop
     - Least together, sky130 loop
   * - gain
     - 89.13 V/V
     - 112.2 V/V (41.0 dB)
     - 41.0 dB
   * - slew rate
     - 3.357 V/us
     - 2.667 V/us
     - 0.4 V/us
   * - GBW
     - 2.818 MHz
     - 1.413 MHz
     - 1.413 MHz
   * - SQNDR of the three together
     - 92.43 dB
     - 93.51 dB (15.24 bits)
     - the same
   * - SQNDR at the locked limits (50 dB, 4 V/us, 10 MHz)
     -
     - 93.74 dB
     - the same

"The others ideal" means the other two figures of the second op-amp, with the first op-amp held. The
search made 140 evaluations of the set in 7 scans and converged. Every least figure lies below its
limit and the limits together keep 92 dB, so the locked limits will set the sizing of the cell. The
least figures are one point, as for the first integrator, and they move with the point the search
starts from. The slew rate together lies below the slew rate alone because each scan stops at its
first miss, and the loop's scatter lets a point further down pass where a nearer one failed.

Locked limits
~~~~~~~~~~~~~

The run of ``studies/second_integrator/figures.py`` in the same ``make model`` (``recorded.txt``)
judged the locked slew rate and GBW with the gain moved by up to 2 dB in steps of 0.1 dB. Steps that
fine are needed because SQNDR scatters by 2 dB to 4 dB between neighbouring points.

.. list-table::
   :header-rows: 1

   * - Gain
     - Least SQNDR, the requirement's seven amplitudes
     - Least SQNDR, the five amplitudes of the independent loop
   * - 48 dB
     - 94.26 dB
     - 94.26 dB
   * - 49 dB, the least of the 41 points on the five
     - 95.15 dB
     - 91.14 dB
   * - 50 dB (the limit)
     - 93.74 dB
     - 93.74 dB
   * - 51 dB
     - 94.31 dB
     - 94.39 dB
   * - 51.7 dB, the least of the 41 points on the seven
     - 92.02 dB
     - 93.75 dB
   * - 52 dB
     - 93.11 dB
     - 93.83 dB

The least over gains within 2 dB of the limit is 92.02 dB on the requirement's set, which
``tests/test_second_integrator.py`` requires to be 92 dB or more. On the five amplitudes of the
independent loop it is 91.14 dB at 49 dB, and five of the 41 gains give less than 92 dB there, each
at its -1 dB or +1 dB amplitude, outside the requirement's window. From 46 dB to 60 dB in 1 dB steps
the same run gave 92.53 dB to 95.58 dB on the requirement's set. Note that the margin above the
target is only 0.02 dB at the worst gain, which is within the scatter of the loop, so a block with
more gain than its limit is not judged better by this model.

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
     - 93.74 dB
     - 93.74 dB
   * - 45 dB, 2 V/us, 10 MHz
     - 90.9 dB, independent loop
     - 92.08 dB
     - 94.83 dB
   * - 50 dB, 4 V/us, 10 MHz (locked limits)
     - 93.2 dB, review run
     - 93.74 dB
     - 93.74 dB
   * - 45 dB, 2 V/us, 10 MHz
     - 93.6 dB, review run
     - 92.08 dB
     - 94.83 dB
   * - Least from 46 dB to 60 dB, 4 V/us, 10 MHz
     - 91.9 dB, independent loop
     - 91.14 dB (49 dB)
     - 92.53 dB (46 dB)
   * - Greatest from 46 dB to 60 dB, 4 V/us, 10 MHz
     - 96.3 dB, independent loop
     - 94.75 dB (60 dB)
     - 95.58 dB (54 dB)
   * - Gain alone, the others ideal, last point before a miss
     - about 48 dB, independent loop
     - 46 dB
     - 39 dB
   * - Slew rate alone, the others ideal
     - about 0.7 V/us, independent loop
     - none, the first point gives 91.11 dB
     - 0.5036 V/us
   * - GBW alone, the others ideal
     - about 4.5 MHz, independent loop
     - none, the first point gives 90.84 dB
     - 2.818 MHz

At the locked limits the model lies within 0.04 dB of the independent loop. The one-phase model that
came before the sampling phase lay within 0.07 dB of every figure of the independent loop on the five
amplitudes (``recorded.txt`` at 0afdb40), so the independent loop computes the one-phase charge
transfer, in which the whole transfer error stays on Ci. The present model recovers the part of that
error which the sampling phase settles out, as the XSPICE loop does cycle by cycle (see "Agreement"
below), and the figures away from the limits move by more than 1 dB.

These differences are larger than 1 dB:

* At 45 dB, 2 V/us and 10 MHz the five amplitudes give 92.08 dB, 1.18 dB above the independent loop,
  because the sampling phase recovers part of the slow op-amp's transfer error. This is a listed miss
  of ``tests/test_second_integrator.py`` (xfail). The requirement's seven give 94.83 dB, and the
  least of the five falls at -1 dB, outside the requirement's window of plus and minus 0.5 dB.
* The greatest SQNDR over 46 dB to 60 dB on the five amplitudes is 94.75 dB against the independent
  loop's 96.3 dB, 1.55 dB lower, and the least is 91.14 dB against 91.9 dB. The scatter from point to
  point is 2 dB to 4 dB in both loops, and the two loops no longer compute the same transfer, so the
  extremes fall at other gains. This is also a listed miss (xfail).
* The review run's 93.6 dB at 45 dB lies 1.52 dB from the model on the five amplitudes and 1.23 dB
  from the requirement's set. The review run's set and model version are not recorded, so the
  difference is not explained further.
* The floors of each figure alone on the five amplitudes cannot be compared. The five include the
  -1 dB amplitude, which misses 92 dB at the slew and GBW scans' first point with the other figures
  ideal, so these scans find no floor. On the requirement's set the floors lie below the issue's.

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
     - the independent loop's figure within 1 dB (listed misses at 45 dB and over the gain span)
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

Both blocks' extracted figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/two_blocks/two_blocks.py`` runs the model with both op-amps at their signed-off figures
after RC extraction. For each block it reads the sign-off run's ``spec/values.csv`` and
``report.json`` (by default under ``build/signoff/CELL/``) and takes the least gain, unity-gain
bandwidth, rising slew rate and falling slew rate over every corner, each at its own corner. The
slower edge stands for the slew rate, as in the modulator bench. It refuses a run whose table lacks a
row or a column, holds a value that is not a finite number, judged a row on the schematic, or whose
least value differs from the report's own figure. ``--first-datasheet`` takes the first block's four
figures from the Specification table of its datasheet instead, which names its sign-off run. The loop,
tone and amplitude set are those of ``requirements/first_integrator.toml``, and the figure is the
least SQNDR over the set. It is a stretch figure against 92 dB and gates nothing.

Run it from the top of the repository with::

    .venv/bin/python studies/two_blocks/two_blocks.py [--first FOLDER] [--second FOLDER] [--first-datasheet FILE]

This run gave 94.39 dB, the least of the seven at 1 V (``studies/two_blocks/recorded.txt``,
generated, made at commit 986c5ce with
``.venv/bin/python studies/two_blocks/two_blocks.py --first-datasheet designs/integrator_ota/datasheet.md``
on 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Gain
     - Slew rate (slower edge)
     - UGBW
     - Sign-off run
   * - First, ``integrator_ota``
     - 61.072 dB (sf_cold_low)
     - 16.457 V/us, rise (fs_hot_low_cap_high)
     - 22.349 MHz (fs_hot_low_cap_high)
     - ``signoff run signoff/integrator_ota.toml`` of commit 06b4892, from ``designs/integrator_ota/datasheet.md``
   * - Second, ``relaxed_ota``
     - 61.091 dB (sf_cold_low)
     - 9.124 V/us, rise (sf_hot_low)
     - 11.897 MHz (fs_hot_low_cap_high)
     - ``signoff run signoff/relaxed_ota.toml -j 8`` on the tree of 84560f2 (report.json SHA-256
       99a166c3, verdict OPEN), in ``build/signoff/relaxed_ota/``

The seven amplitudes gave 98.63, 97.58, 95.26, 94.39, 95.20, 97.31 and 95.26 dB. Each figure is the
worst of its own corner, so no corner holds all six at once and the point is more pessimistic than
any corner of the two blocks.

``tests/test_two_blocks.py`` checks the pick with unequal values in both orders, the slower edge in
both orders, tied corners, a missing or garbled table, report, datasheet or row, and the stretch
verdict at 92.00 dB and 91.99 dB. It also runs both op-amps at their locked limits (60 dB, 8 V/us,
20 MHz and 50 dB, 4 V/us, 10 MHz), which must give the 93.74 dB that the model and the XSPICE loop
give there (section "Agreement with the numpy model") within 0.005 dB, and the two op-amps swapped,
which must differ from it by more than 0.5 dB (96.43 dB).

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
     - two instances of the macromodel below, ``opamp1`` and ``opamp2``, each built from its own gain,
       slew rate and GBW

The op-amp macromodel is a transconductor gm = 2 pi GBW Cc into a compensation capacitor
Cc = 1 pF at its internal node, followed by a unity buffer. The output conductance gm / G is taken
from the transconductor's current before that current is limited to plus and minus SR Cc, so the
slew rate is the same at every output level. This is the first-order model of a two-stage Miller
op-amp, and its figures do not depend on the switched load. The feedback factor 1 / (1 + k) of the
transfer phase is in the circuit, which is why the numpy model's ``time_constant = "feedback"`` is
the one to compare.

The sine is shifted so that the input that Cs1 holds when its phase 1 switches open is u[n]. Those
switches open one gate delay after the clock's rising edge, and while closed Cs1 lags the input by
the two 100 Ohm switches into 1 pF, so the sample is taken 0.3 ns after the edge. The quantiser
decides on u[n] + x2[n] + kff x1[n], and both integrators take their charge in phase 2. This is the
order of the numpy model. Each op-amp's feedback changes only where the phase 2 switches turn, two
gate delays (1 ns) after each clock edge, so the deck interpolates its output to those instants
(``.option interp``). A comparison run writes the DAC output, x1 and x2 every half period, which
gives each integrator's output at the end of its sampling phase and of its transfer, and the
sample of the DAC that follows each decision. ``read_phases`` and ``read_bits`` refuse a file that
cannot be parsed, whose points are off those instants or short of the record, or whose DAC output is
not at plus or minus the full scale. The bitstream then goes through ``spectrum.analyse`` exactly as
the model's does. The deck uses gear integration, because trapezoidal steps collapsed (timestep too
small) with 30 kOhm or more on vcm.

The installed ngspice-45 loads the XSPICE code models itself. Its ``spinit``
(``/usr/local/share/ngspice/scripts/spinit``) holds ``codemodel`` lines for ``analog.cm``,
``digital.cm``, ``xtradev.cm``, ``xtraevt.cm`` and the others in ``/usr/local/lib/ngspice``, and batch
mode reads it, so the deck holds no ``codemodel`` line. The lab's ``test06.sp3`` loads its own
``deltasigma.cm``, which is not needed here because the loop is built from standard code models.

Run the comparison, the vcm study below and both plots with::

    .venv/bin/ansatz-sizer xspice -j 2

It runs 30 loops of 16384 samples (21 for the comparison and 9 for the vcm study), 2 at a time, and
took 812 s of wall time (about 54 s a loop). Both loops use the requirement's full sample count.
``--samples`` runs both at a smaller power of two with the tone moved onto the nearest bin, down to
8192 samples (16 bins in the band). ``--first-limits`` and ``--second-limits`` name the locked limits
files of the third point below.

Agreement with the numpy model
------------------------------

Both loops run on the same input, the coherent 2.25 kHz tone at each of the seven amplitudes of the
model's set, for 16384 samples. Each point is judged as the search judges it, on the least SQNDR over
the set, and the two loops agree at a point when their least figures lie within 3 dB. The comparison
runs three points:

.. list-table::
   :header-rows: 1

   * - Point
     - First op-amp
     - Second op-amp
   * - Reference
     - 10000 V/V, 20 V/us, 40 MHz
     - the same
   * - Least x 1.25
     - ``least_opamp.toml`` [lab] raised by 1.25 in all three figures: 157.4 V/V, 12.53 V/us,
       15.81 MHz
     - the reference
   * - Second integrator's limits
     - the minimums of ``signoff/integrator_ota.limits.toml``: 60 dB, 8 V/us, 20 MHz
     - the minimums of ``signoff/relaxed_ota.limits.toml``: 50 dB, 4 V/us, 10 MHz

The limits files give slew rates in the sky130 loop's volts, and the comparison divides them by the
scale of ``[modulator.sky130]`` (0.3 V / 2 V), so the lab loop runs the first op-amp at 53.33 V/us and
the second at 26.67 V/us. Where a file's rising and falling limits differ, the slower edge is taken.

This run of ``ansatz-sizer xspice -j 2`` (2026-12-25, worktree at f0bd3ba with this change) printed:

.. list-table::
   :header-rows: 1

   * - Point
     - numpy model, least over the set
     - XSPICE loop, least over the set
     - Difference
   * - Reference
     - 95.43 dB
     - 95.63 dB
     - +0.20 dB
   * - Least x 1.25
     - 95.60 dB
     - 94.40 dB
     - -1.20 dB
   * - Second integrator's limits
     - 93.74 dB
     - 93.74 dB
     - 0.00 dB

The three points agree within 3 dB, so ``model:xspice_agreement`` is met and has left
``signoff/pending``. The run of ``pytest -s tests/test_xspice.py`` on the same worktree and date gave
the same figures.

Both sides were changed to reach this. The model's charge transfer was brought to what the circuit
does, and the deck was corrected where it measured something other than the loop:

.. list-table::
   :header-rows: 1

   * - Side
     - Change
   * - Model
     - The output settles on in the sampling phase (beta = 1) towards the charge that Ci holds, which
       keeps k / ((1 + k) (1 + 1/G)) of the transfer's error (section "Integrator update"). Both phases
       slew first where the step asks for it.
   * - Model
     - The time constant holds the op-amp's own 1/G, tau = 1 / (2 pi GBW (beta + 1/G)).
   * - Deck
     - The macromodel's output conductance was a resistor outside the current limit, so at low gain
       its current added to or took from the slew current with the output level (4.2 V/us at 30 V/V,
       20 MHz and 1 V). It now lies inside the limit.
   * - Deck
     - The outputs are read two gate delays after each clock edge, where the phase 2 switches turn,
       instead of at the edge, and the sine is shifted by the 0.3 ns at which Cs1 takes its sample.

Cycle by cycle, the two loops make the same decisions until the first sample where the streams
part, and before it they see the same input and the same DAC. Their outputs may then differ only by
what each cycle leaves, summed, and x2 sums x1's difference. The table gives, over the seven
amplitudes, the first parting and the largest difference (XSPICE less numpy, either sign) before it
at the end of each phase, from the same run:

.. list-table::
   :header-rows: 1

   * - Point
     - Streams part at sample
     - x1, end of sampling
     - x1, end of transfer
     - x2, end of sampling
     - x2, end of transfer
   * - Reference
     - 3161 to 13858
     - 0.0007 mV
     - 0.0007 mV
     - 0.915 mV
     - 0.915 mV
   * - Least x 1.25
     - 87 to 452
     - 0.421 mV
     - 0.434 mV
     - 53.70 mV
     - 53.99 mV
   * - Second integrator's limits
     - 601 to 11862, never at four of the seven amplitudes
     - 0.0017 mV
     - 0.0020 mV
     - 0.378 mV
     - 0.397 mV

The one-cycle check of ``tests/test_xspice.py`` runs 512 samples of the circuit and steps the model
through one transfer and one sampling phase from each of the circuit's sampled outputs, with the
circuit's own decisions. At the least point x 1.25 the model lands within 21.7 uV of the circuit's x1,
where the output moves by up to 937.5 uV in the sampling phase, and at the second integrator's limits
within 68.4 uV of x2, against 3580 uV.

The SQNDR figures alone do not single out the model's change. The one-phase model without the 1/G
term, run in a scratch script against the XSPICE bitstreams of the same run, gives differences of
+0.38 dB, -1.80 dB and -0.24 dB at the three points, also inside 3 dB. Cycle by cycle it parts from the
circuit after 66 to 122 samples at the least point x 1.25, with x1 up to 4.63 mV apart, and after 72
to 747 samples at the second integrator's limits, with x2 up to 18.0 mV apart. The two-phase model
stays about ten times closer in x1 at the least point x 1.25 and 45 times closer in x2 at the
second integrator's limits.

The disagreement that kept the row open was recorded at an earlier least point raised by 1.25
(39.53 V/V, 15.77 V/us and 19.91 MHz), found by the one-phase model, where that model gave 96.01 dB
and the former deck 93.21 dB at 1 V. A run of the present deck at that point over the set
(a scratch script, not committed, that calls ``agreement_runs``, ``simulate`` and
``judge_agreement`` of ``xspice.py`` with the runs 2 at a time, 2026-12-25) gave 91.23 dB, and the
two-phase model 91.32 dB, 0.09 dB apart, with x1 within 0.006 mV before the streams part (after 522 to 9704 samples).
The one-phase model gives 92.26 dB there, 1.03 dB above the circuit, and parts after 93 to 274
samples with x1 up to 1.31 mV apart. Note that both the circuit and the two-phase model put that
point below 92 dB, which agrees with the search now stopping at 42 dB of gain instead of 30 dB.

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
charge that Cs1 draws from vcm in one sample, because ``|u - v|`` reaches 3 V in the lab's units, which
is 0.45 V in the sky130 loop.

.. list-table::
   :header-rows: 1

   * - R
     - SQNDR
   * - 100 Ohm
     - 95.35 dB
   * - 300 Ohm
     - 96.46 dB
   * - 1 kOhm
     - 96.42 dB
   * - 3 kOhm
     - 96.73 dB
   * - 10 kOhm
     - 95.39 dB
   * - 15 kOhm
     - 94.84 dB
   * - 20 kOhm
     - 80.38 dB
   * - 30 kOhm
     - 65.17 dB
   * - 100 kOhm
     - 30.96 dB

The sweep runs at the 1 V tone alone. The largest R of the sweep that keeps 92 dB is 15 kOhm
(``ansatz-sizer xspice -j 2``, the run above, and the same before this change's deck corrections). Up
to 15 kOhm the figures lie within the bit-pattern scatter of the ideal-vcm loop (95.63 dB), and past
15 kOhm SQNDR falls by about 15 dB for each further 5 kOhm. The block's vcm pin stands next to it as
follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Largest R that keeps 92 dB, XSPICE loop, reference point
     - 15 kOhm (20 kOhm gives 80 dB)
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
samples, 21 loops 2 at a time, and together with ``tests/test_model.py`` the file took 552 s
(``pytest -s tests/test_model.py tests/test_xspice.py``, 2026-12-25).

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
   * - Slew rate of a 30 V/V macromodel between 0.7 V and 1.3 V
     - 8 V/us each
     - 2%
   * - Two settled steps of the first integrator with G = 100 and a 0.5 V DC input
     - the charge-transfer equation, -0.444225 V and then 0.297466 V
     - 0.02%
   * - One settling step with G = 100 and 4 MHz (tau = 51.1 ns with beta and 1/G)
     - x_inf (1 - exp(-t / tau)) = -0.403547 V
     - 0.5%
   * - Phase controls written every 10 ps over four periods
     - phase 1 ends 0.5 ns after the rising edge and starts 1.5 ns after the falling edge, phase 2
       turns 1.0 ns after every edge
     - 20 ps
   * - One cycle of both integrators from the circuit's sampled outputs, 512 samples, at the least
       point x 1.25 and at the second integrator's limits
     - the numpy cycle
     - 5% of the move in the sampling phase, or 2 uV
   * - Least SQNDR over the set at the three points
     - the numpy model
     - 3 dB
   * - Streams before they part, at the three points and every amplitude
     - the same decisions for at least 50 samples, x1 within 1 mV (the model without its sampling
       phase leaves 1.5 mV to 4.4 mV at the least point x 1.25)
     -
   * - Cycle comparison of four hand-made samples
     - parts at sample 2, differences taken before it
     - exact
   * - Greatest difference and first parting, unequal values in both orders
     - the greater in size, the earlier parting
     - exact
   * - Least figures 3.00 dB and 3.01 dB apart, either loop the lower, either order
     - agree, disagree
     - exact
   * - Slew limits of 4 and 6 V/us in both orders
     - the slower edge
     - exact
   * - Limits of the locked files
     - 60 dB, 53.33 V/us, 20 MHz and 50 dB, 26.67 V/us, 10 MHz
     - 0.01%

A missing, short, garbled or non-finite trajectory, phase file, bit file, limits file or run is
refused with an error in every case of these tests, and never compared.
