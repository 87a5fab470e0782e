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

The input is a 2 kHz sine of 1 V, which is the lab's -6 dBFS (1 V against 2 V). The loop runs at
4.096 MHz for 16384 samples from zero state, so the tone falls exactly on bin 8 of the 250 Hz bins.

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
92.1 dB and 100.2 dB. A single figure near the 92 dB target therefore says little about a
neighbouring point, which is why the search below never bisects.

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
gave 28.2 V/V, 11.25 V/us and 22.49 MHz instead (94.51 dB), and that GBW floor would be stricter than
the specification's 20 MHz. Read the figures as one point, not as three independent floors.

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
     - 63.1 V/V
     - 112.2 V/V (41.0 dB)
     - 41.0 dB
   * - slew rate
     - 7.962 V/us
     - 12.62 V/us
     - 1.893 V/us
   * - GBW
     - 0.020 MHz
     - 14.19 MHz
     - 14.19 MHz
   * - SQNDR of the three together
     - 97.67 dB
     - 94.08 dB (15.33 bits)
     - the same

The reference point gives 97.45 dB (15.90 bits) with both op-amps at 10000, 20 V/us and 40 MHz. The
ideal loop gives 98.14 dB.

GBW alone matters little in this loop. With an unlimited slew rate, incomplete linear settling only
scales the first integrator's coefficient, and a one-bit quantiser takes up a gain change, so GBW can
fall to 20 kHz. Together with a finite slew rate it cannot, because slewing uses up most of the half
period and the rest must settle. At 12.6 V/us and 14.2 MHz (tau = 14.6 ns) the 0.9 V step slews for
57 ns, which leaves 65 ns, about 4.5 tau, to settle, and 14.2 MHz is the least GBW together.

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
