Design review
=============

The plan of the stage was reviewed before design work by reviewers who had only the
specification and the plan, and a second set of cases was found later by reading the
plan. Each row gives the failing case, its severity, what was done, and the test or run
that covers it. Runs named here are in the tables of the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The next stage's capacitors kept the last residue and were connected only after
       the output reset, so a +0.28 V residue left +0.22 V on the output and the next
       conversion of -0.40 V read 123 LSB wrong.
     - blocker
     - The next stage tracks from 22.7 ns, before the output reset ends at 23.8 ns, so
       the reset clears the whole load every cycle. Every bench loads the residue with
       the next stage's real input network (``benches/lib/next_stage.spice``).
     - stage bench, alternating +0.4 V and -0.4 V conversions (rows function_typical,
       function); gain row
   * - DR2
     - The node between input device and cascode was not restored in reset, so the
       cascode's turn-on moved the floating gates by 107 to 152 mV and carried 46 fC of
       the last sample into the next.
     - blocker
     - The cascodes conduct through reset (PHA from 0 to 40 ns) while the outputs are
       held at VDD and the sources at VSS, and both resets release on the PHR fall. The
       replica includes the cascode.
     - hd bench prints gate_cm_mv at every corner; stage bench alternating inputs; trim
       codes inside the range at every corner (``trim/codes.spice``)
   * - DR3
     - DAC units that did not flip floated in PH2, so beta was 0.85 at D = 0 and 0.77 at
       D = +-1, and the middle segment's gain was 11% above the outer ones.
     - blocker
     - Every DAC unit is driven in both phases: a unit that does not flip is held at its
       precharge level, break-before-make.
     - stage bench error_lsb over all three segments; gain row
   * - DR4
     - A decision that resolved after the PH2 rise flipped the DAC during integration,
       because the decision latch held the last cycle's value.
     - serious
     - Each comparator has a capture flip-flop that samples at the PH2 rise and is
       cleared while PH1 is high, so an unresolved comparator reads D = 0, and the
       capture drives the DAC gating and the pins.
     - stage bench points 0.05 mV each side of both thresholds; capture bench (rows
       decision_hold and decision_late_case)
   * - DR5
     - With a temperature-constant IREF the optimum bias follows C_DEG x T, so at the
       power-on code the gain is about 1.71 with high capacitance at 70 C and 2.01 with
       low capacitance at 0 C.
     - serious
     - Superseded by case 1 below: IREF is proportional to absolute temperature, which
       leaves only the capacitor spread.
     - project row gain_temperature (every corner at 0 C and 70 C); ``make corners-extra``
   * - DR6
     - The input TGs' channel charge sets the gate common mode on the floating bottom
       plates, and moved it by about 41 mV over 0.8 to 1.0 V of input common mode.
     - serious
     - Low-threshold TGs with balanced N and P charge and half-size dummies; the input
       common mode is specified as 0.9 V within 20 mV.
     - hd bench gate_cm_mv at every corner; ``make cm-sweep``; gain row
   * - DR7
     - The noise budget counted one half's integration noise, which gave 208 uV at
       ff_hot against 200 uVrms.
     - serious
     - Budget at ff_hot with both halves, 171 uV.
     - noise row at every corner
   * - DR8
     - CI time with long sines, many mismatch samples and faults was estimated at 300
       CPU minutes.
     - serious
     - 32-sample sines after a 4-conversion amplitude pass, a short offset bench, faults
       aimed at short benches. Once the chain carried the comparators and the extracted
       amplifier, CI took about 124 minutes on eight cores, so the tolerance went from
       ``reltol=1e-4`` to ``3e-4`` with a 0.2 ns step in the chain decks.
     - CPU table and the step and tolerance comparison in ``doc/benches.rst``; CI wall time
       in the README
   * - DR9
     - Two planned faults would not be caught: an off-centroid C_DEG and a wrong DAC ratio
       in a model with no DAC-step parameter.
     - serious
     - Layout fault: one output wire detoured. The model fits the DAC step.
     - the swapped DAC flip fault, caught by function_typical; the detoured output fault,
       caught by hd2_layout; the missing DAC unit fault, planted for model_sndr

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At the power-on code the untrimmed gain leaves 1.75 to 2.0 inside 0 to 70 C
       (1.71 with high capacitance at 70 C), and the locked corners pair capacitance and
       temperature so that the errors cancel.
     - serious
     - IREF is specified proportional to absolute temperature (10 uA at 27 C), so that
       the bias follows U_T and only the capacitor spread remains.
     - project row gain_temperature
   * - 2
     - A capture that is transparent whenever PH1 and PH2 are both low reopens at the end
       of PH2, so HIGH and LOW can disagree with the decision that the DAC used.
     - serious
     - The capture is an edge-triggered flip-flop clocked by the PH2 rise and cleared
       while PH1 is high. HIGH and LOW are valid from 0.5 ns after the PH2 rise until the
       next PH1 rise.
     - capture bench, project rows decision_hold and decision_late_case: the comparator's
       decision arrives 6 ns after the PH2 rise, and HIGH must stay at the captured D = 0
       through the window in which both phases are low
   * - 3
     - VB is held only by the replica and its decoupling, so a 20 mV step of input common
       mode between samples was expected to leave about 2.7 mV on VB at the sampling
       instant and HD3 near -51 dBc.
     - not shown
     - No change. The hd_cm_step bench steps the input common mode by 20 mV at every
       conversion and measures HD3 of -81.4 dBc at tt, -74.3 dBc at ss_cold and -73.9 dBc
       at ff_hot (schematic, signoff run of 2026-12-20), so the case does not hold for this
       stage. The second stage, whose VB would see the residue common mode move by about
       130 mV, is not built and stands as an open item.
     - hd_cm_step bench, project row hd3_cm_step; open item second_stage_vb
   * - 4
     - Comparator offsets are never simulated, so the model's offsets would be zero or
       typed in, and the 30 mV threshold budget is checked nowhere.
     - serious
     - The model's e_hi and e_lo are the worst threshold errors of three seeded mismatch
       runs of the comparator bench, both comparators with the ladder, at each corner.
     - model bench, figures e_hi_mv and e_lo_mv
   * - 5
     - The model's gain can be compared with the records it was fitted to, which hides a
       wrong load or bias code in the block deck.
     - serious
     - gain_error_pct is the gain fitted to the model's own Icarus output on the stage
       ramp's inputs against the gain fitted to the transistors' ramp at the same corner
       and code. The model is fitted to other runs.
     - row model_gain

Review of the changes
---------------------

The phase table and the sampler's switch timing changed during design, so the changed
plan was reviewed again in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With the bottom-plate short closed at the PH1 fall, the input step reached the
       amplifier while its reset switches still conducted. The reset devices carried the
       signal current, and HD3 fell to about -37 dBc.
     - blocker
     - The output reset is released at 23.8 ns, before the gate step, and the short and
       the DAC flips are launched from the same delayed PH2 edge through matched drivers,
       so both steps arrive together after the release.
     - hd rows at every corner; stage bench
   * - C2
     - The next stage's windows did not line up with a pipeline of two identical stages.
     - serious
     - The next stage runs this stage's table shifted by 25 ns: it ties its top plates
       from 15.8 ns, tracks from 22.7 ns and samples at 47.0 ns.
     - every bench loads the residue with ``benches/lib/next_stage.spice``
   * - C3
     - The second stage's own VB takes the residue common mode swing.
     - serious
     - Open until the second stage is built.
     - open item second_stage_vb
   * - C4
     - The gain and the null code were taken from block benches with an emulated
       sampler (beta 0.758, against 0.690 for the real sampler).
     - serious
     - C_DEG and the replica were resized on stage-level runs, and every figure is now
       taken with the real sampler in the bench.
     - gain row; ``make trim``; ``make sweep``
   * - C5
     - The stage's reconstruction error was 2.7 LSB against 2 LSB.
     - serious
     - Fixed by the next-stage timing of C2 and the sampler timing of C1.
     - rows function_typical and function

Review of release 1
-------------------

Release 1 was run again from a clean clone and driven with independent cases, and the
release 2 and 3 plan was read with short simulations. Figures are schematic transistors
unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The code was trimmed on a chain without the comparators. Adding both StrongARMs
       and the ladder at ff_hot, code 16, moved the gate common mode from 3.36 to 1.39 mV,
       the gain from 1.818 to 1.794 and HD3 from -73.3 to -66.9 dBc, because the
       comparators evaluated 0.14 to 0.22 ns after the PH1 fall, while the input switches
       were still turning off (0.17 to 0.31 ns), and their kickback stayed on the bottom
       plates.
     - blocker
     - Each comparator delays its clock by two more inverters and evaluates 0.36 to
       0.58 ns after the PH1 fall, after the switches are off (3.22 mV, 1.816 and
       -73.8 dBc). Every chain bench carries both comparators and the ladder, and the
       codes were searched again on that chain with the extracted amplifier. The
       remaining gap at ss_cold came from the bottom-plate short's dummies, whose charge
       grew with the input level; the short and its dummies were widened from 60 to 75 um.
     - project row gain_agreement (hd bench gain within 0.5% of the ramp's fitted gain,
       every corner); hd3_trimmed; ``make trim``
   * - R2
     - A 15 fF detour on one output would pass a -55 dBc HD2 row.
     - blocker
     - Project row hd2_layout at -70 dBc on the extracted amplifier without mismatch. The
       drawn amplifier first read -68 to -69 dBc: the input gate tracks and the load MIM
       contacts were not mirrored (1.1 fF and 0.75 fF between the halves). After the fix
       it reads -73.5 to -75.2 dBc (CI run). The rest came from the cascode gate line's charge,
       which was drawn from the IBIAS node at every conversion (an ideal copy of IBIAS
       feeding it gave -88.5 dBc). The line now has a source of its own, and HD2 reads
       -83.0 to -91.6 dBc at the earlier stored codes (Design failures, Cascode gate charge
       drawn from IBIAS).
     - project row hd2_layout; fault ``tests/faults/detoured_output.patch`` (14 fF on
       OUTP), caught by hd2_layout
   * - R3
     - The model's SNDR row cannot tell a wrong model from a right one.
     - serious
     - gain_error_pct comes from the model's own output on the stage ramp. Three project
       rows hold the model against the transistors at every corner: the output spread of
       one repeated DC input against sigma_n x G, HD3 at code 32 against the hd run, and
       both decision transitions against the whole stage.
     - rows model_gain and model_sndr; project rows model_noise, model_hd3 and
       model_transitions
   * - R4
     - Mismatch moves the null by about 5 codes and temperature at a fixed code by up to
       12 codes at ss, so the stored code is not a trim that a part keeps.
     - serious
     - The trim is per part and at operating temperature, and the datasheet says so.
       ``make temperature`` (extracted amplifier) shows the cubic term falling by about
       2e-3 from 0 to 70 C at every corner, seven to eight codes, so HD3 at the stored code
       misses -60 dBc at 4 of the 6 off-temperature points. One attempt at IREF = 10 uA x (T / 300.15 K) ^ 0.65 (``make iref-tc``) cut the drift to one or two codes at every corner; it is recorded and not adopted, because the codes would have to be searched again. ``make
       trim-spread`` (8 seeded samples at each corner at 0 and 70 C, extracted amplifier)
       finds every null inside the code range (19.3 to 59.3) with HD3 at the trimmed code
       of at most -72.5 dBc; the slow corner at 0 C leaves 3.7 codes above its highest
       null. The crossed corners show that the MIM and resistor corner
       alone moves the null by up to 26 codes, and that a search at the crossing finds it
       inside the code range.
     - ``results/temperature.txt``; ``results/iref_tc_0.65.txt``; ``results/trim_spread.txt``;
       ``results/crossed_trim.txt``
   * - R5
     - Re-centring the extracted gain by the C_DEG unit count moves it by about 4.8% a
       unit.
     - serious
     - The load MIM side alone was changed, from 8.51 to 7.55 um, after extraction.
     - rows gain and gain_temperature on the extracted amplifier
   * - R6
     - No bench drives the stage near Nyquist, so the input switches' tracking is never
       judged.
     - serious
     - An hd bench at 9.375 MHz (15 cycles in 32 conversions). Three wider input switch
       variants were tried and dropped, because each cost more at ss_cold than it gained
       at tt, so the stretch goal at tt is missed.
     - project rows hd3_nyquist and hd3_nyquist_stretch (stretch)
   * - R7
     - HD2 and offset mismatch ran at tt only, and the comparator thresholds never ran
       under mismatch.
     - serious
     - HD2 (16 samples) and offset (30 samples) run at ss_cold and ff_hot as well. The
       thresholds bench runs both comparators with the ladder and the sampler, and the
       worst threshold error over 30 samples is at most 12.25 mV at every corner.
     - project rows hd2_mismatch_corners, offset_sigma_corners and comparator_thresholds
   * - R8
     - ``make sim`` failed on a fresh machine, because nothing installed matplotlib.
     - serious
     - ``requirements.txt`` lists the Python packages, and ``make sim``, ``make test`` and
       ``.ci/run`` install from it. ``make sim`` passed in a fresh clone with an empty HOME.
     - ``make sim`` in a fresh clone; ``.ci/run``
   * - R9
     - Each size lived in a generator and in the schematic.
     - minor
     - The generator is retired, and the schematics are the source, with the reasons
       beside the devices.
     - ``make netlist``
   * - R10
     - An input applied before VREFP forward-biases the input PMOS wells.
     - minor
     - The datasheet gives the power-up order (VDD, then the references, then the input)
       and keeps each input pin between 0 V and VREFP.
     - the datasheet's power-up section
   * - R11
     - A code change takes the bias away for microseconds, because each bit switches its
       units' gates between VDD and pbias.
     - serious
     - Every unit gate stays on pbias, and each bit steers its units' current to IOUT or
       to a dump held near IOUT's level, so a code change moves no gate charge.
     - code_step bench, a step from 29 to 33 (row code_step)

Review of release 3
-------------------

Release 3 was run again from a clean clone, the stage was driven through a clock pause,
near Nyquist and with ripple on VDD, and the plan of the bias search and the drawn
sampler was read against the netlists. R15 to R19 concern the bias search and the drawn
sampler, which are not built yet. Figures are from the extracted amplifier with the other
blocks as schematic transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - The cascode gates were driven from the IBIAS node, so every conversion drew their
       charge from IBIAS and disturbed VB. HD2 on the extracted amplifier was -72.6 to
       -74.9 dBc.
     - serious
     - The cascode gate line runs from its own pin VC, a half-scale replica stack fed by
       the bias DAC's second output IOUTC (half of IOUT at every code) with 4 pF of its
       own. VB carries no switching charge. Part of the earlier HD2 came from the hd
       deck's start-up (testbenches, section Residue distortion), which the shorter deck
       no longer has.
     - row hd2_layout, before and after in the design failures (Cascode gate charge
       drawn from IBIAS)
   * - R13
     - CI took 78 to 83 minutes on eight cores, most of it in runs longer than their
       figures need.
     - serious
     - The hd deck records 16 conversions of one cycle without a restart, the threshold
       search runs on a 0.5 mV grid over +-31 mV without warm-up, the offset bench takes
       four conversions, the code step ends 20 conversions after the step, and the model
       bench fits its gain on 14 levels of the stage ramp. No row, corner, sample count
       or fault was dropped. The 45-minute target is not reached (see the README).
     - the CPU table and the short-run tables in the testbenches; the CI run's time
   * - R14
     - The first conversion after a start or a pause of the clock read about 4.5 LSB wrong,
       because VB sagged back over four conversions.
     - serious
     - R12's fix. The stage ramp's warm-up periods are taken out.
     - pause bench, 2 us and 10 us pauses at three input levels (row pause_recovery)
   * - R15
     - Forced decisions launched inside PH2 would flip the DAC during integration.
     - blocker
     - Not built yet: the bias search logic and the sampler's calibration switches come
       in the next releases.
     - the logic's bench and the detector bench, when built
   * - R16
     - TSEL[1:0] cannot name the five test levels.
     - serious
     - Not built yet: TSEL[2:0] is in the planned ports of the logic and the sampler.
     - the detector bench, when built
   * - R17
     - The ladder's taps droop under the sampling capacitors, so a model fed the nominal
       levels disagrees with the transistors by about 39%.
     - serious
     - Not built yet: the model will take the levels that the transistor run samples.
     - detector_model, when built
   * - R18
     - A partial calibration set would enter the decision and drive the code to the rail.
     - serious
     - Not built yet: the logic will hold each set in its own register and add only
       complete sets.
     - the logic's bench, when built
   * - R19
     - The sampler's row would fail on cases that the stage never meets.
     - serious
     - Not built yet: the sample bench will keep only the cases with |v - 0.25 D| within
       0.27 V.
     - sampling_block on the extracted sampler, when built
   * - R20
     - A 10 mV step of VDD moves the D = +1 and -1 residues by up to 0.5 LSB at ss_cold.
     - serious
     - Not mended. The supply_step bench located two parts: the timing of the DAC flip
       against the bottom-plate short, which both move with VDD in opposite directions,
       and a dynamic change of the bias DAC's output (design failures, DAC step against
       VDD). Three attempts inside the sampler are recorded there. The row stays open.
     - supply_step bench (row supply_step, open in ``signoff/pending``)
   * - D1
     - The datasheet left out the phase edges, the residue load and the unloaded HIGH and
       LOW that its figures need, and gave power-up and trim rules that fail on a part.
     - serious
     - Datasheet and README state them.
     - datasheet
