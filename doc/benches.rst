Testbenches
===========

Every bench is a plain ngspice deck in ``benches/`` or a Python command that runs such
decks, and ``signoff`` runs them at each corner with ``reltol=3e-4``. The benches feed the
stage through 50 ohm sources with 2 ns input edges and 150 ps clock edges through 100 ohm,
load the residue with the next stage's input network (``benches/lib/next_stage.spice``),
and take the references through 25 ohm.

CPU time
--------

The chain benches (hd, gain, hd_cm_step, hd_nyquist, floor, offset, trim and the sweeps)
carry both comparators, the ladder and the extracted amplifier. Their comparators resolve
at every conversion, which forces short time steps, so one hd run costs about ten times
what it did on the first chain. The table gives CPU seconds for one run at tt, measured
at ``reltol=1e-4`` with 0.1 ns steps, before the change described below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time (s)
     - How it was measured
   * - hd, gain, hd_cm_step
     - 4-conversion amplitude pass, then 32 conversions of a sine
     - about 270
     - ``make trim`` of 2026-12-20: 33 hd runs took 8,786 s of CPU, nine side by side
       on eight cores
   * - hd_nyquist
     - as hd, with 15 cycles of the sine in 32 conversions (9.375 MHz)
     - 240
     - ``signoff sim`` at tt with all cores busy
   * - gain_agreement
     - the hd deck at the stored code and the stage ramp, two runs side by side
     - 559
     - ``signoff sim`` at tt with all cores busy
   * - trim
     - the signed third harmonic at codes 0 and 63, then three rounds of three codes
     - 2,930 a corner, 1,182 s of wall time for all three
     - ``make trim`` of 2026-12-20
   * - amp (``signoff/cdl_amp.toml``)
     - 450 ns, the extracted amplifier alone
     - 15
     - ``signoff sim`` at tt
   * - thresholds
     - two warm-up conversions, then a bisection and a short rising staircase in each
       window, about 25 conversions
     - 75
     - ``signoff sim`` at tt without mismatch, alone; 73 to 79 a run in the 30-sample
       runs of each corner (their user time over 30)
   * - model
     - the runs of the model bench (below), two side by side, and the model in Icarus
     - 2,093 at tt, 1,635 at ss_cold, 1,961 at ff_hot; wall time 14 to 18 minutes
     - ``/usr/bin/time`` around ``signoff sim`` at each corner, with a load average of
       9.5 to 12 on the eight cores
   * - stage, offset, noise, capture
     - the whole stage on its ramp, one mismatch sample, .noise, 100 ns of the capture
     - 78, 4.5, 1.3 and 6.4 on the first chain
     - ``/usr/bin/time`` around ``signoff sim`` on the schematic netlists; not measured
       again alone
   * - code_step
     - the whole stage, 20 conversions at code 29 and 40 at code 33
     - 648 at ss_cold
     - ``/usr/bin/time`` around ``signoff sim`` with other runs on the machine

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

Time step and tolerance
~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit a781cc2 took about 124 minutes, past the two hours that a landing
allows, so the tolerance was relaxed from ``reltol=1e-4`` to ``3e-4`` and the chain decks
(hd, gain, hd_cm_step, hd_nyquist, offset, stage, code_step, the model bench's fit and
points decks, and the record benches built on the hd deck) now limit the time step to
0.2 ns in place of the 0.1 ns that their print step implied. The thresholds, capture and
amplifier benches keep their own steps. The table gives the hd bench at tt at the stored
code 35, run from the deck that ``signoff`` wrote in that CI run with only the options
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
   * - stage
     - ``benches/stage.sp``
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
     - the 64 sampled inputs of the stage run, with the gain fitted as on the transistors
     - worst of the seeds
     - the gain fitted to the stage run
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
sources at the bias DAC's two outputs for the stored code of each corner (35, 55 and 21).
The currents were taken from a DC operating point of the ``bias_dac`` schematic into the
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
for 40 conversions after the step. ``python/post_code_step.py`` fits the residue's gain
and offset against the input over the last eight conversions before the step
(``gain_before``) and over the last eight of the run (``gain_after``). The gain of each
conversion after the step is its residue less that final offset, over its input.
``settle_conversions`` counts the conversions from the step until every later gain lies
within 0.1% of the mean of the last eight, and a run whose last eight still spread
beyond that band reads the full 40.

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

Each window covers +-40 mV around its threshold on a 0.5 mV grid. The deck's control
section stops the transient 29 ns into every conversion, reads the captured decisions and
sets the next input level. After two warm-up conversions a bisection finds two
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

You can run a plain staircase over both windows with ``--at search=0`` (324
conversions). At tt without mismatch it gives the same transition points as the search
and takes 936 s of CPU time, so the row runs the search.

The table comes from the 30-sample runs of 2026-12-20 at ``reltol=1e-4``. In the CI run of
commit 45625e6, at ``reltol=3e-4``, the worst errors are 12.25, 11.75 and 11.75 mV at tt,
ss_cold and ff_hot.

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
