Testbenches
===========

Every bench is a plain ngspice deck in ``benches/`` or a Python command that runs such
decks, and ``signoff`` runs them at each corner with ``reltol=1e-4``. The benches feed the
stage through 50 ohm sources with 2 ns input edges and 150 ps clock edges through 100 ohm,
load the residue with the next stage's input network (``benches/lib/next_stage.spice``),
and take the references through 25 ohm.

CPU time
--------

You can expect these times for one run of each bench at tt on one core of this machine.
They were measured with ``/usr/bin/time`` around ``signoff sim signoff/viodeg.toml BENCH
--corner tt --samples 0`` on the schematic netlists, so they include the post scripts.
The two sweep lines are counts of hd runs times the hd run's time, not measurements.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time (s)
   * - stage
     - 3.25 us, 64 conversions of the ramp
     - 78
   * - hd, gain, hd_cm_step
     - 4-conversion amplitude pass, then 32 conversions of a sine
     - 26 each
   * - floor
     - the hd bench at ``reltol=1e-5``
     - 43
   * - offset
     - one mismatch sample
     - 4.5
   * - noise
     - operating point, .ac and .noise
     - 1.3
   * - capture
     - 100 ns, comparator with the sampler as its load
     - 6.4
   * - hd_nyquist
     - as hd, with 15 cycles of the sine in 32 conversions (9.375 MHz)
     - 240 (loaded machine, see below)
   * - gain_agreement
     - the hd deck at the stored code and the stage ramp, two runs side by side
     - 559 (loaded machine, see below)
   * - trim
     - bisection on the signed third harmonic, 8 hd runs at tt
     - 201
   * - cm_sweep
     - 5 hd runs (estimate)
     - about 130
   * - sweep
     - 64 hd runs (estimate)
     - about 1700

The hd_nyquist and gain_agreement lines were measured at tt after both comparators and the
ladder joined the chain benches, while other simulations kept all eight cores busy. In the
same conditions the hd bench on that chain took 226 to 248 s, about nine times its line
above, which was measured on a quiet machine without the comparators. How much of that
comes from the load and how much from the comparators' fast edges was not measured.

In the CI run of 2026-12-20 (``make test`` in a fresh clone, with the core count left to
``signoff``), the rows took 161 s and the fault 79 s of wall time. The mismatch rows run
16 hd samples and 30 offset samples at tt.

The project rows ``hd2_mismatch_corners`` and ``offset_sigma_corners`` run the same samples
at ss_cold and ff_hot, which adds 32 hd runs and 60 offset runs to the CI run. The 30 offset
samples at ss_cold (``signoff sim signoff/viodeg.toml offset --corner ss_cold -j 3``) took
3 min 25 s of wall time and 527 s of CPU time, about 18 s a sample, while other simulations
shared the machine.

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
