Testbenches
===========

Every bench is a plain ngspice deck in ``benches/`` or a Python command that runs such
decks, and ``signoff`` runs them at each corner with ``reltol=3e-4``. The benches feed the
stage through 50 ohm sources with 2 ns input edges and 150 ps clock edges through 100 ohm,
load the residue with the next stage's input network (``benches/lib/next_stage.spice``),
and take the references through 25 ohm.

Residue distortion
------------------

The hd deck (``benches/lib/hd_body.spice``) drives the chain with the DAC decisions held
at zero. The benches hd, gain, hd_cm_step, hd_nyquist and floor set its bias code, input
common mode, cycle count and record length, and the searches and sweeps set the same from
``python/hd_runs.py``. The run first converts a square of +-0.25 V, and conversions 3 and
4 set the sine's amplitude for a 1.00 Vpp-diff residue. The control section stops the
transient at 247 ns, removes the square, sets the amplitude and goes on. One conversion
of the sine is a warm-up, and the record follows. ``python/post_hd.py`` reads the
spectrum at the cycle count that the record carries.

.. list-table::
   :header-rows: 1

   * - Benches
     - Record
     - Input
     - Conversions in all
   * - hd, gain, hd_cm_step, floor, searches and sweeps
     - 16 conversions, 1 cycle
     - 1.25 MHz
     - 22
   * - hd_nyquist
     - 32 conversions, 15 cycles
     - 9.375 MHz
     - 38

A short coherent record folds the higher harmonics onto the bins that are read. The
chain's fifth harmonic is near -73 dBc at tt (bin 5 of the 16-conversion record), and its
seventh and ninth together near -85 dBc (bin 7), so records of 8 or 12 conversions would
add them to HD3. In 16 conversions of one cycle the first orders that fold onto HD2 and
HD3 are the 14th and the 13th. ``measure.harmonics`` refuses a record in which any order
up to the eleventh folds onto the fundamental, HD2 or HD3.

The bias node needs about three conversions after the start to reach its periodic level
(design failures, First conversions after the start), and the gain after a start or a
code step drifts by some hundredths of a percent for longer. The sine therefore follows
the amplitude pass without a restart, five conversions after the start. The earlier deck
restarted the transient after the amplitude pass and took its 32-conversion record after
one warm-up conversion, so its first samples were taken while VB sagged (1.1 mV of error
in the second sample at tt). That error spread over the whole spectrum at -65 to -80 dBc
and set most of the HD2 and part of the HD3 that the earlier deck read on the nominal
design (section Short runs).

CPU time
--------

The chain benches (hd, gain, hd_cm_step, hd_nyquist, floor, offset, trim and the sweeps)
carry both comparators, the ladder and the extracted amplifier. Their comparators resolve
at every conversion, which forces short time steps, and a chain run costs about 8 ms of
CPU time a time point, so the CPU time of a run follows the number of conversions that it
simulates. Each bench now runs only the conversions that its figure needs (section Short
runs). The table gives CPU seconds for one run at ``reltol=3e-4`` before and after that
change, with one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated now
     - Before (s)
     - Now (s)
     - How it was measured
   * - hd, gain, hd_cm_step
     - 5 conversions of the amplitude pass, one warm-up and 16 conversions of a sine
       (22 conversions, 14,115 time points at tt), in place of 5, a restart, one warm-up
       and 32 (38 conversions, 21,109 time points)
     - 147
     - 90
     - the tt deck that ``signoff`` wrote, run with ``/usr/bin/time`` and signoff's init
       file, the two forms side by side beside other runs (load average 6 to 9 on the
       eight cores)
   * - hd_nyquist
     - as hd, with 15 cycles in 32 conversions (9.375 MHz), 38 conversions in all as
       before
     - 184
     - 200
     - ``/usr/bin/time`` around ``signoff sim -j 1`` at the three corners, user time over
       three runs, one after the other beside other runs
   * - gain_agreement
     - the hd deck at the stored code and the stage ramp, two runs side by side
     - the hd run 147, and the stage ramp
     - the hd run 90, and the stage ramp
     - the hd run as above; the stage ramp is unchanged and was not measured again
   * - thresholds
     - a bisection over +-31 mV on a 0.5 mV grid (seven conversions) and a rising
       staircase (about four) in each window, about 22 conversions in place of two
       warm-up conversions and about 24 (9,412 time points in place of 11,001 in
       sample 1 at tt)
     - 35.2
     - 30.6
     - as hd, sample 1 at tt
   * - offset
     - a warm-up, two conversions at zero and one at +0.1 V, in place of four after the
       warm-up (2,518 time points in place of 3,151)
     - 23.4
     - 18.4
     - as hd, sample 1 at tt
   * - code_step
     - the whole stage, 20 conversions at code 29 and 20 at code 33, in place of 40 at
       code 33 (25,277 time points in place of 37,907)
     - 293
     - 218
     - as hd, at tt
   * - trim
     - the signed third harmonic at codes 0 and 63, then three rounds of three codes, on
       the hd deck
     - 2,930 a corner at ``reltol=1e-4``
     - not measured; it runs the hd deck
     - ``make trim`` of 2026-12-20
   * - amp (``signoff/cdl_amp.toml``)
     - 450 ns, the extracted amplifier alone
     - 15
     - 15
     - ``signoff sim`` at tt
   * - model
     - the runs of the model bench (below), four side by side, and the model in Icarus
     - 2,093 at tt, 1,635 at ss_cold, 1,961 at ff_hot, two decks side by side
     - not measured; its hd32 and threshold runs are shorter
     - ``/usr/bin/time`` around ``signoff sim`` at each corner, with a load average of
       9.5 to 12 on the eight cores
   * - stage, noise, capture
     - the whole stage on its ramp, .noise, 100 ns of the capture
     - 78, 1.3 and 6.4 on the first chain
     - unchanged, not measured again
     - ``/usr/bin/time`` around ``signoff sim`` on the schematic netlists

The short hd run takes more time points a conversion than the earlier one (642 against
556 on average), so it saves 39% of the CPU time for 42% fewer conversions.

In the CI run of 2026-12-20 (``.ci/run`` in a fresh clone of commit fa43d58 with an empty
HOME, eight cores, the core count left to ``signoff``), the whole run took 116.6 minutes
of wall time and 782 minutes of user CPU time: the stage's rows 6,091 s and its three
faults 858 s. Against the earlier run (65 minutes) it adds the model bench at three
corners, 90 comparator threshold samples and the code step bench. It is past the
30 minutes that CI aims at, and on a machine with two cores it would take about four times
as long, so the sample counts or the chain benches' cost must come down before the
project moves to such a machine.

After the change of tolerance and step below, ``.ci/run`` in a fresh clone of commit
05ed77f took 97.2 minutes (the stage's rows 4,978 s, its faults 793 s, 652 minutes of user
CPU time). Against the run of commit a781cc2, the mean wall time of an hd run in the loaded
machine fell from 353 s to 270 s, that of a stage run from 794 s to 521 s and that of an
offset run from 57 s to 43 s. Two more changes then shortened the ends of the run without
changing a figure (the two runs' values are identical). The project rows now start the
longest single runs (code_step, hd_nyquist, gain_agreement) before the mismatch samples,
because the code step and near-Nyquist runs had run alone for the last seven minutes. The
model bench runs four decks side by side, so that at ss_cold its stage ramp alone sets
its time in the fault stage. In the run of commit 45625e6 CI took 78.0 minutes (the
stage's rows 4,139 s, its faults 492 s, 575 minutes of user CPU time).

The short runs of section Short runs are estimated to take the CPU time of that run from
575 to about 460 minutes. The HD2 mismatch samples fall from about 145 to 88 minutes, the
comparator threshold samples from 110 to 96 and the offset samples from 65 to 51. The
code step and the hd run of gain_agreement save about 8 minutes, the other runs of the hd
deck (hd3_trimmed, the gain rows, hd_cm_step and the hd2_layout fault) about 17, and the
model bench's hd and threshold runs about 4. The estimate scales each share by the ratio
of the CPU times in the table and leaves the rest of the model bench and the stage ramp as
they were. No CI run has measured it. gain_agreement, whose stage ramp is now the longest
single project run, starts first among the project rows.

In the CI run of commit a0a79d5 (``.ci/run`` in a fresh clone with an empty HOME, eight
cores), which carries the short runs, the model bench's short ramp, the pause and supply
step benches at ``reltol=1e-4`` and the amplifier with its own cascode gate line, the whole
run took 60.8 minutes of wall time and 450 minutes of user CPU time: the stage's rows
3,158 s and its three faults 443 s. The CI run of commit 55bed35, the same but for the
stage ramp's warm-up period and the stage bench's handling of a non-positive gain, took
48.2 minutes and 357 CPU minutes (its rows 2,502 s, faults 352 s). One warm-up period
does not explain the difference of 93 CPU minutes, and its cause was not looked into. Both
are past the 45 minutes wanted, and the item stays open in ``signoff/pending``.

Time step and tolerance
~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit a781cc2 took about 124 minutes, past the two hours that a landing
allows, so the tolerance was relaxed from ``reltol=1e-4`` to ``3e-4`` and the chain decks
(hd, gain, hd_cm_step, hd_nyquist, offset, stage, code_step, the model bench's fit and
points decks, and the record benches built on the hd deck) now limit the time step to
0.2 ns in place of the 0.1 ns that their print step implied. The thresholds, capture and
amplifier benches keep their own steps. The table gives the hd bench at tt at the stored
code 35 with the earlier record (restarted after the amplitude pass, section Residue
distortion), run from the deck that ``signoff`` wrote in that CI run with only the options
and the step changed (ngspice with ``signoff``'s own init file, one thread). Time points
are the transient time points that ngspice's ``rusage`` reported at the end of the run.
The CPU times of the marked rows come from four runs side by side on an otherwise idle
machine, the others from runs beside different loads.

.. list-table::
   :header-rows: 1

   * - reltol
     - Largest step (ns)
     - HD3 (dBc)
     - HD2 (dBc)
     - Gain
     - Time points
     - CPU time (s)
   * - 1e-4
     - 0.05
     - -81.47
     - -73.58
     - 1.89517
     - 49,742
     - 390, other load
   * - 1e-4
     - 0.1
     - -81.07
     - -73.68
     - 1.89518
     - 35,504
     - 261, marked
   * - 1e-4
     - 0.2
     - -80.82
     - -73.99
     - 1.89529
     - 28,682
     - 243, marked
   * - 1e-4
     - 0.5
     - -79.80
     - -73.75
     - 1.89551
     - 24,344
     - 246, other load
   * - 3e-4
     - 0.1
     - -81.04
     - -74.08
     - 1.89486
     - 28,367
     - 210, marked
   * - 3e-4
     - 0.2
     - -80.71
     - -73.94
     - 1.89461
     - 21,109
     - 170, marked
   * - 1e-3
     - 0.1
     - -68.74
     - -73.61
     - 1.89452
     - 22,558
     - 147, other load

At the chosen setting HD3 reads 0.36 dB above the old one, while halving the old step
moves it 0.40 dB the other way, so the figures at -70 to -81 dBc keep about a decibel of
numerical uncertainty. HD2 moves by 0.26 dB. The gain reads 0.03% low at tt and 0.07% low
at ss_cold (1.7658 against 1.7671 at code 32), which errs towards the 1.75 limit.
``reltol=1e-3`` loses HD3 altogether, and so does ngspice's device bypass
(``bypass=1``, -68.2 dBc at 0.1 ns). Gear integration in place of the trapezoidal rule
read -81.15 dBc at 0.1 ns and -80.30 dBc at 0.2 ns with more time points, and was not
taken. The limit on the step alone saves only 7% of the CPU time, because the time points
that it removes converge in one or two iterations.

Run the records (``make temperature``, ``make iref-tc``, ``make trim-spread``, ``make
sweep``) on an otherwise idle machine. ``signoff`` stops any ngspice run after 30 minutes
of wall time, and a ``make temperature`` started at low priority beside a CI run timed out
on every run.
``make trim-spread`` with 8 samples at three corners and two temperatures (48 searches,
four side by side with two ngspice runs each) took about 140 minutes of wall time on eight
cores on 2026-12-20.

Short runs
~~~~~~~~~~

Each shortened bench was run in its earlier form (the decks of commit 6c363f8, through a
copy of the configuration that points at them) and in its present form, at every corner,
on the nominal design and on samples 1 to 4 where the bench runs samples (``signoff sim
CONFIG BENCH --corner CORNER --samples 4 -j 1``). The hd deck was also run with the
earlier record on the present deck (3 cycles in 32 conversions without the restart, the
columns "warm 32"), which separates the record's length from the restart. Gains are the
fundamental's amplitude over the input's.

.. table:: hd bench at the stored code (HD in dBc)

   =========  ==========  =======  ======  ==========  =======  ======  ===========  =======  =======
   Run        HD3 before  warm 32  now     HD2 before  warm 32  now     gain before  warm 32  now    
   =========  ==========  =======  ======  ==========  =======  ======  ===========  =======  =======
   tt         -80.71      -74.98   -75.01  -73.94      -93.44   -90.54  1.89461      1.89409  1.89418
   tt 1       -68.47      -71.46   -71.20  -68.93      -66.40   -66.15  1.90546      1.90494  1.90509
   tt 2       -64.80      -66.67   -66.33  -70.51      -79.52   -75.43  1.91373      1.91315  1.91325
   tt 3       -61.13      -60.22   -60.30  -71.54      -80.12   -76.07  1.87171      1.87118  1.87117
   tt 4       -66.49      -64.83   -65.30  -66.94      -72.21   -72.16  1.88354      1.88301  1.88309
   ss_cold    -77.01      -80.36   -86.91  -72.63      -83.44   -93.06  1.93507      1.93436  1.93472
   ss_cold 1  -64.99      --       -66.20  -63.48      --       -60.94  1.94735      --       1.94711
   ss_cold 2  -62.61      --       -64.11  -70.75      --       -74.90  1.95569      --       1.95539
   ss_cold 3  -61.00      --       -60.29  -70.53      --       -80.20  1.91178      --       1.91148
   ss_cold 4  -68.36      --       -66.12  -64.28      --       -67.00  1.92380      --       1.92337
   ff_hot     -79.58      -73.67   -71.91  -74.88      -91.84   -91.20  1.86133      1.86092  1.86109
   ff_hot 1   -69.98      --       -70.92  -78.46      --       -69.44  1.87175      --       1.87156
   ff_hot 2   -65.79      --       -67.63  -72.39      --       -81.88  1.88043      --       1.88022
   ff_hot 3   -61.88      --       -61.02  -73.34      --       -76.41  1.83918      --       1.83899
   ff_hot 4   -67.63      --       -65.25  -69.98      --       -78.45  1.85018      --       1.84995
   =========  ==========  =======  ======  ==========  =======  ======  ===========  =======  =======

The gain agrees within 0.03% in every run. HD does not agree with the earlier deck: the
earlier record's start-up error (section Residue distortion) set HD2 on the nominal design
at -72.6 to -74.9 dBc, where a warm stage reads -83 to -93 dBc, and moved HD3 by up to
10 dB near the null. Against the warm 32-conversion record the 16-conversion record agrees
within 0.5 dB wherever the figure lies above about -72 dBc (HD3 of every sample at tt,
HD2 of samples 1 and 4 at tt, HD3 at tt without mismatch). Below that, both records read
their numerical floor: at ``reltol=3e-4`` with a 0.2 ns step the residue samples scatter
by 30 to 120 uV, about -85 dBc a bin in 16 conversions, and the two records differ by up
to 6.5 dB there (HD3 at ss_cold without mismatch, -80.36 against -86.91 dBc). The same
holds with six warm-up conversions in place of one (HD3 at ss_cold -75.80 and -76.82 dBc,
at ff_hot -73.10 and -71.38 dBc for 32 and 16 conversions). With six warm-up conversions
the two records also differ by 0.53 and 0.68 dB in HD3 of samples 1 and 2 at tt (-71.4
and -66.3 dBc), so above the floor the records agree only to about half a decibel. The
rows that read these figures hold them at -55 to -70 dBc.

.. table:: Comparator thresholds (mV)

   =========  ===========  ========  ==========  =======
   Run        HIGH before  HIGH now  LOW before  LOW now
   =========  ===========  ========  ==========  =======
   tt         124.25       124.25    -124.25     -124.25
   tt 1       129.75       129.75    -127.24     -127.25
   tt 2       125.25       125.25    -122.75     -122.75
   tt 3       123.25       123.25    -120.75     -120.75
   tt 4       125.75       125.75    -126.25     -126.25
   ss_cold    124.75       124.75    -124.25     -124.75
   ss_cold 1  129.25       129.25    -127.25     -127.25
   ss_cold 2  125.25       125.25    -123.25     -123.25
   ss_cold 3  123.25       123.25    -120.75     -120.75
   ss_cold 4  125.25       125.25    -126.25     -126.25
   ff_hot     124.25       124.25    -124.25     -124.25
   ff_hot 1   130.25       129.75    -127.25     -127.25
   ff_hot 2   125.25       125.25    -121.75     -121.75
   ff_hot 3   122.75       122.75    -120.75     -120.75
   ff_hot 4   126.25       126.25    -126.25     -126.25
   =========  ===========  ========  ==========  =======

The transition points move by at most 0.5 mV, one step of the grid, in two of the 15
runs (LOW at ss_cold, HIGH in sample 1 at ff_hot). The search's path to the bracket
differs, and the comparator's threshold moves with its recent decisions by some tenths of
a millivolt. A 1 mV grid over the same window read up to 0.75 mV from the earlier search
(section Comparator thresholds).

.. table:: Input-referred offset

   =========  ===========  ========  ===============  ===========  ========
   Run        Before (mV)  Now (mV)  Difference (mV)  gain before  gain now
   =========  ===========  ========  ===============  ===========  ========
   tt         0.031        0.030     -0.000           1.8985       1.8999  
   tt 1       -2.404       -2.398    +0.006           1.9109       1.9157  
   tt 2       -0.166       -0.166    +0.000           1.9205       1.9208  
   tt 3       -1.554       -1.553    +0.001           1.8715       1.8727  
   tt 4       0.089        0.089     -0.000           1.8854       1.8858  
   ss_cold    0.027        0.027     -0.000           1.9407       1.9424  
   ss_cold 1  -2.325       -2.316    +0.009           1.9548       1.9625  
   ss_cold 2  -0.159       -0.159    +0.000           1.9643       1.9646  
   ss_cold 3  -1.548       -1.547    +0.001           1.9133       1.9147  
   ss_cold 4  0.047        0.047     +0.000           1.9275       1.9268  
   ff_hot     0.036        0.036     -0.000           1.8640       1.8650  
   ff_hot 1   -2.468       -2.465    +0.003           1.8750       1.8776  
   ff_hot 2   -0.157       -0.157    +0.000           1.8855       1.8857  
   ff_hot 3   -1.550       -1.549    +0.001           1.8384       1.8394  
   ff_hot 4   0.128        0.128     -0.000           1.8510       1.8515  
   =========  ===========  ========  ===============  ===========  ========

The offset moves by at most 0.009 mV. The bench's own gain figure, now from one
conversion, moves by up to 0.4%, which changes the offset by less than 0.01 mV.

.. table:: Code step, gain bench and the other records

   ==========  =======  ========  =========  =======  ========  =========  =======
   Bench       Corner   A before  A warm 32  A now    B before  B warm 32  B now  
   ==========  =======  ========  =========  =======  ========  =========  =======
   code_step   tt       5                    5        1.87503              1.87487
   code_step   ss_cold  4                    4        1.73945              1.73933
   code_step   ff_hot   4                    4        1.98979              1.98984
   gain        tt       1.86909   1.86846    1.86866  -60.19    -59.52     -59.18 
   gain        ss_cold  1.76580   1.76475    1.76506  -42.36    -42.17     -42.18 
   gain        ff_hot   1.96623   1.96596    1.96613  -51.26    -51.53     -51.64 
   hd_cm_step  tt       -75.38               -79.08   -69.48               -87.64 
   hd_cm_step  ss_cold  -73.74               -90.33   -69.23               -86.18 
   hd_cm_step  ff_hot   -89.93               -73.32   -71.27               -94.90 
   hd_nyquist  tt       -69.82               -67.16   -88.81               -98.51 
   hd_nyquist  ss_cold  -66.42               -68.85   -89.35               -94.59 
   hd_nyquist  ff_hot   -76.52               -69.98   -85.93               -85.22 
   ==========  =======  ========  =========  =======  ========  =========  =======

Column A holds ``settle_conversions`` for the code step, the gain for the gain bench and
HD3 (dBc) for hd_cm_step and hd_nyquist. Column B holds ``gain_after``, HD3, HD2 and HD2.
The code step's count is the same at every corner. The gain bench's gain at code 32
moves by at most 0.042% (ss_cold, towards its 1.75 limit). The restart's removal lowers
it by 0.059% there, and the shorter record raises it by 0.018%. Its HD3 at code 32 lies well above the floor and
moves by 1.0 dB at tt, 0.67 dB of it from the restart and 0.34 dB from the record.
hd_cm_step and hd_nyquist read HD3 and HD2 at -66 to -99 dBc, where the start-up error
and the numerical floor set the figures, and they move by up to 16.6 dB (HD3 of
hd_cm_step at ff_hot). hd_nyquist keeps its 32-conversion record, so its change is the
restart's alone. Its HD3 at tt now reads -67.16 dBc, past the -70 dBc of the stretch row.

Model bench
-----------

The model bench (``python/model.py``) fits the stage model of ``model/viodeg_stage.sv`` to
transistor runs at its corner, runs the model in Icarus Verilog, and prints the model's
figures and its fitted parameters. Its transistor runs take the corner's header and cells
from ``signoff``, four side by side (``SWEEP_JOBS`` overrides that), and the bias code is
read from ``trim/codes.spice``.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Gives
   * - fit
     - ``benches/lib/fit_sine.spice`` at the stored code: the chain with the decisions
       held at zero, four warm-up conversions, then one cycle of a 0.26 V sine in 12
       conversions
     - G, a2, a3 and v_os, from a least-squares cubic of the residue against the input
   * - points
     - ``benches/lib/stage_points.spice`` at the stored code: the whole stage at +-0.2,
       +-0.3 and +-0.4 V, then 1 mV steps over +-6 mV around each threshold
     - V_DAC, the mean of D (v_in - x) over the six levels, where x is the input that the
       cubic needs for each residue; the stage's two transitions
   * - thresholds
     - ``benches/thresholds.sp`` without mismatch
     - the nominal threshold errors
   * - thresholds_seed1 to 3
     - the same with mismatch, at seeds 1, 2 and 3
     - e_hi and e_lo, each the worst of the three seeds
   * - noise
     - ``benches/noise.sp``
     - sigma_n, the input-referred noise_uvrms (amplifier noise and the sampled kT/C
       terms)
   * - ramp
     - ``benches/lib/stage_points.spice`` at the stored code on 14 levels of the stage
       bench's ramp (every fourth of its 52 levels and the last)
     - the gain fitted to the transistors' ramp
   * - hd32
     - the hd deck at code 32
     - the transistors' HD3 at code 32
   * - fit32
     - as fit, at code 32
     - the model's G, a2, a3 and v_os at code 32
   * - fit32_small
     - as fit32, with a 0.2 V sine
     - a second cubic at code 32, whose HD3 is printed against the hd run as the stretch
       row model_hd3_small_fit (it misses 3 dB at tt, see the design failures)

The figures take the model's runs and threshold errors as follows. The model's seed is 1
in every run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model run
     - Threshold errors
     - Compared with
   * - sndr_db
     - 4096 conversions of a 0.49 V sine of 401 cycles, through an ideal 9-bit backend
       that outputs D x 250 mV plus the quantised residue divided by G
     - worst of the seeds
     - the 58 dB limit
   * - gain_error_pct
     - the 14 sampled inputs of the ramp run, repeated 64 times, with the gain fitted as
       on the transistors
     - worst of the seeds
     - the gain fitted to the ramp run
   * - noise_spread_error_pct
     - 4096 conversions of 0 V
     - worst of the seeds
     - sigma_n x G
   * - hd3_delta_db
     - the 32 inputs of the hd32 run with the fit32 parameters, repeated 64 times and
       averaged over the repeats
     - held outside the input range, so D = 0
     - HD3 of the hd32 run
   * - transition_error_mv
     - the ramp inputs of the points run
     - nominal
     - the stage's transitions on the same inputs

A transition is read by counting the inputs on each ramp that decide below it, so a
decision that chatters near the threshold still gives a single transition. On 1 mV steps
the stage and the model each place a transition within 0.5 mV.

The residue of a moving input departs from the cubic in quadrature with the sine (about
6 mV on a 0.2 V sine at 1.25 MHz at ss_cold), as if the sampled input lagged the one
that the deck reads. Each fit therefore takes one whole cycle, over which that part is
orthogonal to every term of the cubic.

Because the model's seed is fixed, noise_spread_error_pct depends only on its sequence
of draws, and it reads 0.55% at every corner.

The ramp run replaced the whole stage ramp (64 conversions after four warm-up periods)
to save about 50 conversions at each corner. On the design before the cascode gate line
had its own source, at tt, the transistors' gain fitted to the 14 levels was 1.88883
against 1.88845 on the whole ramp (0.02%), and gain_error_pct read 0.206% with the 14
levels repeated 64 times against 0.218% on the whole ramp with the same model
parameters (0.218 to 0.248% for model seeds 1 to 4). Converted once, the 14 levels read
0.266%, because the model's noise then moves its fitted gain by about 0.05%, hence the
repeats. The whole ramp's figures come from ``signoff sim signoff/viodeg.toml stage
--corner tt`` and the model in Icarus with the parameters of the short run (``signoff
sim signoff/viodeg.toml model --corner tt``). The comparison was made at tt only.

Drawn amplifier
---------------

The drawn amplifier has its own configuration, ``signoff/cdl_amp.toml``, with one bench,
``benches/amp.sp``, on the extracted amplifier alone. The amplifier is driven through the
sampler's ten 9.8 x 9.8 um MIM units per side, whose bottom plates follow a 100 ohm source
with 200 ps edges and whose top plates are tied to VB while PH1E is high through switches
of the sampler's size, and it is loaded with the next stage's input network. The input
alternates +-0.22 V after one conversion at zero, which gives about 1 Vpp-diff of residue.
``settle_mv`` is the largest distance of the residue at 46.0 ns from its value at 46.9 ns,
through the same measurement as the stage bench (``python/post_amp.py``).

The configuration holds the amplifier alone, so IBIAS and VC are fed by ideal current
sources at the bias DAC's two outputs for the stored code of each corner (35, 55 and 21) of
the earlier trim. The stored codes are now 31, 49 and 18, and the currents were not taken
again for them. The currents were taken from a DC operating point of the ``bias_dac`` schematic into the
extracted amplifier's replica and gate line stack at each corner, with the corner headers
that ``make trim`` used.

=======  ===========  ===========
Corner   IBIAS (uA)   VC (uA)
=======  ===========  ===========
tt       15.43        7.72
ss_cold  16.66        8.34
ff_hot   15.22        7.60
=======  ===========  ===========

One ``amp`` run (450 ns) takes about 15 s of CPU time at tt, and ``signoff extract
signoff/cdl_amp.toml cdl_amp`` about 4.5 s.

Code step
---------

``benches/code_step.sp`` runs the whole stage into the next stage's load while CODE
steps from 29 to 33 at 1.0 us, the start of conversion 20, with 3 ns edges through
1 kohm on each pin. The input alternates between -0.1 V and +0.1 V differential through
50 ohm per side, inside both thresholds, so every decision is zero, and the run goes on
for 20 conversions after the step. ``python/post_code_step.py`` fits the residue's gain
and offset against the input over the last eight conversions before the step
(``gain_before``) and over the last eight of the run (``gain_after``). The gain of each
conversion after the step is its residue less that final offset, over its input.
``settle_conversions`` counts the conversions from the step until every later gain lies
within 0.1% of the mean of the last eight, and a run whose last eight still spread
beyond that band reads the full 20.

The gain still drifts by 0.01 to 0.03% for about 15 conversions after the step, so the
final mean moves a little with the record's length. At tt the fifth conversion after the
step lies 0.106% from the final mean of a 20-conversion record and 0.114% from that of
a 40-conversion one, both outside the band, and the count reads 5 with either, but a
16-conversion record reads 4. Records of 20 conversions after the step give the same count
as 40 at every corner (5, 4 and 4 at tt, ss_cold and ff_hot).

Clock pause
-----------

``benches/pause.sp`` runs the whole stage into the next stage's load and stops every
phase at its level at the period boundary, the reset state of the operating point, for
2 us and for 10 us (``benches/lib/paused_phases.spice``). The phases run as trains of
whole periods, so the table is in step after each pause. The input is +0.45 V (D = +1)
through the first two pauses, 0.1 V (D = 0) through the next two and -0.45 V (D = -1)
through the last two, and each run of conversions before a pause has at least four at
one level. ``python/post_pause.py`` rebuilds each conversion's input with the stage's
gain fitted to all of them and prints ``error_lsb``, the largest change between the last
conversion before a pause and the first after it, in 10-bit LSB, with the worst of each
pause length and ``drift_before_lsb``, the change between the last two conversions before
each pause.

The deck runs at ``reltol=1e-4`` with a 1 ns step limit. At the chain benches' 3e-4, two
steady conversions of one input differed by up to 0.2 LSB, and the figure read 0.26,
0.24 and 0.46 LSB at tt, ss_cold and ff_hot against 0.16 and 0.35 LSB at 1e-4 at tt and
ff_hot. A 10 ns step limit, which lets a paused clock pass in fewer points, left the
first conversion after the 10 us pause 1.1 LSB wrong at tt, while 1 ns and 0.5 ns agreed
within 0.005 LSB (0.264 and 0.260 LSB, copies of the tt run at 3e-4 with signoff's
init file). On the design before the cascode gate line had its own source the bench read
4.62 LSB at tt.

Supply step
-----------

``benches/supply_step.sp`` runs the whole stage at the stored code with its own VDD
source, which steps by 10 mV between conversions (4 conversions 5 mV low, 4 high and 4
low again) at fixed inputs of 0, -0.35 and +0.35 V, after five settling conversions at
each. ``python/post_supply_step.py`` prints ``step_lsb``, the largest change of the
residue across a step in each decision region, divided by the stage's gain and referred to
the input in 10-bit LSB. The deck runs at ``reltol=1e-4``, because at 3e-4 the flipped
conversions scatter by about 0.1 LSB from one to the next, as much as the row allows.

Comparator thresholds
---------------------

``benches/thresholds.sp`` holds both StrongARMs and the threshold ladder connected as in
the stage, with the sampler that their decisions drive, on the stage's phases. The input
reaches VINP and VINN through 50 ohm per side and the references come through 25 ohm.
VB is held at 0.62 V through 1 kohm, because the amplifier is not on the bench.
``python/post_thresholds.py`` prints each transition point in mV of differential input
(``threshold_hi_mv``, ``threshold_lo_mv``), its signed error against +125 mV and -125 mV,
and ``error_worst_mv``, the larger magnitude of the two errors. The row
comparator_thresholds holds ``error_worst_mv`` within 30 mV in 30 seeded mismatch
samples at every corner.

Each window covers +-31 mV around its threshold on a 0.5 mV grid. The deck's control
section stops the transient 29 ns into every conversion, reads the captured decisions and
sets the next input level. From the first conversion a bisection finds two
neighbouring levels that read apart, and a rising staircase then runs from one level
below them to one level past its first reading above the threshold. The transition
point is the midpoint between the staircase's last level that read below and its first
that read above. A window in which the staircase does not cross, or crosses more than
once, fails the run.

Only the staircase is measured, because the threshold moves with the start-up and with
the comparator's recent decisions. On a copy of the deck with 0.05 mV steps at tt without
mismatch, HIGH crosses at 124.23 mV on a rising staircase and at 124.18 mV on a falling
one. In sample 4 at ss_cold HIGH read set at 125.0 mV in the first three conversions but
clear up to 125.5 mV on the staircase. The staircase therefore runs on past its bracket
when it has not crossed, and starts two levels lower when its first level already reads
above.

The row's 30 mV limit alone would allow a much coarser grid, but the model bench takes
its threshold errors from this deck (without mismatch for the row model_transitions,
which holds the model's transitions within 5 mV of the stage's, and at seeds 1 to 3 for
the model's SNDR), and the short runs were held to 0.5 mV of the earlier search. A 1 mV
grid read within 0.25 mV of the 0.5 mV grid in 14 of 15 runs, but 0.75 mV apart in
sample 1 at ff_hot, where HIGH lies near 130 mV and a level at 130.0 mV read below on one
grid and above on the other. The grid therefore stays at 0.5 mV, which places each
transition within 0.25 mV, and the window shrinks from +-40 mV to +-31 mV, so that the
bisection takes seven conversions in place of eight. A threshold more than 31 mV from its
nominal value has no crossing in its window and fails the run, as it would fail the row.
The two warm-up conversions that preceded the search are gone, because the staircase,
which alone is measured, starts at least six conversions after the start. Without them
the transition points lie within 0.5 mV of the earlier search's in all 15 runs of the
comparison (section Short runs).

You can run a plain staircase over both windows with ``--at search=0`` (252
conversions). Over +-40 mV (324 conversions) it gave the same transition points as the
search at tt without mismatch and took 936 s of CPU time, so the row runs the search.

The table comes from the 30-sample runs of 2026-12-20 at ``reltol=1e-4`` over +-40 mV.
In the CI run of commit 45625e6, at ``reltol=3e-4``, the worst errors are 12.25, 11.75 and
11.75 mV at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without mismatch, upper and lower error (mV)
     - Upper error over 30 samples, worst, mean, sigma (mV)
     - Lower error over 30 samples, worst, mean, sigma (mV)
     - ``error_worst_mv``, worst of 30 (mV)
   * - tt
     - -0.75, +0.75
     - -9.25, -1.28, 4.19
     - -12.25, +0.68, 5.49
     - 12.25
   * - ss_cold
     - -0.25, +0.25
     - -9.75, -1.28, 4.22
     - -12.25, +0.53, 5.50
     - 12.25
   * - ff_hot
     - -0.75, +0.75
     - -9.25, -1.52, 4.29
     - -12.25, +0.87, 5.57
     - 12.25

The worst sample is the same one (sample 18) at every corner. Without mismatch both
transition points lie 0.25 to 0.75 mV inside +-125 mV. With ideal sources at 962.5 mV and
837.5 mV in place of the ladder (a copy of the deck at tt), HIGH crosses at 126.08 mV.
The comparators' kickback on the ladder's taps therefore lowers the threshold by about
1.85 mV, and the comparators with their input path raise it by about 1.1 mV.

Numerical floor
---------------

The hd bench was run at the trimmed code at tt with three tolerances (``make floor`` for
1e-5, and a copy of the floor deck at 1e-6). HD2 agrees to 0.03 dB, and HD3 converges
near -86.5 dBc, so at ``reltol=1e-4`` a figure below about -85 dBc only says that HD3 lies
below that floor. The tighter tolerances move a3 at code 29 by about -7e-5, a quarter of
the step from one code to the next, so code 29 stays the code nearest the null.
This was measured on the first release's schematic amplifier. CI now runs at
``reltol=3e-4`` with a 0.2 ns step (see Time step and tolerance).

.. list-table::
   :header-rows: 1

   * - reltol
     - HD3 (dBc)
     - HD2 (dBc)
     - Signed a3
   * - 1e-4
     - -91.70
     - -86.06
     - +2.59e-5
   * - 1e-5
     - -87.07
     - -86.05
     - -4.23e-5
   * - 1e-6
     - -86.46
     - -86.03
     - -4.57e-5
