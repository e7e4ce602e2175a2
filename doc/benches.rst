Testbenches
===========

Every bench is a plain ngspice deck in ``benches/`` or a Python command that runs such
decks, and ``signoff`` runs them at each corner with ``reltol=1e-4``. The benches feed the
stage through 50 ohm sources with 2 ns input edges and 150 ps clock edges through 100 ohm,
load the residue with the next stage's input network (``benches/lib/next_stage.spice``),
and take the references through 25 ohm.

CPU time
--------

The chain benches (hd, gain, hd_cm_step, hd_nyquist, floor, offset, trim and the sweeps)
carry both comparators, the ladder and the extracted amplifier. Their comparators resolve
at every conversion, which forces short time steps, so one hd run costs about ten times
what it did on the first chain. The table gives CPU seconds for one run at tt.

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
   * - stage, offset, noise, capture
     - the whole stage on its ramp, one mismatch sample, .noise, 100 ns of the capture
     - 78, 4.5, 1.3 and 6.4 on the first chain
     - ``/usr/bin/time`` around ``signoff sim`` on the schematic netlists; not measured
       again alone
   * - code_step
     - the whole stage, 20 conversions at code 29 and 40 at code 33
     - 648 at ss_cold
     - ``/usr/bin/time`` around ``signoff sim`` with other runs on the machine

In the CI run of 2026-12-20 (``.ci/run`` in a fresh clone of commit 6f47bb1 with an empty
HOME, eight cores, the core count left to ``signoff``), the whole run took 3,887 s of wall
time: the drawn amplifier's configuration about 50 s, the stage's rows 3,312 s and its two
faults 540 s. The rows run 51 hd runs (16 mismatch samples at each corner and the nominal
runs) and 90 offset samples. On a machine with two cores the same run would take about
four times as long, past CI's two hours, so the sample counts or the chain benches' cost
must come down before the project moves to such a machine.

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

The configuration holds the amplifier alone, so IBIAS is fed by an ideal current source
at the bias DAC's output for the stored code of each corner (35, 55 and 21). The DAC's
output was taken from a DC operating point of the ``bias_dac`` schematic into the
extracted amplifier's replica at each corner, with the corner headers that ``make trim``
used: 15.43 uA at tt, 16.68 uA at ss_cold and 15.22 uA at ff_hot.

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

Numerical floor
---------------

The hd bench was run at the trimmed code at tt with three tolerances (``make floor`` for
1e-5, and a copy of the floor deck at 1e-6). HD2 agrees to 0.03 dB, and HD3 converges
near -86.5 dBc, so at ``reltol=1e-4`` a figure below about -85 dBc only says that HD3 lies
below that floor. The tighter tolerances move a3 at code 29 by about -7e-5, a quarter of
the step from one code to the next, so code 29 stays the code nearest the null.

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
