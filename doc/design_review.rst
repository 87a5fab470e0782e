Design review faults
====================

The integrator OTA plan was read against nine faults found in its design review, and a second
review added two cases on the common-mode reference. Later runs of the sizer found three more. The
reviews of the proposed common-mode references R1, R3 and R4 and the runs that followed each of them
come last. This page lists each fault, what was done about it and which test, run or open item
covers it. An entry that names a row of ``signoff/pending`` is
still open, and that row holds it until the work lands.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Project ngspice runs lack the kit's ``set ngbehavior=hsa``, so an nf = 20 device carries the
       wrong current and the project disagrees with sign-off.
     - high
     - The runner in ``ansatz_sizer/spice.py`` writes ``set ngbehavior=hsa`` and ``set ng_nomodcheck``
       as ``.spiceinit`` into every run folder.
     - ``tests/test_spice.py``: an nf = 20 nfet_01v8_lvt and pfet_01v8_lvt against twenty single
       fingers, within 1%.
   * - 2
     - An opened tail lowers the supply current, and a row with only a maximum cannot catch it.
     - high
     - The supply floor (least measured current less half the least tail current) is written by
       ``ansatz-sizer verify`` into the row ``supply_current_floor``.
     - ``ansatz-sizer verify`` writes the floor into ``signoff/integrator_ota.toml``, and
       ``tests/test_verify.py`` checks the row against ``designs/integrator_ota/verification.md``. The
       fault entry is open in ``fault:opened_tail``.
   * - 3
     - No fixed input common mode fits every corner, and the slew step leaves the checked range.
     - high
     - The block has its own reference on the ``vcm`` pin (M9 to M12), and every bench takes its input
       common mode from it. The slew bench steps 0.2 V centred on vcm. The reference differs from the
       plan's formula because of case 1 of the second review below.
     - The project rows ``gain_at_step_low`` and ``gain_at_step_high`` (bench ``swing``) judge the
       gain at both ends of the step at every corner. The sizer checks VDS >= VDSAT + 50 mV for every
       device that must be saturated at vcm and vcm plus and minus 0.1 V at all 21 corners
       (``Circuit.headroom`` in ``ansatz_sizer/prediction.py``), and ``tests/test_size.py`` has a
       candidate just past that limit.
   * - 4
     - Bisecting each op-amp figure alone for the modulator returns a point that fails when the three
       are combined, because SQNDR is not monotonic.
     - high
     - A fixed logarithmic grid scanned downward, first along a common scale and then one parameter at
       a time from where it stands, with the others held, until nothing changes
       (``ansatz_sizer/model/search.py``).
     - ``tests/test_model.py``: ``test_committed_least_point_reaches_the_target`` runs the model at the
       committed least point (94.08 dB), and ``test_scan_stops_before_the_first_miss`` gives a scan
       a profile that falls below 92 dB, rises and falls again, and ties with 92 dB, and checks that
       it keeps the point before the first miss. In this project's model the naive answer (each figure
       alone with the others ideal) happens to pass when combined, 97.67 dB in the run of
       ``ansatz-sizer model`` quoted in ``doc/modulator.rst``, because GBW alone falls to 20 kHz and
       then never meets a slewing step. The search does not rely on that.
   * - 5
     - The doubled Miller capacitor, planted before the sizer's correction loop, is corrected away.
     - high
     - The patch doubles Cc in the netlist and layout generators, and the fault build reruns only those
       two steps.
     - The ``[[fault]]`` entry ``doubled_miller_cap`` in ``signoff/integrator_ota.toml``, whose build
       is ``make views`` in the copy. The README gives the figure it moved.
   * - 6
     - CI overruns 60 minutes on 2 cores.
     - high
     - The full schematic verification runs outside CI. The README records measured times of
       ``signoff run`` with ``-j 8`` and ``-j 2`` and of the whole ``.ci/run``.
     - The timed runs in the README. CI runs one sizing pass and ``ansatz-sizer verify --short``
       (typical and the two corners with the least predicted margin, mismatch copies in one deck), and
       the full verification runs outside CI.
   * - 7
     - Phase margin is predicted without drain, overlap and wiring capacitance.
     - high
     - Tables swept with the generators' ad, as, pd and ps, and 20 fF of wiring on the two inner
       nodes.
     - ``ansatz-sizer lut`` sweeps the generators' ad, as, pd and ps and stores capbd, capbs, cgdo and
       cgso, and ``tests/test_lut.py`` compares a table point with a direct operating point within 1%.
       The wiring allowance sits in ``requirements/first_integrator.toml``. The prediction test
       (``ansatz-sizer check-prediction``) compares the predicted phase margin with the loop bench at
       typical within 4 deg. Finding 1 below adds the intrinsic charge terms.
   * - 8
     - The stage-two short voids the ac run instead of failing gain.
     - medium
     - The unity-gain measure of the ac bench is listed in the bench's ``may_fail``, so ``gain_db`` is
       still judged when there is no crossing.
     - ``benches/ac.sp`` and its ``may_fail`` entry. The fault entry is open in
       ``fault:stage2_input_output_short``.
   * - 9
     - Offset is predicted from the per-device mismatch coefficient as if it were the pair's, with a
       margin of 10%.
     - medium
     - The pair term is sqrt(2) times the per-device term, the mirror term is weighted by gm3/gm1, and
       the row gets 30% of margin.
     - ``tests/test_size.py`` compares the predicted sigma with a hand calculation, and
       ``tests/test_verify.py`` compares it with 30 mismatch copies at typical within 25%. The offset
       row itself is judged by ``signoff run`` over 30 samples at every corner.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What was done
     - Covered by
   * - 1
     - The plan's reference, vcm = VGS3 - VSG1 + 0.3 V, gives at most 0.17 V at sf, -40 C and
       1.35 V, so M6 has no headroom and the integrator clips at vss.
     - The case holds. One operating point of the first sizing at sf, -40 C and 1.35 V gives
       VGS3 = 0.553 V and VSG1 = 0.678 V, so the plan's formula gives vcm = 0.175 V. A follower held
       there leaves M6 with VDS = 0.178 V against VDSAT = 0.090 V, and 0.078 V at the bottom of the
       step. The block's reference is instead a pfet_01v8_lvt diode (M9) from vdd in strong
       inversion, fed by an nfet mirror (M10 to M12), so vcm = VDD - VSG9. VSG9 tracks VSG1 and sits
       0.3 V to 0.5 V above it, which puts vcm at 0.367 V at that corner and between 0.37 V and
       1.05 V over the 21 corners on the schematic.
     - Rows ``gain_at_step_low`` and ``gain_at_step_high``.
   * - 2
     - vcm must absorb the charge of the switched-capacitor network, but it is a small bias branch
       tested only as a gate bias.
     - Each half period at 4.096 MHz, a 1 pF sampling capacitor moves by up to 0.45 V (0.3 V DAC
       and 0.15 V tone), so vcm must absorb 0.45 pC in 122 ns. The allowed error at the end of the
       half period is 10 uV, about -90 dB of the 0.3 V full scale. The bench ``vcm_load`` switches
       that capacitor onto vcm, and the project row ``vcm_settling`` judges the error. The case
       holds. On the schematic of the first sizing the error is 21 mV to 46 mV over the 21 corners,
       because the reference is an unbuffered diode branch of about 32 kOhm at typical. The same
       reference also sets the noise and supply rejection of the block, since the noise and psrr
       testbenches drive the input straight from vcm.
     - Row ``vcm_settling`` and its hand check in ``tests/test_benches.py`` (charge sharing with the
       pin's resistance and capacitance from an AC run). Open in ``signoff/pending`` until the
       reference is buffered within the 150 uA.

Findings of the sizer issue
---------------------------

These came out of runs of the first sizer output, not out of a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What was done
     - Covered by
   * - 1
     - The nodal model took the intrinsic capacitances as two-terminal ones and left out the drain
       charge that follows the gate (cdg). For a large pair (2 x 96 fingers of 2 um at L = 1.5 um) it
       predicted a phase margin of 60.8 deg at typical without wiring, where the loop bench on the
       schematic gave 54.8 deg.
     - The tables store every intrinsic charge derivative of gate, drain and source, and the nodal
       model stamps the full 4 x 4 matrix. The analytic screen adds the pair's right-half-plane zero
       at gm1 / cdg. The same sizing is then predicted at 52.5 deg, and the first cut (with M9 at
       L = 1 um, as the tables hold no 1.25 um) at 67.8 deg against 68.0 deg on the schematic.
     - The phase-margin bound of the prediction test.
   * - 2
     - Layout parasitics of a wide cell. That sizing gave a 352 um by 41 um cell whose extracted
       phase margin was 44.6 deg at typical and 39.5 deg at worst. Shorting every extracted resistor
       raised it to 50.1 deg, so the wiring resistance took 5.5 deg and the wiring capacitance
       another 4.7 deg.
     - The wiring allowance was raised to that extraction (80 fF on x, 35 fF from x to vout, 68 fF
       on mir, 345 fF on tail, 95 fF on vout), and the requirement now gives up offset before any
       other row when no candidate meets them all, which favours small, fast first stages. The
       resistance is not modelled.
     - The extracted loop bench in ``signoff run``. The resistance stays for the layout issue, whose
       folded rows shorten the wires.
   * - 3
     - The operating point of the RC-extracted netlist needed gmin stepping, 46 s for one offset
       sample against 4 s for the first cut, which put the 630 samples of sign-off near an hour.
     - Every bench sets ``.nodeset`` on vout and vcm at VDD - 0.8 V, which brought one sample to
       3.7 s with the same offset to 2 uV.
     - The sign-off times in the README.

Review of the reference proposal R1
-----------------------------------

R1 was proposed to replace the unbuffered vcm diode. M9 and the M10 to M12 mirror make a raw level
VDD - VSG9. A pseudo-resistor of two back-to-back diode-connected pfet_01v8_lvt devices (1 um by 1 um)
and a 30 um by 30 um MIM capacitor to vss filter it, and a pfet-input five-transistor amplifier
(pair of 16 fingers at L = 0.75 um, tail of 16 fingers at L = 2 um, about 10 uA) in unity feedback
buffers the filter node onto the pin, which carries a 25 um by 25 um MIM capacitor. A reviewer with
no part in the proposal ran it on the schematic at all 21 corners before anything was built. R1 was
not built, so every fault below is still open under the pending rows ``vcm_settling`` (project),
``psrr`` and ``input_noise`` (stretch). The decks were written by the R1 scripts, which are in git
history at commit 8a4fd2a, path ``studies/vcm_reference/``, where ``review_r1.md`` holds the
reviewer's report with every figure per corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``vcm_load`` misses at every corner, 3.6 mV to 7.9 mV against 10 uV. The pin jumps 188 mV on
       each share, and the buffer crosses unity at 3.5 MHz to 5.5 MHz with 10 dB to 28 dB of loop
       gain, so it cannot pull the pin back in one half period.
     - high
     - A buffer whose output can sink several times its quiescent current, with a fast mirror
       path. R2 below is the first try.
     - ``studies/vcm_reference/benches.py`` at commit 8a4fd2a; open in ``vcm_settling``.
   * - 2
     - PSRR at 10 kHz collapses at 125 C: 1.3 dB at fs, 3.6 dB at ff, 14 dB at tt, 29 dB at ss and
       39 dB at sf. The pseudo-resistor falls from 7.3 GOhm at typical to 3.5 MOhm at fs, 125 C, so
       the filter corner moves from about 11 Hz to about 24 kHz. At typical and cold PSRR is 54.6 dB
       to 57.7 dB, still under 60 dB.
     - high
     - No zero-VGS pseudo-resistor over 165 C. Either a level that does not follow vdd, so that no
       filter is needed (see the window below), or a pseudo-resistor whose gate bias tracks
       temperature.
     - ``studies/vcm_reference/benches.py`` at commit 8a4fd2a; open in ``psrr``.
   * - 3
     - Input noise at 10 kHz is 81 nV/rtHz to 327 nV/rtHz. The pin's own noise is 67 nV/rtHz to
       77 nV/rtHz of buffer noise at typical and cold, and up to 321 nV/rtHz where the pseudo-resistor
       passes the raw level at 125 C. The OTA alone, with an ideal source on vcm, gives 51.7 nV/rtHz
       at typical and 60.6 nV/rtHz at fs, 125 C, 1.65 V.
     - medium
     - Fix 2 first, then a buffer with larger input and mirror devices. The 50 nV/rtHz row also needs
       a quieter OTA, whatever the reference.
     - ``studies/vcm_reference/benches.py`` and ``noise_split.py`` at commit 8a4fd2a; open in
       ``input_noise``.
   * - 4
     - Start-up through the pseudo-resistor takes 20.8 s at sf, -40 C, 1.35 V (20.1 s at ss and
       12.3 s at tt at the same temperature and supply) before vcm is within 1 mV, and 64 ms at
       typical. Meanwhile vcm sits outside the input window.
     - high
     - A start-up switch that shorts the filter node to the raw level for a few microseconds, or no
       pseudo-resistor.
     - ``studies/vcm_reference/startup.py`` at commit 8a4fd2a.
   * - 5
     - The shared charge pumps the filter node through the buffer's input capacitance. It moves
       53 uV by the third share at typical, then drifts about -14 uV to -19 uV a period with no sign
       of stopping: -1.39 mV after 100 periods at typical and -1.92 mV at sf, -40 C, 1.35 V.
     - high
     - Keep the buffer's input off a floating node, or refresh that node from the raw level.
     - Partly an artifact of the run's tolerances, which allow about 0.7 mV at vcm and let a
       floating node creep (run 3 below). With tight tolerances (``python3 kick_long.py typical
       tight``, commit 8a4fd2a) R1's filter node steps +95 uV by the third share and relaxes to
       +15.6 uV after 100 periods. The second review still found R3's node drifting with tight
       tolerances (fault 8 there), so the fault stays open.
   * - 6
     - Supply current is 135.8 uA to 143.0 uA, over the sizer's 135 uA goal at every corner. The
       buffer's tail alone draws about 10 uA.
     - medium
     - Take the reference's current off the amplifier's budget before sizing. A sizer run with the
       supply margin raised by 10 uA (to 125 uA) still met every row the present sizing meets; with
       20 uA (115 uA) it had to give up gain as well.
     - The two sizer runs are recorded in ``studies/vcm_reference/README.md``.

The reviewer found no fault in the headroom of the OTA and buffer devices (every margin positive at
all 21 corners, apart from the diode-connected MB2 in weak inversion at 125 C), in the buffer's
stability (90 deg to 107 deg with the sampling capacitor connected and not), or in start-up from
vf = vdd (no latch). Leakage onto the filter node could not be run, because the kit has no model
for the n-well junction of MR2. A current forced onto the node moves it by 7.35 mV for 10 pA at
sf, 125 C, 1.35 V. The OTA's own rows on R1, mismatch beyond 20 seeds at one corner, and anything
after extraction were not run.

Runs after the review
---------------------

These runs followed, to choose the next proposal. None of it is built into the block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What was found
     - Covered by
   * - 1
     - Does one level of vcm that does not follow vdd fit every corner?
     - No. The sizer's report now lists, for each corner, the lowest and highest input common mode
       at which every device keeps its headroom at that level and 0.1 V either side. The high end
       is set by M5 and follows vdd. The low end is set by M6 at cold ss and sf corners and
       elsewhere by M2 (M1 at fs, 125 C), whose drain sits at VGS6, so it follows VGS6 less VSG2.
       The common window is empty: the highest low end is 0.714 V (fs, 125 C) and the least high
       end 0.413 V (sf, -40 C, 1.35 V). Each corner's own window is 0.19 V to 0.63 V wide, so a
       level referred to vss that tracks the low end within about 90 mV would fit every corner and
       would reject the supply without a filter.
     - ``designs/integrator_ota/prediction.md``, section Input common-mode window, and
       ``tests/test_size.py::test_input_window_edges_against_direct_solves``.
   * - 2
     - Can a buffer meet ``vcm_load`` inside about 10 uA?
     - Nearly. R2 keeps R1's filter but buffers it with a symmetrical follower: a pfet pair
       (4 fingers, L = 0.75 um) on a 3-finger tail (about 1.9 uA), nfet diodes, an nfet mirror of
       ratio 6 that sinks at the pin and a 1:1 nfet and ratio-6 pfet mirror that sources it. With
       mirrors at L = 1 um it gives 1.7 uV at typical and up to 27 uV at -40 C, but it rings at
       125 C (47 uV to 147 uV), because the pfet mirror node is slow. With mirrors at L = 0.5 um it
       gives 15 uV to 37 uV over the 21 corners, and 7 uV to 18 uV of that is the filter node's
       drift of fault 5, so the buffer alone comes close to the row. Its systematic offset is then
       +1.4 mV to +32 mV, which puts vcm 1 mV above the window's high end at sf, -40 C, 1.35 V.
     - ``studies/vcm_reference/buffer_r2.py`` at commit 8a4fd2a (the runs are listed in
       ``studies/vcm_reference/README.md`` there).
   * - 3
     - Can the vcm_load testbench resolve 10 uV?
     - Not as written. Its default tolerances (reltol 1e-3, about 0.7 mV at vcm, and chgtol 1e-14 C,
       against 3e-17 C for 15 uV on the 2 pF filter node) leave the figure at the level of the
       row. R2 with mirrors at L = 0.5 um at typical gives 20.6 uV and a filter-node drift of
       -14.7 uV with the defaults, and 5.6 uV with no drift with ``.option chgtol=1e-20
       reltol=1e-5 abstol=1e-15 vntol=1e-8``. The same run at the 21 corners gave 4.1 uV to
       21.3 uV. The testbench needs these options before the row can judge a buffered reference.
       On the extracted netlist of the present block one run at typical took 476 s with them and
       171 s without (``tolerance_cost.py``, wall time on a busy machine), so over 21 corners they
       would add about 100 CPU-minutes to sign-off. They are not in the testbench yet.
     - ``studies/vcm_reference/buffer_r2.py`` at commit 8a4fd2a with ``'tight': True``.
   * - 4
     - R3: R2 with a 4-finger tail (about 2.5 uA), a 5-finger pair and mirrors of ratio 8 at
       L = 0.5 um, behind R1's filter.
     - With tight tolerances the vcm_load error is 1.5 uV to 9.9 uV over the 21 corners (9.9 uV
       at fs, 125 C, 1.35 V), so it meets the row on the schematic with little margin. Its
       systematic offset is -0.4 mV to +29 mV, and at sf, -40 C, 1.35 V vcm sits at 0.413 V, on the
       window's high end. It draws about 14 uA. A sizer run with the supply margin raised by 14 uA
       (``supply_current = 0.1933``, a 121 uA goal) had to give up gain (58.8 dB predicted), so the
       amplifier can give up between 10 uA and 14 uA, and R3 needs about 4 uA less or the gain row
       is lost. Faults 2 (the filter at 125 C) and 4 (start-up) of R1 stay, because R3 keeps its
       filter. A second reviewer read R3 (below).
     - ``python3 buffer_r2.py vcm_load all "[('r3', {'r3': True, 'tight': True})]"`` in
       ``studies/vcm_reference/`` at commit 8a4fd2a.

Review of the reference proposal R3
-----------------------------------

R3 (run 4 above) was read by a second reviewer with no part in it, on the schematic at all 21
corners. It meets ``vcm_load`` at the third share everywhere (1.5 uV to 9.9 uV with tight
tolerances), and every device but M5 keeps its margin. It fails in eight other ways, so it was not
built either. The report, with every figure per corner, is in git history at commit 8a4fd2a,
path ``studies/vcm_reference/review_r3/report.md``, and its scripts are beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The buffer's systematic offset (+9.4 mV to +29 mV) puts vcm on the window's high end at
       sf, -40 C, 1.35 V, where M5 has -0.3 mV of margin at vcm + 0.1 V. With 30 mismatch copies
       the offset is 27.9 mV mean and 13.3 mV sigma, and M5 misses in 13 of 30 (2 of 30 for the
       committed block with the same seed).
     - high
     - Far more buffer loop gain (it has 26 dB to 28 dB) and mirror devices of several square
       micrometres, and a raw level nearer the middle of each corner's window.
     - ``review_r3/headroom.py``, ``mismatch.py`` and ``mismatch_committed.py``.
   * - 2
     - PSRR at 10 kHz is 27.5 dB to 28.2 dB at -40 C and typical, set by the buffer's own
       rejection, and 1.0 dB at fs, 125 C, where the pseudo-resistor passes the ripple.
     - high
     - A level that needs no filter, or a refreshed one, and a buffer with 60 dB of supply
       rejection at 10 kHz.
     - ``review_r3/benches.py``; open in ``psrr``.
   * - 3
     - Input noise at 10 kHz is 181 nV/rtHz to 380 nV/rtHz. The flicker noise of the small mirror
       devices (85 nV/rtHz to 95 nV/rtHz each at typical) dominates, and the raw level's noise
       passes at 125 C.
     - medium
     - About 16 times the mirror devices' gate area, and fix 2.
     - ``review_r3/benches.py`` and ``pseudo.py``; open in ``input_noise``.
   * - 4
     - Supply current is 139.8 uA to 149.79 uA, 0.21 uA under the limit at fs, 125 C, 1.65 V.
       The buffer takes about 17.8 uA there, three quarters of it in the ratio-8 output branch.
     - high
     - Count the reference in the sizer's supply model and cut the class-A output current, for
       example with a class-AB output or a pin capacitor.
     - ``review_r3/benches.py``.
   * - 5
     - Start-up from vf = 0 takes 21.5 s at sf, -40 C, 1.35 V before vcm is within 1 mV, and vcm is
       still 0.137 V after 1 s. Fault 4 of R1, not addressed.
     - high
     - A start-up switch from vf to the raw level, or no pseudo-resistor.
     - ``review_r3/startup.py``.
   * - 6
     - With the sampling capacitor disconnected the buffer has 31.0 deg to 35.4 deg of phase
       margin (78 MHz to 131 MHz), and 70.9 deg to 76.2 deg with it connected.
     - medium
     - A capacitor on the pin, which also shrinks the 0.39 V jump on every share.
     - ``review_r3/buffer_loop.py``.
   * - 7
     - The pseudo-resistor runs from 2.0 TOhm at sf, -40 C to 3.46 MOhm at fs, 125 C, so the filter
       corner runs from 0.04 Hz to 25.5 kHz. This causes faults 2, 3 and 5.
     - high
     - A gate-biased pseudo-resistor whose VGS tracks temperature, or a switched refresh.
     - ``review_r3/pseudo_direct.py``.
   * - 8
     - Run on for 100 periods with tight tolerances, the pin error at the 100th share is -57.9 uV at
       fs, 125 C, 1.35 V and -15.8 uV at typical, and the filter node is still drifting
       (-13.7 uV after 100 periods at typical). The row holds only at the third share the
       testbench reads.
     - high
     - Keep the filter node off the kicked tail (a larger CF to gate capacitance ratio, a cascode
       or a separate input device), and read the testbench's error once the level has settled.
     - ``review_r3/kick_long.py``.

The reviewer did not run anything after extraction, the OTA's own rows on R3, vcm_load with the
default tolerances, a transient of the ringing in fault 6, leakage onto vf (the kit has no model for
MR2's n-well junction), start-up at 125 C or with a ramped supply, mismatch beyond three cold
corners and one seed, or runs longer than 100 periods.

The two reviews leave these requirements for the next proposal: a level that needs no filter, or a
filter element that holds its corner over 165 C and starts up in microseconds; a buffer with far
more loop gain and supply rejection, large mirror devices and a class-AB output inside about 10 uA;
a pin capacitor; and a vcm_load testbench with tight tolerances that reads the error after the
level has settled.


The reference that was built (R4)
---------------------------------

R4 takes the window's advice (run 1 above): its level is referred to vss, so it needs no filter on
the supply, and it starts with the bias. ``README.md`` describes the circuit, and
``studies/vcm_reference/README.md`` lists the runs that chose it. Three faults showed while it was
being chosen, before the review below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The level drifts by 27 uV to 69 uV over 20 shares at every corner, because each share moves
       vout, and the large M7 and M5 gates pass that step onto ``ibias`` for about 100 ns, which
       moves MLA's current.
     - high
     - MLA, MB5 and M10 take their gate from ``ibf``, ``ibias`` low-passed by MRN and MRP of
       10 um and a 20 um MIM capacitor to vdd. The drift fell to 10 uV or less. A pfet alone
       (gate on vss) left the filter open at sf, -40 C, 1.35 V, where the pin then missed by
       14 mV, so an nfet conducts beside it.
     - ``studies/vcm_reference/r4/buffer.py vcm_load all`` with ``'filter': (10, 20)``, at commit
       8a4fd2a.
   * - 2
     - ``write_margins`` of ``ansatz-sizer verify`` failed on the first miss, because the
       modulator tables of the requirement hold a second ``gain =`` line.
     - medium
     - It edits the ``[margins]`` table alone.
     - ``tests/test_verify.py::test_raised_margins_touch_only_the_margins_table``.
   * - 3
     - An equal-ratio follower inside 10 uA misses ``vcm_load`` by 1.2 mV to 3.4 mV, because the
       pin can sink only the ratio times the tail.
     - high
     - Uneven mirrors (sink 20, source 5) and CFF onto the sink's gate. The row still misses,
       see below.
     - ``studies/vcm_reference/r4/buffer.py`` at commit 8a4fd2a.

Review of R4
------------

R4 was read by a third reviewer with no part in it, on the schematic of an intermediate sizing
(level candidate MLN 16 um, MLP 7 fingers; the committed sizing took MLN 12 um, MLP 10 fingers in
a third sizer round). Its scripts are in ``studies/vcm_reference/`` and their recorded output is in
``studies/vcm_reference/recorded/``. Faults 1 to 3 continue the numbering of the faults found
while R4 was chosen, above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4
     - Under 30 mismatch samples vcm leaves the window in 15 of 30 at ss, 125 C, 1.35 V (M5 at
       vcm + 0.1 V, -59.8 mV), 9 of 30 at fs, 125 C, 1.35 V and 6 of 30 at sf, -40 C, 1.35 V
       (M6 at vcm - 0.1 V). vcm has a sigma of 41 mV to 47 mV, of which the level takes 35 mV to
       42 mV. MLN's current is MLA's less MLS's, so the 1 um by 1 um M11 and MLS pair (9.9% to
       13.5% current mismatch) moves vcm by about 2 mV a percent. The sizing the reviewer ran
       kept 0 mV beyond the 50 mV margin at ss, 125 C, 1.35 V, because the sizer then stopped
       after two rounds; the committed sizing ran to a stable third round and keeps 20 mV.
     - high
     - Open. M10, M11 and MLS of 10 to 20 times the area, or a level that is not a difference of
       two currents, and a sizer goal of 3 sigma of vcm beyond the margin. The rounds now run until
       the level stays.
     - ``mismatch.py``, ``level_parts.py``; ``input_offset`` stays pending.
   * - 5
     - ``vcm_load`` misses at every corner, 18.7 uV (sf, -40 C, 1.35 V) to 442.8 uV (ss, 125 C,
       1.65 V), with a steady shift after 20 periods. Each share lifts the pin about 277 mV, and
       the level node, which has no capacitor, moves -80 uV to -115 uV at 125 C. The bias filter
       moves 3.5 uV or less.
     - high
     - Open, the third attempt. A buffer whose response stays linear over the 0.28 V jump needs
       more tail current than the budget leaves; a capacitor on the level node was not run.
     - ``vcm_load.py``; ``vcm_settling`` stays pending with the three attempts.
   * - 6
     - Input offset is 12.7 mV to 13.4 mV at 3 sigma at the three mismatch corners, against 8 mV.
     - high
     - Open, as before R4 (12.9 mV after extraction); the sizer gives the row up first.
     - ``input_offset`` pending.
   * - 7
     - Gain at vcm - 0.1 V is under 60 dB at six cold corners, 56.4 dB at sf, -40 C, 1.35 V,
       because the level puts vcm at 0.24 V to 0.39 V there and M6 runs short of headroom.
     - medium
     - Open. A flatter level (fault 4) that sits higher at -40 C.
     - ``benches.py``; ``gain_at_step_low`` pending.
   * - 8
     - PSRR at 10 kHz is 25.7 dB to 31.8 dB against 60 dB, set by the pin. The level ripples at
       -30 dB to -43 dB and ibf at -56 dB to -84 dB.
     - medium
     - Open (stretch). Reject the supply at MLA's drain and at MB9.
     - ``benches.py``; ``tests/test_benches.py::test_pin_supply_rejection_against_the_level``
       (a listed miss: its hand model reads 6 dB high).
   * - 9
     - Input noise at 10 kHz is 406 nV/rtHz to 665 nV/rtHz against 50 nV/rtHz, almost all of it
       the pin's own noise, worse than the 287 nV/rtHz of the old diode.
     - medium
     - Open (stretch). Larger M10, M11 and MLS and a quieter level. Run 1 below splits the noise by
       device.
     - ``benches.py``; ``tests/test_benches.py::test_pin_noise_against_the_level_and_the_buffer``
       checks the pin's noise figure against the level node and the buffer measured apart.

The reviewer found no fault in start-up (six corners, a 1 us supply ramp and ibf, level and pin
forced to 0 and to vdd; vcm within 1 mV in 0.09 us to 9.5 us, no latch), in the buffer's loop
(69.5 deg to 77.0 deg at all 21 corners with the sampling capacitor on and off; the CFF loop peaks
at +6 dB with at least 115 deg of phase to spare), in the bench rows at all 21 corners (supply
125.9 uA to 134.3 uA, gain 61.5 dB, UGBW 23.5 MHz, PM 64.3 deg, slew 18.0 V/us and 19.9 V/us, gain
at vcm + 0.1 V 63.4 dB, each the least or greatest), in the filter (0.26 MOhm to 1.65 MOhm, one of
MRN and MRP conducting at every corner) or in leakage onto ibf (10 uV at 125 C). It did not run a
noise split by device, mismatch at other corners, start-up at the other 15 corners, vcm_load with
mismatch or with a capacitor on the level, or anything after extraction.

Runs after the review of R4
---------------------------

These runs followed the review of R4, on the committed sizing. The scripts are in
``studies/vcm_reference/`` and take the netlist folder from ``VCM_NET``, so the same script runs on
the schematic, on an extracted netlist and on a changed sizing. Nothing in the block was changed by
them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What was found
     - Covered by
   * - 1
     - Which devices set the pin's noise (R4 fault 9)?
     - At typical on the schematic the pin carries 481.7 nV/rtHz at 10 kHz. MLS and M11 give 27.3%
       and 26.2% of the noise power, MB3 10.0%, MLN 8.0%, MLA 6.9%, M10 6.7% and MB1 4.5%. Flicker
       noise is 62% of the MLS and M11 terms, so larger devices alone would leave their thermal part,
       about 150 nV/rtHz each, because the level node sees the sink's current through some 300 kOhm.
       At ss, 125 C, 1.35 V the pin carries 598.6 nV/rtHz in the same proportions.
     - ``python3 noise_split.py typical,ss_hot_low``; the figure itself is checked by
       ``tests/test_benches.py::test_pin_noise_against_the_level_and_the_buffer``.
   * - 2
     - Does a larger level sink cure the level's spread (R4 fault 4)?
     - Not by itself. M11 and MLS at 3 fingers of 1 um and L = 3 um (nine times the area, the same
       W/L) move the level down by 8 mV at sf, -40 C, 1.35 V (0.220 V against 0.228 V for the
       committed candidate), because the longer sink loses less current to its low VDS. The
       default level candidate (MLN 8 um, MLP 14 fingers) then leaves no first-stage shape with its
       headroom, and the sizer stops in its first round. With the committed candidate as the default
       the sizer gives up gain as well. M11 and MLS at L = 8 um behave the same. The level is a
       difference of two currents whose nominal value sits on the headroom limit at cold sf, so
       fault 4 needs a level of another kind, which is a change of architecture with a review of its
       own.
     - Open: R4 fault 4 above. The sizer stopping in its first round when the default level leaves
       no shape is a weakness of ``ansatz-sizer size`` that no test covers yet.
   * - 3
     - What limits ``vcm_load`` (R4 fault 5)?
     - On the schematic each share lifts the pin by 271 mV, and the pin falls back fast, crosses
       its quiet level 80 ns to 95 ns later and ends the half period on a slow undershoot of the
       opposite sign: -62.9 uV at typical, -221.7 uV at tt, 125 C, 1.35 V and -290.7 uV at ss,
       125 C, 1.65 V. The ends of the three half periods agree within 1.2 uV, so nothing builds up from
       share to share. With the amplifier's input taken off the pin the three errors are 40.9 uV,
       168.9 uV and 257.0 uV, so the amplifier adds only part. In that run at ss, 125 C, 1.65 V the
       level is within 14 uV at the sample, while the buffer's mirror nodes are still recovering from the
       share (bda -89 uV after 170 mV, bpd -68.5 uV after 66 mV, btail -202 uV), and their
       imbalance of the sink and source currents holds the pin off. The residue is therefore the
       recovery of MB3's and MB8's diode nodes, not the pin's own RC.
     - ``python3 settling.py CORNERS [quiet]``.
   * - 4
     - What does the buffer's current buy?
     - A tail of 4 fingers (2.5 uA, mirror ratios unchanged) gives 0.9 uV, 3.0 uV and 16.7 uV at
       typical, ss, 125 C, 1.65 V and tt, 125 C, 1.35 V on the schematic, for 7.4 uA to 8.4 uA more
       supply current (142.9 uA at fs, 125 C, 1.65 V on the schematic, against the sizer's goal of
       135 uA). A tail of 8 fingers gives 0.3 uV to 0.6 uV, but draws 158.9 uA at fs, 125 C, 1.65 V. A tail of
       3 fingers gives 22.9 uV to 113.5 uV and draws 138.8 uA there. A tail of 4 fingers with half the mirror ratios, so the same pin
       current, gives 335 uV to 745 uV, because the mirror nodes then swing as far with less
       current behind the sink.
     - ``python3 settling.py`` and ``benches.py supply`` with ``VCM_NET`` on netlists written from
       changed copies of the sizing by ``variants.py`` (the commands are listed in
       ``studies/vcm_reference/README.md``).
   * - 5
     - Why is the extracted figure worse than the schematic's?
     - After extraction the committed block gives 472 uV, 662 uV and 694 uV at the three corners
       above (sign-off: 224.8 uV to 694.1 uV, the worst at tt, 125 C, 1.35 V), two to eight times
       the schematic, and the 4-finger tail gives 106.5 uV to 211.7 uV. With every wiring capacitor of
       the extracted netlist set to zero the committed block gives 34.8 uV at typical and 154.1 uV
       at tt, 125 C, 1.35 V, while shorting every wiring resistor leaves 436 uV and 530 uV. Taking
       the wiring capacitance off one group of nets at a time (the pin, the buffer's mirror nodes,
       its tail, the level nodes, the bias nodes or the amplifier's nodes) does not bring it down,
       so it is the wiring capacitance of the cell as a whole, in the present layout of one long
       row, that slows the recovery.
     - ``python3 settling.py`` with ``VCM_NET`` on the extracted netlist and on copies of it with the
       wiring capacitors or resistors changed by ``wiring.py``.

So ``vcm_settling`` stays pending after three attempts (R1, R3 and R4). The analysis above shows
what limits it: the recovery of the buffer's mirror nodes within the half period, which needs about
twice the buffer's current on the schematic (some 8 uA that the supply budget holds only if the
sizer's own supply margin is spent), and the wiring capacitance of the present layout, which takes
the extracted figure back to 106 uV to 212 uV even then. The best figure after extraction is R4's,
224.8 uV to 694.1 uV, and on the schematic R3's 9.9 uV at 14 uA to 18 uA.

The matched layout
------------------

A matched, folded and guarded layout was built for the layout issue and signed off once in the
working tree of commit 7485a08 (``studies/matched_layout/README.md`` keeps its runs). It missed the
gain row for the reason of the first finding below, and was merged once the block had been resized
on the finger model of the next section.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - No.
     - Finding
     - Figures
     - Run
   * - 1
     - The block of commit 7485a08 met the gain row at sf, -40 C, 1.35 V only with the help of an IR
       drop and of a schematic that was not the drawn circuit.
     - On the one-row layout M8 sits at the far end of a 331 um vdd rail that carries M7's current,
       so MLA, which mirrors it through the bias filter, runs hot and the level's shift node sits
       17 mV above the schematic. On the matched layout the shift node follows the schematic to
       1.4 mV, vcm falls from 210.4 mV to 194.7 mV, and the gain after extraction falls from
       60.28 dB to 59.69 dB. Most of the 33 mV between schematic and matched layout is the nf form
       of the next section, and the sizer now sizes on the drawn fingers.
     - Operating points of both extracted netlists at that corner, and ``signoff run`` on the matched
       layout (``studies/matched_layout/README.md``).
   * - 2
     - The compact layout does not cure the vcm settling of item 5 above, and makes it worse.
     - The matched layout gave 154 uV to 2066 uV (ss, 125 C, 1.35 V) in sign-off, against 224.4 uV
       to 692.9 uV for the one-row layout. The resized block in it gives 421.9 uV to 2541.7 uV after
       extraction, against 30.1 uV to 514.2 uV on its schematic.
     - The same sign-off run, and the sign-off run of the resized block with ``signoff sim
       signoff/integrator_ota.toml vcm_load --schematic``.
   * - 3
     - A folded layout makes every extracted testbench slower.
     - 28,900 resistors against 20,237, and 229 s against 137 s for the eight deck testbenches at
       typical on one core. Folding M6 as well raised it to 36,300 resistors and doubled the ac run.
       The sign-off configuration now asks ngspice for KLU, which runs the extracted testbenches two
       to four times faster (the README's section "Run times").
     - ``signoff sim`` with ``-j 1`` on both extracted netlists, and ``signoff extract`` on variants.


Fingers against the nf form
---------------------------

Up to commit 410ec8d the schematic netlist wrote every transistor as one kit instance with its
total width and ``nf`` fingers, and the sizer's tables blended sweeps of such instances. Magic
extracts one instance a finger. The kit's corner models shift vth0 by a term in 1/W of the width an
instance is given, so at every corner but typical the nf form and the drawn fingers are different
devices, and the difference grows as the fingers get narrower. One nfet_01v8_lvt of 0.5 um fingers
at L = 0.5 um, VGS = VDS = 0.6 V, at sf, -40 C, carried 2.11 uA a finger in the nf form of 20
fingers and 2.78 uA as a single finger.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - No.
     - Finding
     - Figures
     - Run
   * - 1
     - The reference's level at the corners came from the nf form, so the sizer centred vcm where
       the drawn block does not put it.
     - At sf, -40 C, 1.35 V the level of the committed candidate fell from 227.9 mV to 192.6 mV when
       every finger was written as an instance, and at fs, 125 C, 1.35 V it rose from 748 mV to
       781 mV. The spread of the level over the corners grew from 529 mV to 598 mV. At
       typical it did not move.
     - ``ansatz_sizer.reference.simulate`` at the 21 corners on both forms.
   * - 2
     - With the drawn fingers, no level keeps 50 mV of saturation margin at vcm - 0.1 V at every
       corner, so the sizer stopped with no first-stage shape.
     - The headroom test had folded vcm - 0.1 V and vcm + 0.1 V into one filter. Those two belong
       to the project rows ``gain_at_step_low`` and ``gain_at_step_high``, so they are now judged
       with them and go when those rows are given up, while headroom at vcm stays a filter.
     - ``tests/test_size.py::test_headroom_at_a_step_belongs_to_its_row``.
   * - 3
     - The sizer gave up the gain row's margin while the supply margin could still be spent.
     - On the finger model the cheapest candidate that met every row but offset missed the gain
       goal (60.83 dB) by 0.16 dB with 129 uA of supply. The search now spends the margins in the
       order of the requirement's ``[search] spend`` list, each to zero, before it gives up a row,
       and gives up the project rows before offset. It then chose a sizing with only the supply
       margin spent (62.97 dB at sf, -40 C, 1.35 V on the schematic). With the MIM corners of the
       last section it spends the supply, offset and phase-margin margins and keeps those on gain,
       bandwidth and slew (61.10 dB on the schematic, 61.07 dB after extraction).
     - ``ansatz-sizer size``, and ``signoff sim signoff/integrator_ota.toml ac loop supply swing
       offset slew --schematic`` at the 21 corners; ``tests/test_size.py`` (margins before rows,
       both orders).
   * - 4
     - One deck of 30 mismatch copies needs about 4.7 GB once every finger draws its own mismatch.
     - Eight such decks at once were ended by the kernel's out-of-memory killer in
       ``ansatz-sizer verify``. The copies are now split over decks of six, each on a seed of its
       own, at about 1 GB each.
     - ``tests/test_verify.py::test_mismatch_sigma_against_the_prediction`` (120 distinct samples
       at typical and at fs, -40 C, 1.35 V).
   * - 5
     - The reference rounds need not settle, and the last round was kept whatever its level.
     - With the MIM corners of the next section, the level went from (12, 10) to (16, 20) to
       (16, 14), keeping -15 mV, -10 mV and -30 mV inside its own sizing's windows. The sizer now
       keeps the round with the most margin, the later one on a tie.
     - ``tests/test_size.py::test_the_round_with_the_most_window_margin_is_kept`` (both orders).


MIM crossings of the resized block
----------------------------------

The first sizing on the finger model met every binding row after extraction at the 21 locked
corners (62.95 dB of gain, 22.06 MHz, 62.34 deg, 140.07 uA), but at fs, 125 C, 1.35 V with the
MIM at its high corner the extracted block gave 19.97 MHz of unity-gain frequency, and at ss,
125 C, 1.65 V with the MIM low 59.42 deg of phase margin. These came from the extracted ac and loop
decks of that sign-off run with the kit's ``parameters_cap_high.spice`` or ``parameters_cap_low.spice``
in place of the nominal file. The sizer now reads the MIM's corner terms from those files, predicts
the unity-gain frequency and the slew rates with the Miller capacitor high and the phase margin with
it low, and chooses the tail for the bandwidth with it high. The two crossings are corners of
``signoff/integrator_ota.toml``. ``tests/test_size.py`` compares the predicted MIM ratios with the
ngspice capacitances of the crossing study (914.0 fF and 715.9 fF against 812.0 fF for 20 um),
checks that both corners lower the figure they are used for, and that a missing or garbled
parameter file fails.



Offset and phase-margin predictions against the schematic
---------------------------------------------------------

The 30 mismatch copies of the verification gave 4.37 mV of offset sigma at typical, 27% under the
prediction's 5.55 mV. A second draw of 120 copies on seeds of their own (``ansatz-sizer
offset-factor -j 2`` on the sizing of 11830c6) gave 5.70 mV at typical and 5.54 to 5.89 mV at the
cold, low-supply corner of each process, 2.4% to 3.0% over the prediction. The 30-copy figure was a
low draw, since the sigma of 30 copies scatters by about 13%. The measured ratio of each process is
kept in ``designs/integrator_ota/offset_factors.toml`` and the prediction multiplies its sigma by
it, so the sizer's offset figure rose from 17.27 mV to 17.78 mV at fs, -40 C, 1.35 V. The
prediction report lists the factors with the run. A test refuses the factors once the pair or the
mirror of the committed sizing differs from the one they were measured on.

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - Test
   * - Offset sigma, 120 copies on seeds 1 to 20, at typical and at fs, -40 C, 1.35 V
     - 15%, over twice the 6.5% scatter of 120 copies
     - ``tests/test_verify.py::test_mismatch_sigma_against_the_prediction``
   * - Phase margin, gm, gds, gain and supply at typical and at the corner of least predicted
       phase margin, without wiring and with the MIM at nom
     - 2 deg on the phase margin (4 deg before)
     - ``tests/test_size.py::test_prediction_against_the_schematic``


The nulling device before it is built
-------------------------------------

The nulling-device proposal (``studies/compensation/proposal.md``) was read by one reviewer with
no part in it, on the schematic of 11830c6 with the branch written into the netlist outside the generator. Its findings, each with
the decks that show it, are in ``studies/compensation/review/`` and summed up in
``studies/compensation/README.md``. Two fail the proposal. First, the bias source MZA keeps less
than VDSAT + 50 mV at 8 of 21 corners (-107 mV at fs, -40 C, 1.35 V), where MZ falls out of triode
and its resistance stops following 1/gm6. Second, the zero read from an AC run of the compensation
branch lies 23% to 591% beyond 1/(2 pi Cc (1/gm6 - Rz)), because M6's gate-drain capacitance of
about 86 fF is left out of the formula. The branch gains 4.3 deg of phase margin with the wiring
allowance and starts at every corner. Nothing of the branch is built, and no test covers it yet.


The nulling fallback and the relaxed block
------------------------------------------

A later review of the plan found four more faults (10 to 13 of the plan's review). The first two
concern the nulling device, and the output-side candidate that the plan kept was then worked in
``studies/compensation/output_side/`` before anything was built. It fails the window at every
length, so no nulling device is built and the block keeps the plain Miller capacitor.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - What was done
     - Covered by
   * - 10
     - With its gate on vdd and its source on x, the nulling device is below threshold at fs,
       -40 C, 1.35 V, and Rz gm6 spreads 30 to 1 against a window of 3.4 to 1.
     - The device was moved on paper to the output side of the capacitor, where its source follows
       vout. That fails as well. At fs, 125 C, 1.35 V vout is 0.84 V at vcm and 0.94 V at
       vcm + 0.1 V, so VDD - vout is 0.23 V under the device's threshold with its gate on vdd, and
       no gate voltage inside the rails brings it into strong inversion. Over the 21 corners, the
       two MIM crossings and three output levels Rz gm6 spreads 1737 to 1 at L = 2 um and 4375 to 1
       at L = 0.5 um, against a window of 3.19 to 1 with the MIM high.
     - The window run of ``studies/compensation/output_side/README.md`` (``window_vdd.sp`` and
       ``window.py`` on the committed schematic at 23 corners).
   * - 11
     - The device's own gate and junction capacitance costs about 3 deg of phase margin at the top
       of the window.
     - Not built. The window already fails before that capacitance is counted, and counting it
       only narrows the window.
     - The same run. No prediction test of a nulling device exists, because none is built.
   * - 12
     - The relaxed block could share the first block's vcm pin, which misses its settling row.
     - The relaxed block carries its own reference (see "The relaxed block" below).
     - The runs named there.
   * - 13
     - Single SQNDR points near the relaxed block's locked limits scatter by 2 to 4 dB.
     - The second integrator's search (``ansatz-sizer model --integrator second``) judges every point
       on the least SQNDR over the requirement's seven amplitudes, and the locked limits are judged
       over gains within 2 dB of 50 dB in 0.1 dB steps at 4 V/us and 10 MHz. The least is 92.02 dB at
       51.7 dB, and 93.74 dB at the limits themselves (``make model`` of 2026-12-25 on 89c08ba's
       model, ``studies/second_integrator/recorded.txt``).
     - ``tests/test_second_integrator.py``, ``test_locked_limits_keep_92_db_over_gains_within_2_db``
       and the comparison with the independent loop in ``doc/modulator.rst``, Second integrator.


The relaxed block
-----------------

The relaxed second-integrator OTA (``relaxed_ota``) is the first block's two-stage Miller amplifier
with its own vcm reference, sized from ``requirements/second_integrator.toml``. Findings 10 to 13 of
the plan's review apply to it as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - What was done
     - Covered by
   * - 10
     - The nulling device with its gate on vdd is below threshold at fs, -40 C, 1.35 V.
     - The relaxed block takes the compensation that the first block's study kept, the plain Miller
       capacitor on cap_mim_m3_1, so it has no nulling device and no Rz gm6 window to work.
     - ``designs/relaxed_ota/sizing.toml`` (no nulling device), and the phase margin of the plain
       capacitor in ``tests/test_size.py::test_prediction_of_the_second_cell_against_the_schematic``
       and the verification at 21 corners (61.37 deg at ss_hot_high, ``designs/relaxed_ota/verification.md``).
   * - 11
     - The nulling device's own capacitance costs about 3 deg at the top of its window.
     - Not built, as in finding 10.
     - The same.
   * - 12
     - The relaxed block could share the first block's vcm pin, which misses its settling row.
     - The block carries its own reference. With both integrators' charge on the first block's pin the
       error at the end of phase 2 is 308.4 uV to 2064.7 uV on the schematic, and the first block's own
       error at ss_hot_low grows from 353.9 uV to 2064.7 uV. The own reference gives 4.7 uV to 124 uV
       at 21 corners against the row ``vcm_settling`` of ``signoff/relaxed_ota.toml`` (300 uV, a tenth
       of the 3.06 mV at which the loop loses 1 dB). Both levels lie inside the block's input window at
       every corner. The reference costs 8 uA to 10 uA of the 50 uA.
     - ``studies/relaxed_vcm/`` (``settling.py``, ``window.py``, ``tolerance.py`` and their recorded
       outputs), ``tests/test_second_benches.py``, and ``relaxed_ota:spec:vcm_settling`` in
       ``signoff/pending`` until the row is run after extraction.
   * - 13
     - Single SQNDR points near the locked limits scatter by 2 to 4 dB.
     - As for the first block's table above.
     - ``tests/test_second_integrator.py::test_locked_limits_keep_92_db_over_gains_within_2_db``.
   * - 14
     - With vinp on the own vcm pin, 54.2 deg at ss_hot_high_cap_low.
     - Loop benches drive vinp from the pin; the sizer's loop sees it; sized again.
     - The phase_margin row, ``tests/test_pin.py``, fault ``pin_left_out_of_loop``.


Review of the relaxed block's common mode
-----------------------------------------

The choice of an own reference was read by one reviewer with no part in it, against the
requirements and the plan, on the schematic of the sizing at 5f1a459 (the committed sizing). Its
decks and recorded outputs are in ``studies/relaxed_vcm/review/``, run from the top of the
repository after ``ansatz-sizer netlist --sizing designs/relaxed_ota/sizing.toml --out
build/relaxed_ota``, and the paths below are relative to ``studies/relaxed_vcm/``. No extracted
netlist was run. Findings 1 to 3 fail the block as it stands and
stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - #
     - Finding
     - What was done
     - Covered by
   * - 1
     - The loop needs the second integrator's output to move up to 176.3 mV from vcm, but at
       sf, -40 C, 1.35 V the gain is 39.0 dB at vout - vcm = -0.179 V (42.1 dB at 1.65 V), and
       50 dB is kept only above vcm - 0.120 V. The own vcm sits at 0.239 V there. Every other
       corner keeps 55.7 dB or more at plus and minus 0.18 V.
     - Open, now a row. The project's gain rows at the slew step (plus and minus 0.1 V) pass, so the
       rows ``gain_at_swing_low`` and ``gain_at_swing_high`` were added for it (below the table).
     - ``review/swing.py all`` (``swing_all.txt``) and ``review/x2_range.py``;
       the rows ``gain_at_swing_low`` and ``gain_at_swing_high``; ``relaxed_ota:spec:gain_at_swing_low`` in ``signoff/pending``.
   * - 2
     - The reference's level spreads under mismatch by 33.3 mV sigma at sf, -40 C, 1.35 V (60
       copies, 0.121 V to 0.304 V), 30.8 mV of it from the level generator. 9 of 60 copies fall
       below the input window, and at the lowest copy M6 keeps -34.2 mV against 50 mV at
       vcm - 0.1 V. The offset bench measures vout - vcm, so verification never sees it.
     - Open, now a row (``vcm_level_spread``, below the table). The first block's reference has the
       same structure.
     - ``review/vcm_mismatch.py`` (``vcm_mismatch_60.txt``, ``vcm_mismatch_split.txt``,
       ``vcm_mismatch_hot.txt``), ``review/headroom.py sf_cold_low -0.118`` and
       ``review/headroom.py ss_hot_low 0.074``; the row ``vcm_level_spread``;
       ``relaxed_ota:spec:vcm_level_spread`` in ``signoff/pending``.
   * - 3
     - The settling row's bench leaves out the block's own input pair, which hangs on its pin. In a
       second integrator with its inputs on its own vcm the error at the end of phase 2 is
       -322.1 uV at ss_cold_low and -301.2 uV at typical, over the 300 uV row (the row's bench gives
       14.4 uV and 36.6 uV there), and -45.1 uV with the inputs on an ideal copy of vcm.
     - Open. The row's bench is unchanged, and the miss is listed.
     - ``review/integrator.py all pin,ref`` (``integrator_all.txt``);
       ``relaxed_ota:spec:vcm_settling`` in ``signoff/pending`` names it.
   * - 4
     - The reference makes the stretch rows fail: 529.6 nV/rtHz and 30.6 dB of PSRR at typical
       against 100 nV/rtHz and 40 dB, and 61.7 nV/rtHz and 81.1 dB with an ideal vcm.
     - Open, as for the first block, whose stretch rows miss for the same reason.
     - ``review/stretch.py typical,ss_hot_low`` and ``review/stretch_split.py typical``.
   * - 5
     - The level shifter's diode MLP keeps -49.1 mV against 50 mV at fs, 125 C, 1.35 V (-5.8 mV at
       ff, 125 C, 1.35 V, and both hot 1.65 V corners fail too). The sizer's headroom check covers
       the amplifier's devices only.
     - Closed without a change: MLP is a diode (below the table).
     - ``review/headroom.py all`` (``headroom_all.txt``) and ``review/mlp_point.py``;
       closed by the reading below the table.
   * - 6
     - The row's bench takes its step (130.5 mV) from the locked limits. With the sized block's own
       typical figures the largest step is 132.3 mV, 1.4% more.
     - Open, a small effect against the row's tenfold margin.
     - ``review/x2_range.py``.
   * - 7
     - Headroom at 1.35 V with the inputs at vcm and vcm plus and minus 0.1 V: every amplifier
       device keeps 90.7 mV or more (M6 at sf, -40 C, 1.35 V).
     - No fault.
     - ``review/headroom.py all``.
   * - 8
     - The row's own bench passes at 21 corners (124.0 uV at ss_hot_low), and its limit follows from
       the tolerance study. The measured error follows the sign of x1, so the rectified form behind
       the limit is the conservative case.
     - No fault.
     - ``review/settling.py all`` (``settling_all.txt``).
   * - 9
     - Start-up with vdd ramped from 0 to 1.35 V in 1 us at ss, ff, sf, fs and tt, -40 C and 125 C,
       from four initial states: vcm reaches its level and vout stays within 1.2 mV of it. vcm takes
       up to 7.1 us to come within 5 mV (ss_hot_low).
     - No fault.
     - ``review/startup.py`` (``startup_all.txt``).
   * - 10
     - Supply current with every branch: 48.89 uA at DC and 48.77 uA averaged while switching as the
       integrator, at fs, 125 C, 1.65 V.
     - No fault.
     - ``review/headroom.py all`` and ``review/supply_switching.py``.

Findings 1, 2 and 5 were run again on the sizing of 779a5a0, which the section "How the sizing was
reached" of the README describes. At sf, -40 C, 1.35 V the gain is 36.3 dB at vout - vcm = -0.179 V,
and 50 dB is kept only above vcm - 0.140 V (``review/swing.py all``, ``swing_779a5a0.txt``). The
level spreads by 27.9 mV sigma there over 60 copies, from 0.149 V to 0.280 V
(``review/vcm_mismatch.py sf_cold_low 60``, ``vcm_mismatch_779a5a0.txt``). MLP keeps -42.1 mV at
fs, 125 C, 1.35 V and 5.5 mV at ff, 125 C, 1.35 V (``review/headroom.py all``,
``headroom_779a5a0.txt``).

Findings 1 and 2 are now rows of ``signoff/relaxed_ota.toml``, judged after extraction at every
corner. ``gain_at_swing_low`` and ``gain_at_swing_high`` (``benches/relaxed_ota/output_swing.sp``,
the review's own circuit) hold the open-loop gain at 50 dB or more with both inputs at vcm and the
output 0.18 V below and above it. ``vcm_level_spread`` (``benches/relaxed_ota/vcm_level.sp``) holds
the sigma of the level over 30 mismatch samples at typical and sf, -40 C, 1.35 V to 8.3 mV, a third
of the 25 mV that the sizer keeps the level inside every input window. Both misses stand in
``signoff/pending`` as rows of the cell.

Finding 5 is closed without a change. MLP is a diode, with its gate and drain on ``level`` and its
source and body on ``shift``, so its VDS is its VGS and it has no drain that a swing can pull out of
saturation. It runs in weak inversion at those corners, where the model's VDSAT of a few thermal
voltages exceeds its small VGS; the current then depends on VDS through a factor of about
1 - exp(-VDS / Ut), which the simulation includes. What the device sets is the level, and that is
simulated at every corner by the sizer's reference runs (the window table of
``designs/relaxed_ota/prediction.md``, the level 25 mV or more inside every window) and after
extraction by the ``vcm_level`` bench. The 50 mV margin of the sizer's headroom check is for devices
that must stay current sources or gain devices while their drain moves, and the check keeps to those.

After extraction the settling row itself misses (533.1 uV at ss_hot_low), and
``studies/relaxed_vcm/extracted.py`` traces it to the wiring on ``bda``, the gate of the
reference's sink.
