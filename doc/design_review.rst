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
     - stage bench points 0.05 mV each side of both thresholds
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
       aimed at short benches.
     - CPU table in ``doc/cpu_time.rst``
   * - DR9
     - Two planned faults would not be caught: an off-centroid C_DEG and a wrong DAC ratio
       in a model with no DAC-step parameter.
     - serious
     - Layout fault: one output wire detoured. The model fits the DAC step.
     - the ``[[fault]]`` entries as their parts are built (see ``signoff/pending``)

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
     - A capture that is transparent whenever PH1 and PH2 are both low reopens from 49 to
       50 ns, so HIGH and LOW can disagree with the decision that the DAC used.
     - serious
     - The capture is an edge-triggered flip-flop clocked by the PH2 rise and cleared
       while PH1 is high. HIGH and LOW are valid from the PH2 rise until the next PH1 rise.
     - strongarm block bench (late decision)
   * - 3
     - VB is held only by the replica and 10 pF, so a 20 mV step of input common mode
       between samples leaves about 2.7 mV on VB at the sampling instant.
     - serious
     - Open. See ``signoff/pending``.
     - pending
   * - 4
     - Comparator offsets are never simulated, and the model needs them.
     - serious
     - Open until the model is built.
     - pending
   * - 5
     - The model's gain can be compared with the records it was fitted to.
     - serious
     - The model is not built yet. Its gain_error_pct is to be taken against the gain
       fitted from the whole-stage transistor transient at the same corner and code.
     - pending
