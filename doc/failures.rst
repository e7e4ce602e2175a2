Design failures
===============

Each failure met while the stage was designed, with its cause and its fix. Figures are
from schematic simulations at the corner named.

Amplifier
---------

Gain spread at the power-on code
   With IREF proportional to absolute temperature the optimum current follows the MIM
   corner, and the gain at code 32 spread by -8.6% and +8.7% between ss_cold and ff_hot,
   more than the 1.75 to 2.0 window allows. A share of C_L that does not follow the MIM
   corner (an NMOS gate capacitor of about 0.16 pF per side) cut the spread to -5.7% and
   +5.8%.

Replica ratio drift
   A plain diode replica with the cascode gates at VDD drifted by -2.1% and +1.8% over the
   corners, because the main input drains sat near 1.0 V and the replica's at VB (DIBL).
   The stacked replica drives the cascode gates to the IBIAS level, so every input drain
   sits near VB, and the drift fell to 0.15%.

Late reset release
   A three-stage PHR buffer released the resets at 24.04 ns, after the gate step. A
   two-stage buffer with the output resets on the first stage releases them at 23.87 to
   23.94 ns.

Trim criterion
   The cubic coefficient of a fit that also has a fifth-order term crossed zero 1.6 to 2.3
   codes below the HD3 null (about -63 dBc there). The search uses the signed third
   harmonic, which lands within 0.4 code of the null.

Null and gain with the real sampler
   The block bench's emulated sampler had beta 0.758; the real sampler has 0.690. On the
   stage-level hd bench the null moved to code 41 and the gain at code 32 fell to 1.737.
   C_DEG was raised by 3.7% and the replica narrowed by 12%.

Sampler
-------

Input switch driver skew
   Drivers matched by a pass gate gave -37 to +32 ps of N/P skew over the corners and up
   to 4.5 mV of bottom-plate common mode at ff_hot. Two inverter chains whose delays scale
   together bring the skew to -8 to +4 ps.

Flip and short timing
   Minimum-size gating and four long-channel delay stages put the DAC flip 1.1 ns after the
   PH2 rise. Faster gating, with the short timed from the same delayed PH2, fixed it.

Slow bottom-plate short
   A minimum short settled with a time constant of 0.4 ns at tt and 1 ns at ss_cold, so
   at ss_cold the input step lagged the DAC step by 0.79 ns and the D = +-1 segments were
   12 to 19 mV off.

Short charge
   A short whose NMOS was wider than its PMOS added 2 to 6 mV of bottom-plate common mode.
   A PMOS of similar width, with its body on VREFP, removed it.

Signal-dependent common mode
   The charge that the input switches leave depends on the input level, and the dummies
   do not cancel it because their charge is re-evaluated after the short. PMOS bodies on
   VREFP reduced it.

Slow DAC PMOS
   A 10 um flip PMOS was 90 ps slower than its NMOS and glitched the common mode at each
   flip. The PMOS is now four times the NMOS width (32 um against 8 um).

Reset conducting during the gate step
   With the bottom-plate short closed at the PH1 fall, the input step reached the
   amplifier before its output reset was released, so the reset devices carried the
   signal current and HD3 fell to about -37 dBc. The short is now launched with the DAC
   flips from the same delayed PH2 edge, after the reset is released at 23.8 ns.

Sequential switch-off
   Switching the input NMOS and PMOS off one after the other moved the bottom-plate common
   mode by -12 to -18 mV, with 6 mV depending on the signal. It was dropped.

Input switch tracking near Nyquist
   With a 9.375 MHz input the residue's HD3 at the stored code is -67.9 dBc at tt, -66.0
   dBc at ss_cold and -77.2 dBc at ff_hot, against -73.8 to -89.1 dBc at 1.9 MHz, so the
   stretch goal of -70 dBc at tt is missed. The widths of the input NMOS and PMOS are
   balanced for a flat resistance at ss_cold, so a wider NMOS alone helped at tt and hurt
   at ss_cold: 10 um gave -83.4 and -59.2 dBc, and 10 um at L = 0.15 um gave -71.4 and
   -49.3 dBc. Both devices and their dummies at 1.5 times their width gave -70.4 and -67.8
   dBc, but at ss_cold the gate common mode rose to 3.87 mV, the HD3 null moved about two
   codes (-65.7 dBc at code 49), the ramp's reconstruction error reached 2.00 LSB and the
   outer segments' gain rose 1.2% above the middle one's (0.45% with the present
   switches). The switches were left as they were, and the stretch goal near Nyquist stays
   open.

Short dummy charge at large inputs
   At ss_cold the outer segments of the ramp (D = +1 and -1) had 0.7% and 1.0% more gain
   than the middle segment, and the hd bench's gain lay 0.44% below the ramp's fitted
   gain on the extracted amplifier. The bottom-plate common mode after the step rose with
   the input level, by 1.3 mV from 0.1 V to 0.4 V of input. On a copy of the stage deck
   with the DAC flips disabled it rose by 2.6 mV, so it comes from the input level and
   not from the flips. The
   dummies of the bottom-plate short hold channel charge at the sampled levels and
   release it when the short closes, so any curvature of that charge against the level
   stays on the bottom plates. The NMOS dummies pull the common mode down at large
   inputs, and the PMOS short and the rest of the sampler push it up (three times the
   PMOS short raised the rise to 3.2 mV). At ss_cold the push was larger. An NMOS short
   and dummies of 75 um instead of 60 um balance the two. The hd bench and the ramp then
   agree within 0.001% at ss_cold on the extracted amplifier, and with the schematic
   amplifier the three segments agree within 0.07%. At tt the outer segments move down by
   about 0.3%. Drivers scaled up with the short made the input step lead the DAC step
   by enough for 1.6 to 2.1 mV of offset in the outer segments, so the drivers were kept.

DAC step against VDD (open)
   A 10 mV step of VDD between conversions moved the D = -1 and +1 residues away from
   zero by up to 0.49 and 0.50 LSB, input-referred, at ss_cold, 0.18 and 0.17 LSB at tt
   and 0.14 and 0.14 LSB at ff_hot, while the D = 0 residue at zero input moved by under
   0.001 LSB (``signoff sim signoff/viodeg.toml supply_step`` at each corner, extracted
   amplifier, the other blocks schematic). A D = 0 conversion at 0.1 V, whose residue
   equals that of the D = +1 conversion at 0.35 V, moved by 0.23 LSB at ss_cold and 0.12
   LSB at tt, so part of the change is a gain change that needs no flip.

   Edited copies of the supply_step run at reltol 3e-4, 16 conversions at one input with
   chosen devices fed from a separate constant supply, located both parts. At ss_cold
   and 0.35 V the change was 0.44 LSB. With the flip gating (the PH2 delay, the decision
   gates, the hold and flip drivers) on the constant supply it rose to 0.75 LSB, with
   the short's gating on it it fell to -0.01 LSB, and with both on it it read 0.28 LSB,
   close to the D = 0 change. The part that only the flipped conversions see therefore
   comes from the timing of the DAC step against the input step of the bottom-plate
   short, and both chains move it, in opposite directions.

   The residue is very sensitive to that timing, because a step that one bottom plate
   takes before the other plate's opposite step is a glitch on the amplifier's gate, and
   the integrator keeps the charge that the glitch delivers. 15 fF more on the short's
   first delay node made the short 6.6 ps later and moved the D = +1 residue at ss_cold
   by 8 LSB, about 0.8 LSB for each picosecond of the short against the flips. For 10 mV
   more VDD the short closed 3.0 ps earlier, the NMOS flip 6.7 ps and the PMOS flip 1.8
   ps, so the row's 0.1 LSB asks for the two chains to track within about 0.1 ps. The
   NMOS flip switch has VDD - VREFN of gate drive, the short's NMOS VDD less the 0.9 V
   common mode, and the PMOS flip switch a fixed 1.4 V, so the switches move apart even
   where their drivers do not. A PMOS short four times as wide changed nothing (0.46
   LSB). Flipping the DAC during the reset, with the reset released 1.7 ns later and the
   short 0.8 ns later, did not work. The residue fell from 192 to 66 mV and the change
   rose to 3.3 LSB.

   The gain part lies in the bias DAC. With the bias DAC and IREF on the constant supply
   the D = 0 change at 0.1 V fell from 0.23 to 0.07 LSB at ss_cold and from 0.12 to 0.04
   LSB at tt, while the amplifier on it changed nothing (0.23 LSB) and the whole sampler
   on it left 0.18 LSB. The bias DAC's DC output moves by only 0.03% for 10 mV, so the
   dependence is dynamic.

   Holding the amplifier's cascode off until both steps had settled removed the flip's
   part in the ss_cold copies. With PHA rising at 25.5 ns instead of staying high
   through the reset, and falling at 41.6 ns, the D = +1 conversion at 0.35 V and the
   D = 0 conversion at 0.1 V gave the same residue within 0.9 mV and changed by 0.23 and
   0.18 LSB, so only 0.05 LSB was left to the flip. The gain rose to 2.39, outside its
   window, so that timing needs the amplifier's load or degeneration changed and the
   codes searched again.

   These figures were taken before the cascode gate line had its own source. On the
   design with its own line and the codes searched again the bench reads 0.16, 0.49 and
   0.13 LSB at tt, ss_cold and ff_hot (``signoff sim signoff/viodeg.toml supply_step``).

   Neither part is mended yet. Inside the sampler, the flip and the short would need a
   timing and switch drive that do not depend on VDD (a constant supply for their gating
   and drivers did it in the copies), and the bias DAC needs to hold its output through
   a supply step. The gain part alone is above 0.1 LSB at tt and ss_cold, so the row
   supply_step needs both.

Amplifier layout
----------------

These were met while the amplifier was drawn (``layout/cdl_amp.tcl``). DRC is the kit's
KLayout deck with Magic's full rules, and the capacitances are from Magic's extraction.

Output shorted to ground
   The load capacitors overlapped the degeneration array's metal 3 by 0.5 um so that their
   bottom plates joined it, and the top plate of the right one then touched the metal 4
   strip over a dummy unit's bottom-plate contact. LVS reported OUTN shorted to VSS. The
   load capacitors now stand 2 um from the array, joined to it by a metal 3 strip.

Stripes off their contacts
   The finger pitch was taken from the outer edges of the contact row, so each source and
   drain stripe landed 0.17 um per finger beside its contact. LVS still matched through the
   overlaps, but DRC found 96 metal 1 width errors. The pitch is now taken between contact
   centres.

Vias on MIM top plates
   A via4 placed on a top plate replaces the MIM contact under it in Magic, which left
   slivers of MIM contact narrower than 0.32 um (via3.1). Every column of capacitors now
   leaves through a metal 4 stub beyond its plate edge, and the vias sit on the stubs.

Latch-up distance in the input pair
   The centre of the 42 um input pair was more than 15 um from the nearest substrate tap
   (LU.2). A tap strip now runs over the pair, tied to VSS between units.

Unequal wiring of the two halves
   With all tracks on one side of the devices, the stripes to the deeper of two tracks were
   longer, and the cascode sources differed by 5.8 fF (XP 25.9 fF, XN 31.7 fF). Tracks and
   links beside only one output added 2.7 fF to OUTN. Every stripe and riser of the matched
   devices now runs to one depth, each node has a like neighbour on both sides, the outputs
   reach their load capacitors through a corridor under the MIM block, and the source nodes
   leave the pair on a shared track row. The halves now differ by 0.8 fF on the outputs
   and 2.5 fF on the source nodes (of about 8.4 pF), and the cascode sources match.

Phase lines across the whole row
   With the phase buffers at one end of the device row, the phase lines ran the full width
   next to each other, and PHRB, PHRD and PHAB carried 35, 28 and 27 fF of wiring (PHRD
   drives only about 15 fF of gates). The buffers and the replica now sit in a second row
   at the centre, with an empty track between phase lines, and the wiring fell to 30, 17
   and 20 fF.

Extracted gain below the window
   On the extracted amplifier with the 8.51 um load MIM, the gain at code 32 was 1.730 at
   ss_cold, below the 1.75 limit, with 1.828 at tt and 1.922 at ff_hot. The outputs carry
   about 46 fF of wiring, where the schematic had estimated 15 fF. A load MIM side of
   8.23 um raised ss_cold by only 0.8%, so the side was set to 7.55 um from that slope,
   which gives 1.776, 1.878 and 1.974 (1.5% and 1.3% from the limits). The input-referred
   noise at ff_hot stays at 192 uVrms.

Second harmonic of the extracted amplifier
   HD2 at the stored code was -68 to -69 dBc at every corner on the extracted amplifier,
   against -86 to -88 dBc on the schematic. A copy of the tt hd run with the amplifier
   connected mirrored (inputs and outputs swapped between the halves) moved the signed
   second-order coefficient of the residue from -3.9e-3 to +6.7e-3 per volt, so about
   -5.3e-3 came from inside the amplifier and +1.4e-3 from outside it. Averaging every
   extracted capacitor between the halves left +1.3e-3 (-72.6 dBc), and averaging only
   the inputs' and the outputs' capacitance to VSS left +1.2e-3 (-72.2 dBc). Swapping the
   drain and source names of one half's cascode and resets changed nothing.

   Two drawn asymmetries caused the inside part. The VSS gate track lay beside INN's track
   only, which gave INN 1.1 fF more to VSS than INP. The load MIM cells were placed
   unflipped, and the cell has its top plate off centre and its bottom-plate contact on
   one side, so only OUTN's wire passed that contact (0.75 fF more to VSS). A VSS track
   now lies below INP's track and the left load cap is flipped. The inputs now differ by
   12 aF and the outputs match. The extracted amplifier then gives these figures (hd at
   the stored code, gain bench at code 32):

   =========  ===========  ===========  ========  ==========
   Corner     HD2 (dBc)    HD3 (dBc)    hd gain   gain, 32
   =========  ===========  ===========  ========  ==========
   tt         -72.3        -53.4        1.848     1.874
   ss_cold    -72.5        -54.5        1.901     1.773
   ff_hot     -74.0        -54.5        1.814     1.970
   =========  ===========  ===========  ========  ==========

   The outside part grows with the wiring on PHAB, although the halves are equal. In
   copies of the tt run with the halves' capacitors averaged, removing PHAB's extracted
   capacitors gave -84.2 dBc, and 8 fF less from PHAB to VSS gave -75.7 dBc. A three
   times wider XMB4N (a faster PHAB fall) gave -71.3 dBc, a twice wider XMB4P -71.7 dBc
   and 2 pF more on IBIAS -70.2 dBc, so neither the edge rate nor the step on IBIAS is
   the path. Removing PHAB's capacitors also moved the gain from 1.850 to 1.881 and HD3
   from -53.4 to -59.6 dBc, which points at the bias: PHAB's charge is drawn from the
   IBIAS node at every conversion. The extracted amplifier's HD3 null at tt lies near
   code 36, where HD3 is -80 dBc, against the stored code 29, but HD2 there is still
   -74.0 dBc. In a copy of the tt run on the fixed extraction, XMB4P was fed from an
   ideal unity-gain copy of IBIAS, so that PHAB's charge no longer came from the IBIAS
   node, and HD2 fell from -72.3 to -88.5 dBc (HD3 -64.4 dBc, gain 1.892) with all of
   PHAB's wiring in place. The remaining HD2 therefore came from the charge that PHAB
   draws from the bias branch at every conversion (see Cascode gate charge drawn from
   IBIAS).

Cascode gate charge drawn from IBIAS
   The inverter that drives PHAB ran from the IBIAS node, the replica cascode's gate and
   drain. At every PHA rise it drew about 30 fC from that node, and the replica passed the
   step on to VB, which ties the top plates. HD2 was -72.6 to -74.9 dBc, and VB's running
   level lay below its level with the clock stopped, so after a start or a pause of the
   clock the first conversions were sampled while VB sagged back. On the stage ramp at tt
   VB at the PH1E fall stood 2.58 mV above its running level in the first conversion after
   the reset operating point, then 1.17, 0.51 and 0.21 mV. The VB and VC figures of the
   stage ramp come from copies of the tt run of ``signoff sim signoff/viodeg.toml stage
   --corner tt`` with VB and VC saved, on both versions.

   The inverter now runs from its own pin VC. The bias DAC's second output IOUTC, half of
   IOUT at every code, feeds a half-scale copy of the replica stack (MGC, MGI and MGS)
   with 4 pF of its own (CG). The line's charge comes from CG and that stack, and VB
   carries none of it. VC droops by 7.3 mV at each PHA rise, the same within 0.1 mV in
   every conversion of the ramp, and is back at the same level before the next PHA rise.
   MGC, at half the width of the replica cascode, needs 11 mV more gate voltage (the
   narrow low-threshold device), so with the clock stopped VC sits 6 to 15 mV above IBIAS
   at every corner and at codes 0, 32 and 63 (DC operating points of the bias_dac
   schematic into the extracted amplifier), and the line's own charge brings it to 3.7 mV
   above IBIAS while the stage runs at tt. The input drains therefore still sit near VB.
   10 mV on VC moves the gain by about 0.05% (a copy of the tt run of the amplifier bench
   with 20% more current into VC, which raised it by 19.6 mV). The first drawing ran VC's
   tracks, bus and drop beside those of IBIAS and coupled 28 fF between them. VC now has
   track rows of its own and its columns and drop lie away from IBIAS's, which leaves 10
   fF, about 0.04 mV on IBIAS for each droop.

   The table compares the extracted amplifier before and after the change at the stored
   codes of the earlier trim. HD2 and VB come from ``signoff sim signoff/viodeg.toml hd
   --corner C --samples 0`` on both versions, with VB read at mid-PH2 over the bench's 32
   conversions, which start one period after the reset operating point, so the spread
   before is mostly VB's sag after the start. The gain at code 32 and 27 C comes from the
   CI run of commit 45625e6 before and from ``signoff sim signoff/viodeg.toml gain
   --corner C --samples 0`` after.

   =========  ==========  ==========  =============  =============  ==========  ==========
   Corner     HD2 before  HD2 after   VB spread      VB spread      gain, 32    gain, 32
              (dBc)       (dBc)       before (mV)    after (mV)     before      after
   =========  ==========  ==========  =============  =============  ==========  ==========
   tt         -73.9       -91.6       1.01           0.11           1.869       1.913
   ss_cold    -72.6       -83.0       1.07           0.19           1.7658      1.814
   ff_hot     -74.9       -83.6       0.93           0.11           1.966       2.002
   =========  ==========  ==========  =============  =============  ==========  ==========

   On the stage ramp at tt VB at the PH1E fall now stands 0.19, 0.13, 0.09 and 0.07 mV
   below its running level in the first four conversions, and its level with the clock
   stopped lies 0.19 mV below the running one. VB's running level no longer sags, so it
   sits about 2.5 mV higher, the gain at code 32 rose by 2.3 to 2.7% (to 2.002 at ff_hot,
   above the 2.0 limit), and the HD3 nulls moved down by about four codes. At the stored
   codes HD3 reads -58.3, -57.2 and -59.8 dBc, and the stage ramp at tt reads 0.68 LSB
   (``signoff sim signoff/viodeg.toml stage --corner tt``), a third-order bow from the
   code's distance to the null. The gain has not been re-centred and the codes have not
   been searched again after this change.

Comparators, ladder and bias DAC
--------------------------------

Undecoupled ladder taps
   Kickback pulled THP down by 260 mV and THP - THN by 40 mV, so -5 mV inputs decided high.
   1.8 pF of MIM on each tap and 1 pF between the taps fixed it.

Threshold against input common mode
   With W = 8 um, L = 0.5 um inputs and a 4 um tail, 20 mV of input common mode moved the
   threshold by 16 to 19 mV, because the tail node rose and the inputs ran at low
   overdrive. A 16 um tail, L = 0.7 um inputs and a late reset brought it to 8 to 10 mV.
   Low-threshold inputs were tried and dropped, because their offset sigma was 9.6 mV.

Latch nodes above the supply
   The internal nodes reached 2.49 V when the tail collapsed, forward-biasing the reset
   PMOS drains, because the device model draws part of the input channel charge from them.
   Releasing the reset PMOS two inverter delays after the tail turns on limits them to
   2.04 V.

Kickback while the input switches turn off
   The comparators' clock came three inverters after the PH1 fall and turned the tail on
   0.14 to 0.22 ns after it, while the input switches' gates were still moving (the PMOS
   gates came within 0.2 V of VDD only 0.22 to 0.31 ns after the fall). The latch's
   kickback on VINP and VINN was therefore left on the bottom plates. Their shorted node
   has no DC path, so the charge moved the amplifier's gate common mode, and the
   decision-dependent part of it entered the signal. At ff_hot and code 16 the gate common
   mode fell from 3.36 to 1.39 mV, the gain from 1.818 to 1.794 and HD3 rose from -73.3 to
   -66.9 dBc. Two more inverters in each comparator's clock, the first with L = 0.5 um,
   start the evaluation 0.36 to 0.58 ns after the fall and 0.14 to 0.27 ns after the
   switches are off. The chain then read 3.22 mV, 1.816 and -73.8 dBc.

Weak DAC bits at ss_cold
   PMOS pass switches could not pass the 0.5 V gate bias, so each step was 0.975 unit.
   NMOS pass switches fixed it.

DAC leakage
   Minimum-length switch leakage into the gate bias gave 0.22 unit of DNL at ff_hot.
   L = 1 um switches fixed it.

DAC mirror in triode
   Standard-threshold PMOS cascodes needed 1.07 V of gate drive and left 0.2 V across the
   mirror. Low-threshold cascodes fixed it.

DAC gain error
   NMOS channel-length modulation with 0.12 V of drain mismatch gave -0.5% of gain error.
   L = 8 um NMOS devices fixed it.

Bias lost on a code change
   Each bit switched its units' gates between VDD and pbias, so a code change during
   operation shared the charge of up to 32 unit gates (about 1.8 pF) with pbias, which
   only the 1.25 uA of the diode branch restores. On the code_step bench at tt, a step
   from 29 to 33 took the gain from 1.834 to 0.73 within eight conversions, and 40
   conversions later it read 1.863, still 0.7% below the 1.875 that code 33 gives once
   settled. Every unit gate now stays on pbias, and each bit steers its units' current to
   IOUT or to a dump through two PMOS switches. The dump load is a third-scale copy of the
   amplifier's bias input, so the dump sits near IOUT's level and a steered unit's drain
   barely moves. The gain now holds within 0.1% after 4 conversions at tt, 5 at ss_cold
   and 4 at ff_hot. What remains is the settling of the amplifier's bias node VB, whose
   error halves about every conversion.

Stage and testbenches
---------------------

Operating point with the top plates floating
   With every phase low at 0 ns the operating point left the top plates at 0.05 V, and the
   first PH1E pulled VB from 0.61 V to 0.49 V. The replica recovered at the slew rate of
   15 uA into 13 pF, over about ten periods. The phases that are high at 0 ns now start
   high, so the operating point is the reset state.

Residue memory through the next stage
   The residue carried 40 to 50% of the previous residue (alternating +-0.4 V inputs read
   +-0.20 V instead of +-0.28 V, error_lsb 139 LSB). The next stage's top plates were tied
   to their bias only at 22.7 ns, so the differential charge that they held had 1.1 ns to
   clear through the output reset, and a third of it remained. Stronger switches made it
   worse, because the reset PMOS then limits. The next stage now ties its top plates as
   soon as its own residue is frozen, so only common-mode charge meets the output reset.
   error_lsb fell to 2.7 LSB with the same cells.

Chain benches without the comparators
   The hd, gain, trim and sweep benches ran the sampler and amplifier without the
   comparators and ladder, so the kickback above was missed, and at ff_hot the hd bench's
   gain was 1.7% above the gain fitted to the stage ramp. Every chain bench now has both
   comparators and the ladder on the sampler's input nodes, as in the stage, and the row
   gain_agreement compares the two gains. They now agree within 0.01% at tt and 0.19% at
   ff_hot. At ss_cold they differ by 0.63%, because the ramp's outer segments, where the
   DAC units flip, have 0.45% more gain than its middle segment, which agrees with the hd
   bench within 0.19%. In those flipped conversions the amplifier's gate common mode 10 ns
   into PH2 is 0.75 mV higher on average (2.74 against 1.99 mV, up to 4.2 mV) at ss_cold
   and only 0.02 mV higher at ff_hot. The DAC flips turned out not to be the source (see
   Short dummy charge at large inputs).

First conversions after the start
   On the extracted amplifier the stage ramp read 2.05 LSB at tt and 2.40 LSB at ss_cold,
   all of it in the first two conversions after the one warm-up period (2.05, 0.65, then
   0.04 LSB at tt), with every later conversion within 0.42 LSB. The cascode gate line
   charged from the IBIAS node at every PHA rise, so VB sagged from its operating-point
   value to a periodic level over about three conversions, and the first conversions were
   sampled on the way. The drawn line's wiring made the sag larger than on the schematic.
   The ramp then started after four warm-up periods (0.41 LSB at tt). The line now has a
   source of its own (see Cascode gate charge drawn from IBIAS), and VB starts within
   0.2 mV of its running level. With the warm-up periods taken out the ramp read 0.44 LSB
   at tt (``signoff sim signoff/viodeg.toml stage --corner tt``), but 2.85 LSB at ff_hot
   in the CI run of commit 55bed35, all of it in the first conversion from the DC
   operating point (0.47 LSB in the second, 0.25 LSB in the third). A pause of the clock
   does not show it (row pause_recovery), so the first conversion after power-up carries
   a start-up state that the operating point sets and a running stage never reaches. One
   warm-up period stays in the ramp.

Start-up in the residue record
   The hd deck restarted the transient after its amplitude pass and took its 32-conversion
   record after one warm-up conversion, while VB still sagged towards its periodic level
   (see First conversions after the start). The second sample carried 1.1 mV of error at
   tt, and the spectrum held -65 to -80 dBc in every bin. On the nominal design this set
   HD2 (-73.9 dBc at tt, against -93.4 dBc for the same record on a warm stage) and moved
   HD3 by several decibels (-80.7 against -75.0 dBc at tt, -77.0 against -80.4 dBc at
   ss_cold). The deck now goes on from the amplitude pass without a restart, so the sine
   starts five conversions after the start. The stored bias codes and the HD2 figures of
   the extracted amplifier above (Second harmonic of the extracted amplifier) were taken
   with the earlier deck.

Long steps through a clock pause
   The first version of the pause bench let ngspice take steps of up to 10 ns, so that a
   stopped clock passed in few points. On the stage with its own cascode gate line it read
   the first conversion after the 10 us pause 1.34 LSB wrong at tt, against 0.16 LSB after
   the 2 us pause, and no node of the stage or of the next stage's load differed between
   the two pauses by more than 0.1 mV at their ends. With a 1 ns limit the same run read
   0.26 LSB, and with 0.5 ns 0.26 LSB again, so the difference was the integration's and not
   the circuit's (copies of the tt run with signoff's init file). Holding the next stage in
   its tracking state through the pause, an ideal bias for the next stage and a stronger
   output reset were tried first and each left 1.0 to 1.7 LSB. The bench now limits the
   step to 1 ns.

Search time
   The first code search on the extracted amplifier with the comparators on the chain
   stopped at signoff's 30-minute limit for a command bench: eight bisection steps of
   about five minutes each, one after the other. The search now tries three codes of the
   bracket at once, 11 runs in 4 rounds, and the trim bench has a 60-minute limit; the
   three corners took 20 minutes.

Model
-----

Cubic fitted to a smaller sine
   The model's coefficients at code 32 were first fitted to a 0.2 V sine, to keep them
   apart from the full-scale hd run that they are compared with. At tt the model's HD3
   then read -64.7 dBc against the transistors' -60.4 dBc, 4.4 dB apart against a 3 dB
   row. Code 32 lies three codes from the null at tt, where a fifth-order term carries most
   of the third harmonic at full scale (a quintic fit of the hd run gives a5 of 0.49 V^-4
   against a3 of 0.010 V^-2, both relative to G), so a cubic fitted at 0.2 V underrates
   HD3 at 0.27 V. Both fits now take their own 0.26 V sine, the amplitude at which the
   model is used, and the row reads 0.05 dB at tt. The model remains a cubic, so where a
   fifth-order term is large its HD3 is right only near the amplitude of its fit.


Temperature
-----------

Null drift with a proportional IREF
   At each corner's stored code the cubic term falls by about 2e-3 from 0 to 70 C (seven
   to eight codes), so HD3 misses -60 dBc at 4 of the 6 off-temperature points (-53.2 to
   -58.3 dBc, ``make temperature``). IREF proportional to absolute temperature raises the
   bias faster than the null moves at every corner. An exponent of 0.65 in place of 1 cut
   the drift to one or two codes (``make iref-tc``); the trim stays per part and at
   operating temperature, and the law is an open item.


Records
-------

Re-trim search read a code that it had not run
   The first run of ``make trim-spread`` (8 seeded samples at each corner at 0 and 70 C)
   wrote all 48 search records, and then 43 of the 48 searches exited 1 with a KeyError:
   the bench printed HD3 at the stored code, which the old bracket search always ran and
   the secant search that replaced it runs only when it lands there. The lookup is gone
   and a test now runs a search that never visits the stored code and reads its printed
   figures. The record was kept as made, with its log; it was not run again.


Continuous integration
----------------------

CI past its two hours
   The landing's CI run of the closing commit of the records stopped at its 7,200 s limit:
   the stage's 25 rows had passed in 6,442 s, and the planted faults, which take about
   15 minutes, were cut off. A fresh-clone run of the commit before had taken about 124
   minutes on eight cores. The chain benches ran at ``reltol=1e-4`` with the 0.1 ns step
   that their print step implied. CI now runs at ``reltol=3e-4`` with a 0.2 ns step in the
   chain decks, which cuts the CPU time of an hd run by a third and moves HD3 at tt by
   0.36 dB (Testbenches, section Time step and tolerance).
