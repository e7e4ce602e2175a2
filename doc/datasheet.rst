Viodeg first pipeline stage
===========================

Viodeg is the first stage of a 10-bit, 20 MS/s pipeline converter in SKY130 at 1.8 V
(1.71 to 1.89 V, 0 to 70 C). It samples a 1 Vpp-diff input on the bottom plates of a MIM
array that is also its 1.5-bit sub-DAC, decides the input against +125 mV and -125 mV with
two StrongARM comparators, and amplifies the residue by about 1.9 into the next stage's
sampling network. The residue amplifier is open loop and pseudo-differential. Its source
degeneration capacitor cancels the third-order distortion at one bias current
(capacitively degenerated linearization), and a 6-bit current DAC sets that current from
pins, so you trim the residue's HD3 with a code.

::

                 PH1 PH1E PH2              PHR PHA          CODE5..0  IREF
                   |   |   |                 |   |              |       |
   VINP/VINN --+--> [ sampler + MIM DAC ] --TOPP/TOPN--> [ cdl_amp ] --> RESP/RESN --> next stage
               |          ^      ^                 VB <--------+   ^
               |          | HIGH | LOW                         |   | IBIAS, VC
               +--> [ strongarm x2 ] --> HIGH, LOW (pins)   [ bias_dac ]
                         ^
                [ threshold_ladder ] <-- VREFP/VREFN

Each conversion gives a decision D of +1, 0 or -1 on HIGH and LOW and a residue

.. math::

   V_{res} \approx G \, (V_{in} - D \cdot 0.25\ \mathrm{V})

so that the backend reconstructs the input as D x 0.25 V plus the residue over G. The
decisions may be up to 138 mV wrong before the residue leaves its range, so the
comparators need no offset trim.

Operation
---------

The stage runs on a 50 ns period. While PH1 is high the input switches track, the DAC
units precharge, the comparators reset and the decision captures clear. The top plates
are released at the PH1E fall (22.0 ns), which is the sampling instant, and the
comparators evaluate 0.36 to 0.58 ns after the PH1 fall, once the input switches are off.
At the PH2 rise the captures close, the bottom plates are shorted and each DAC unit is
held or flipped according to D. The amplifier integrates from the PHR fall (23.8 ns) to
the PHA fall (40.0 ns), and the residue then stays frozen until the next stage samples it
at 47.0 ns. A comparator that has not resolved by the PH2 rise gives D = 0, which the
redundancy absorbs.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - in
     - input, 1 Vpp-diff full scale, common mode 0.9 V within 20 mV; each pin must stay
       between 0 V and VREFP
   * - RESP, RESN
     - out
     - residue, 1 Vpp-diff full scale, into the next stage's sampling network, a
       half-scale copy of this stage's (0.8 pF a side, ``benches/lib/next_stage.spice``),
       sampled at 47.0 ns. The gain falls as this load grows, and with a full-size copy
       of this stage's input network it falls to about half
   * - HIGH, LOW
     - out
     - captured decisions (input above +125 mV, below -125 mV); valid from 0.5 ns after
       the PH2 rise to the next PH1 rise, low while PH1 is high. The figures hold with
       HIGH and LOW unloaded. These nodes also switch the DAC during integration, so a
       load on them moves the D = +1 and -1 residues and delays the decision; buffer
       each with a minimum-size gate beside the stage
   * - VREFP, VREFN
     - in
     - references, 1.4 V and 0.4 V, from a reference buffer; 20 pF of MIM decoupling each
       inside
   * - IREF
     - in
     - 10 uA at 27 C into the pin, proportional to absolute temperature
       (10 uA x T / 300.15 K)
   * - CODE5..CODE0
     - in
     - bias code, static CMOS levels; the power-on code is 32
   * - PH1, PH1E, PHR, PH2, PHA
     - in
     - clock phases, rail to rail, see the timing table
   * - VDD, VSS
     - supply
     - 1.8 V nominal, 1.71 to 1.89 V

Timing
------

Times are in ns within the 50 ns period. A phase that rises late in the period stays
high into the next one. The next stage runs the same table 25 ns later.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises at
     - Falls at
     - Function
   * - PH1E
     - 40.8
     - 22.0
     - top plates tied to VB; the fall is the sampling instant
   * - PH1
     - 47.7
     - 22.5
     - input switches track, DAC units precharge, comparators reset, captures clear
   * - PHR
     - 47.7
     - 23.8
     - amplifier reset (outputs at VDD, degeneration nodes at VSS)
   * - PH2
     - 24.0
     - 47.3
     - captures close at the rise; bottom plates shorted, DAC units held or flipped
   * - PHA
     - 47.7
     - 40.0
     - amplifier cascodes conduct; integration ends at the fall

The figures hold for phases with 150 ps edges through 100 ohm, the drive of every bench
(``benches/lib/phases.spice``). PH2's rise starts the transfer of the signal into the
integrating amplifier, so a slower PH2 edge lowers the gain and moves the HD3 null: with a
kit ``sky130_fd_sc_hd__clkbuf_4`` on each phase the gain at ss_cold falls below its 1.75
limit and the stored codes no longer lie at the null. The project's benches do not run a
slower drive.

Power-up order
--------------

The input switches' PMOS wells sit on VREFP. Bring up VDD, then VREFP and VREFN, and apply
the input only after VREFP has settled, because an input above VREFP forward-biases the
PMOS source junctions. Keep each input pin between 0 V and VREFP in operation and while
the references ramp. IREF and the code may be applied with VDD. From an unpowered start
the bias DAC's mirror gate is pulled to its level by a fraction of IREF, so the residue is
wrong for microseconds after VDD rises, and conversions in that time fail. Discard
conversions until the bias has settled. The project's benches start from the DC operating
point and do not run a power-up, so they give no figure for that time. From the DC
operating point, not from a power-up, the first conversion read 2.85 LSB wrong at ff_hot
and the second 0.47 LSB (stage ramp without its warm-up period, CI run of commit 55bed35).
The first conversion after the clock has stopped for 2 us or 10 us at the reset levels of
the phase table lies within 0.5 LSB of a running conversion (row pause_recovery), so you
can use every conversion after a pause.

Electrical characteristics
--------------------------

The table below is generated from the sign-off run named in its source line
(``python/datasheet_table.py`` on the run's ``values.csv``). The residue amplifier is
simulated from its extracted layout (capacitance only), and the sampler, comparators,
ladder and bias DAC are schematic transistors with estimated wire loads. The offset,
HD2-mismatch and noise rows, which the specification states on schematic transistors, run
with the same netlists. The model rows come from the SystemVerilog model fitted at each
corner. Each figure is the worst of its corner's samples where a row runs mismatch, and
tt is 1.8 V and 27 C, ss_cold is ss at 1.71 V and 0 C with high R and C, and ff_hot is ff
at 1.89 V and 70 C with low R and C.

.. include:: datasheet_figures.rst

Noise is an estimate from .noise at the operating point in the middle of integration,
with the sampled kT/C terms added, because ngspice has no periodic noise analysis.

Bias code and trim
------------------

The residue's HD3 nulls at one bias current, so the bias code must be trimmed on every
part at its operating temperature. The stored codes below come from ``make trim`` on the
extracted amplifier with both comparators on the chain. They are the codes at which the
sign-off rows run, and they show where the null lies at each corner, not a code that a
part can keep. They hold for the phase drive of the timing section, 150 ps edges through
100 ohm; a slower PH2 edge moves the null away from them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source and run
   * - Stored (trimmed) bias code
     - 31
     - 49
     - 18
     - ``make trim``, 2026-12-21, extracted amplifier
   * - HD3 at the power-on code 32, untrimmed (dBc)
     - -67.8
     - -45.4
     - -49.2
     - the same search's run at code 32
   * - HD3 at the stored code, trimmed (dBc)
     - -77.0
     - -82.1
     - -74.4
     - CI run of commit a0a79d5, row hd3_trimmed
   * - Gain at code 32, untrimmed
     - 1.873
     - 1.7777
     - 1.961
     - CI run of commit a0a79d5, row gain
   * - Input-referred offset sigma before trim, 30 samples (mV)
     - 2.47
     - 2.44
     - 2.49
     - CI run of commit a0a79d5, rows offset_sigma and offset_sigma_corners (schematic
       transistors with the extracted amplifier)

The ``make trim`` search ran on the hd deck's earlier record (32 conversions after a
restart, the testbench guide, section Residue distortion) at ``reltol=3e-4``. The records
further down this section and in the Records section (temperature, IREF law, trim
spread, sweep and crossed corners) were made before the cascode gate line had a source
of its own and before the load MIM grew from 7.55 to 8.3 um, at the earlier stored codes
35, 55 and 21, and at ``reltol=1e-4`` with a 0.1 ns step. They show how the null moves,
but their codes and levels are those of that design, and they were not made again.

No trim acts on the offset. The comparators need no trim either: their worst threshold
error over 30 mismatch samples is at most 12.25 mV at every corner, within the 30 mV that the
redundancy is budgeted for.

In simulation, the search converts a full-scale sine with D held at zero by the deck
(``python/trim.py``), measures the residue's third harmonic and searches the code at which
its sign changes. The pins give no way to hold D at zero, so a part cannot be trimmed by
this procedure. On the transistors the search reads the signed third harmonic at codes 0
and 63 and then narrows the bracket three codes at a time, 11 runs in all, and takes the
neighbour with the lower HD3. One code moves the bias current by about 1.1% and HD3 by
about 10 dB near the null, so the trimmed HD3 depends on how close the nearest code lies
to the null.

After a code change, wait 4 conversions before you use the residue. The bias DAC steers
each unit's current between the amplifier and a dump, so its mirror gates never move, and
the residual settling comes from the amplifier's bias node. With a step from code 29 to
33 the gain holds within 0.1% of its final value after 4 conversions at every corner (CI
run of commit a0a79d5, row code_step).

Mismatch and temperature move the null, which is why the trim is per part and repeated
when the temperature changes.

The table gives HD3 at each corner's stored code when only the temperature changes
(``make temperature``, 2026-12-20, ``results/temperature.txt``, extracted amplifier with
IREF proportional to absolute temperature). The cubic term falls as the temperature rises
at every corner, by about 2e-3 over 0 to 70 C, which is seven to eight codes of the search
record's slope, so a code trimmed at one end of the range misses -60 dBc at the other.

.. list-table::
   :header-rows: 1

   * - Corner (stored code)
     - 0 C
     - 27 C
     - 70 C
   * - tt (35)
     - -58.3 dBc
     - -81.1 dBc
     - -61.7 dBc
   * - ss process at 1.71 V, high R and C (55)
     - -78.6 dBc
     - -57.4 dBc
     - -53.2 dBc
   * - ff process at 1.89 V, low R and C (21)
     - -54.2 dBc
     - -60.4 dBc
     - -79.5 dBc

One attempt at another temperature law of IREF was recorded (``make iref-tc
IREF_EXPONENT=0.65``, ``results/iref_tc_0.65.txt``). With IREF = 10 uA x (T / 300.15 K) ^
0.65 at the same stored codes, the cubic term moves by +1.9e-4 (tt), -2.6e-4 (ss) and
+4.8e-4 (ff) from 0 to 70 C instead of about -2e-3, so the drift shrinks from seven or
eight codes to one or two at every corner. The bias at 0 and 70 C changes with the law,
so the codes would have to be searched again before HD3 can be judged at them (it reads
-57.5 to -74.8 dBc there at the codes trimmed with the proportional law). The pin keeps
the proportional law for now.

Mismatch moves the null too. ``make trim-spread`` searched the code again on 8 seeded
mismatch samples at each corner at 0 and at 70 C (extracted amplifier, other blocks
schematic, 2026-12-21, ``results/trim_spread.txt``, each search in
``results/trim_spread.csv``). Every sample found its null inside the code range, and HD3 at
each sample's trimmed code is at most -72.5 dBc:

.. list-table:: Re-trim of 8 mismatch samples (extracted amplifier, ``make trim-spread``)
   :header-rows: 1

   * - Corner, temperature
     - Stored code
     - Null, min to max
     - Codes left below / above
     - Worst trimmed HD3
     - Worst HD2 there
   * - tt, 0 C
     - 35
     - 36.4 to 42.7
     - 36.4 / 20.3
     - -75.7 dBc
     - -66.6 dBc
   * - tt, 70 C
     - 35
     - 29.7 to 34.5
     - 29.7 / 28.5
     - -75.1 dBc
     - -67.8 dBc
   * - ss_cold, 0 C
     - 55
     - 51.8 to 59.3
     - 51.8 / 3.7
     - -72.5 dBc
     - -62.9 dBc
   * - ss_cold, 70 C
     - 55
     - 41.7 to 46.9
     - 41.7 / 16.1
     - -75.7 dBc
     - -65.3 dBc
   * - ff_hot, 0 C
     - 21
     - 23.8 to 29.5
     - 23.8 / 33.5
     - -73.7 dBc
     - -68.8 dBc
   * - ff_hot, 70 C
     - 21
     - 19.3 to 23.9
     - 19.3 / 39.1
     - -75.2 dBc
     - -70.2 dBc

Over the 8 samples the null spreads by 4.6 to 7.4 codes at one corner and temperature.
The slow corner at 0 C leaves the least room: its highest null, 59.3, is 3.7 codes below
the top of the range, so a part further out in mismatch than these 8 samples at the slow
corner and 0 C could find no null in range. The search (``python/trim_spread.py``) starts
from two codes three either side of the stored code and follows the secant of the cubic
term to the two neighbouring codes where it changes sign: three to seven hd runs a part
(four for 23 of these 48). That run exited 1: each search wrote its record and then 43 of the 48 failed on a lookup of HD3
at the stored code, which the secant search runs only when it lands there. The lookup was
removed in the next commit; the record was not made again.

Behavioural model
-----------------

``model/viodeg_stage.sv`` is a real-number SystemVerilog model of the stage for the
chip's simulations. At each rising edge of ``clk`` it converts the real input ``v_in``:

.. math::

   v_s &= v_{in} + n_s, \quad n_s \sim N(0, \sigma_n) \\
   D &= +1 \text{ if } v_s > V_{TH} + e_{hi}, \quad -1 \text{ if } v_s < -V_{TH} + e_{lo}, \quad 0 \text{ else} \\
   x &= v_s - D \, V_{DAC} \\
   res &= G \, (x + a_2 x^2 + a_3 x^3) + v_{os}

with V_TH = 125 mV. The noise is a Gaussian real drawn from two seeded uniform numbers
(Box-Muller), so the same ``seed`` repeats a run exactly. Set the parameters at
elaboration, for example ``iverilog -g2012 -Pviodeg_stage_tb.G=1.9 ...``, and compile
with Icarus Verilog 13 or any simulator with real ports. ``make model`` runs its
self-checking testbench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - sigma_n
     - input-referred noise (V rms)
     - the .noise estimate with kT/C at the corner
   * - e_hi, e_lo
     - threshold errors (V)
     - the worst of three seeded mismatch runs of both comparators with the ladder
   * - V_DAC
     - DAC step (V)
     - D = +1 and D = -1 conversions of the whole stage at +-0.2, +-0.3 and +-0.4 V
   * - G, a2, a3, v_os
     - gain, quadratic and cubic terms, residue offset
     - a cubic fit to a 0.26 V sine through the chain with D held at zero, at the stored
       code
   * - seed
     - noise seed
     - chosen by you

The model bench (``python/model.py``, row ``model`` of the sign-off) fits these at each
corner and checks the model against transistor runs that it was not fitted to.

The fitted parameters and the model's figures below are from the model bench in the CI
run of commit 45625e6 (``.ci/run`` in a fresh clone, 2026-12-21), on the design before the
cascode gate line had its own source, at the codes of that design. The CI run of commit
a0a79d5 fitted the model again on the present design and met every model row (electrical
table above), but its parameters have not been copied into this table yet:

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - tt (code 35)
     - ss_cold (code 55)
     - ff_hot (code 21)
   * - G
     - 1.8938
     - 1.9347
     - 1.8606
   * - a2 (1/V)
     - -2.1e-4
     - 1.5e-4
     - -2.2e-4
   * - a3 (1/V^2)
     - 4.74e-3
     - 2.99e-3
     - 2.15e-3
   * - v_os (mV)
     - 0.082
     - 0.094
     - 0.075
   * - V_DAC (V)
     - 0.25019
     - 0.25019
     - 0.25045
   * - e_hi, e_lo, worst of three seeds (mV)
     - 4.75, 4.25
     - 4.25, 4.25
     - 5.25, 4.25
   * - sigma_n (uV rms)
     - 157.5
     - 142.6
     - 190.8
   * - SNDR, ideal 9-bit backend with 1/G correction (dB)
     - 60.07
     - 60.46
     - 59.18
   * - Model gain on the stage ramp against the transistors' (%)
     - 0.22
     - 0.21
     - 0.24
   * - Output spread of one DC input against sigma_n x G (%)
     - 0.55
     - 0.55
     - 0.55
   * - HD3 at code 32, model and transistors (dBc)
     - -60.0, -60.2
     - -42.1, -42.4
     - -51.6, -51.3
   * - Decision transitions, model and whole stage, 1 mV steps (mV)
     - +-124.5, +-124.5
     - +-124.5, +-124.5
     - +-124.5, +-124.5

The specification holds the model's gain within 1.5% of the transistors' at every corner
and its SNDR at 58 dB or more at ss_cold. The SNDR is set by the noise and the 9-bit
backend, so the model also has its own rows against the transistors (spread, HD3 at code
32, transitions), each judged at every corner.

The model is a cubic. Three codes from the null a fifth-order term carries most of the
third harmonic at full scale, so a cubic fitted to a 0.2 V sine at code 32 reads HD3 4.0
dB low at tt in the CI run. Fit the model at the amplitude at which you use it.

The model's spectrum at each corner (``make spectrum`` with the parameters above,
``results/model_spectrum.txt``) shows 4096 conversions of a 0.49 V sine of 401 cycles
through the ideal 9-bit backend:

.. image:: figures/model_spectrum.png
   :alt: Spectrum of the model with an ideal 9-bit backend at each corner

Layout
------

The residue amplifier is drawn by ``layout/cdl_amp.tcl`` (``make layout``) with Magic's
SKY130 device generators and measures 264.0 x 225.6 um. It passes the kit's KLayout DRC,
Magic's full rules and LVS in ``signoff/cdl_amp.toml``. The input pair is interdigitated
with a dummy at each end, and the two degeneration arrays (12 MIM units of 17.97 um a
side) are interleaved by column in common centroid inside a ring of dummy units. The two
halves and their wiring are mirror images, and the phase buffers, the replica and the cascode gate line's
stack sit in a second row. The sampler, comparators, ladder and bias DAC are not drawn yet.

.. image:: figures/cdl_amp_layout.png
   :alt: Layout of the residue amplifier

Records
-------

The records below take longer than CI allows. Each was made by the make target named,
and its result file holds the command that made it.

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - Source and date
     - State
   * - Model spectrum at each corner
     - ``make spectrum``
     - model, parameters of the CI run of commit 45625e6, 2026-12-21
     - ``results/model_spectrum.txt``, ``doc/figures/model_spectrum.png``
   * - HD3 at the stored codes at 0, 27 and 70 C
     - ``make temperature``
     - extracted amplifier, 2026-12-20
     - ``results/temperature.txt``; misses -60 dBc at 4 of the 6 off-temperature points
   * - The same with another temperature law of IREF
     - ``make iref-tc IREF_EXPONENT=0.65``
     - extracted amplifier, 2026-12-20
     - ``results/iref_tc_0.65.txt``; narrows the drift at every corner, not adopted
   * - HD3 and HD2 against the code at every corner
     - ``make sweep SWEEP_STEP=8``
     - extracted amplifier, 2026-12-20, every eighth code and the stored code's neighbours
     - ``results/sweep_*.csv``, ``doc/figures/sweep.png``
   * - Null spread under mismatch at each corner at 0 and 70 C
     - ``make trim-spread`` (8 samples)
     - extracted amplifier, 2026-12-21
     - ``results/trim_spread.txt``, ``results/trim_spread.csv``,
       ``results/trim_spread_log.txt``; the run exited 1 on a lookup after each search
       had written its record (see the trim procedure)
   * - HD3 against the input common mode at tt
     - ``make cm-sweep``
     - schematic amplifier, first release
     - ``results/cm_sweep_tt.csv``

.. image:: figures/sweep.png
   :alt: HD3 and HD2 against the bias code at each corner

The search record of ``make trim`` gives HD3 against the code at 11 codes a corner:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - -34.6
     - -30.4
     - -40.1
   * - 16
     - -42.5
     - -35.7
     - -55.2
   * - 20
     -
     -
     - -68.5
   * - 21
     -
     -
     - -79.5
   * - 22
     -
     -
     - -71.5
   * - 23
     -
     -
     - -65.4
   * - 24
     -
     -
     - -61.8
   * - 28
     -
     -
     - -54.8
   * - 32
     - -60.4
     - -42.5
     - -51.4
   * - 33
     - -63.8
     -
     -
   * - 34
     - -69.2
     -
     -
   * - 35
     - -81.1
     -
     -
   * - 36
     - -71.8
     -
     -
   * - 40
     - -57.7
     -
     -
   * - 43
     - -53.9
     -
     -
   * - 47
     - -50.8
     - -53.6
     - -46.0
   * - 51
     -
     - -60.2
     -
   * - 52
     -
     - -62.9
     -
   * - 53
     -
     - -66.8
     -
   * - 54
     -
     - -73.2
     -
   * - 55
     -
     - -78.6
     -
   * - 59
     -
     - -60.2
     -
   * - 63
     - -45.3
     - -54.9
     - -43.8

The figures are HD3 in dBc at 1 Vpp-diff residue on the extracted amplifier (``make
trim``, 2026-12-20).
