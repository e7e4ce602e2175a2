# Viodeg

Viodeg is the first stage of a 10-bit, 20 MS/s pipeline converter for a wearable
ultrasound patch, in SKY130 at 1.8 V (1.71 to 1.89 V, 0 to 70 C). It samples a 1 Vpp-diff
input on the bottom plates of a MIM array that is also its 1.5-bit sub-DAC, resolves the
input against +-125 mV with two StrongARM comparators, and amplifies the residue by 1.9
with an open-loop, pseudo-differential dynamic amplifier. The amplifier's source
degeneration capacitor cancels its third-order distortion at one bias current
(capacitively degenerated linearization, CDL), and a 6-bit current DAC sets that current
from pins, so the residue's HD3 is trimmed per part.

```
                 PH1 PH1E PH2              PHR PHA          CODE5..0  IREF
                   |   |   |                 |   |              |       |
VINP/VINN --+--> [ sampler + MIM DAC ] --TOPP/TOPN--> [ cdl_amp ] --> RESP/RESN --> next stage
            |          ^      ^                 VB <--------+   ^
            |          | HIGH | LOW                         |   | IBIAS
            +--> [ strongarm x2 ] --> HIGH, LOW (pins)   [ bias_dac ]
                      ^
             [ threshold_ladder ] <-- VREFP/VREFN
```

## Results

Every figure below comes from schematic transistors with estimated wire loads, in the
`signoff run signoff/viodeg.toml` of 2026-12-20 (the CI run, `make test`) unless the
row names a make target. That run predates the amplifier's layout, so no figure in it is
extracted (see Layout). The worst
corner is given; tt is 1.8 V and 27 C, ss_cold is ss at 1.71 V and 0 C with high R and C,
ff_hot is ff at 1.89 V and 70 C with low R and C.

| Figure | Limit | Result (worst corner) | Status |
|---|---|---|---|
| Reconstruction error on the ramp, tt | at most 2 LSB | 0.53 LSB | met |
| Reconstruction error on the ramp, every corner | at most 2 LSB | 0.85 LSB (ss_cold) | met |
| HD3 at 1 Vpp-diff residue, trimmed code | at most -60 dBc | -73.3 dBc (ff_hot) | met |
| HD3 after trim at tt (stretch) | at most -70 dBc | -91.7 dBc, numerical floor near -86.5 dBc | met |
| Gain at the power-on code 32 | 1.75 to 2.0 | 1.778 (ss_cold) to 1.963 (ff_hot) | met |
| Gain at code 32 at 0 C and 70 C, every corner | 1.75 to 2.0 | 1.778 to 1.963 | met |
| HD2, worst of 16 mismatch samples at tt | at most -55 dBc | -67.1 dBc | met |
| Input-referred offset sigma, 30 samples at tt | at most 4 mV | 1.69 mV | met |
| Input-referred offset sigma, 30 samples at ss_cold (`signoff sim signoff/viodeg.toml offset --corner ss_cold`) | at most 4 mV | 1.66 mV | met |
| HD2, worst of 16 mismatch samples at ss_cold and ff_hot | at most -55 dBc | not run yet | open |
| Input-referred offset sigma, 30 samples at ff_hot | at most 4 mV | not run yet | open |
| Residue settling, 22 ns into the amplify phase | at most 1 mV | 0.054 mV (ff_hot) | met |
| Input-referred noise, .noise estimate with kT/C | at most 200 uVrms | 192 uVrms (ff_hot) | met |
| Power at 20 MS/s, tt | at most 0.9 mW | 0.265 mW | met |
| HD3 with the input common mode stepping 20 mV | at most -60 dBc | -73.9 dBc (ff_hot) | met |
| Capture holds against a decision 6 ns after the PH2 rise | 0 changes | 0 changes in 2 late decisions | met |
| Model gain against the transistors | at most 1.5 % | model not built | open |
| Model SNDR, 9-bit ideal backend, ss_cold | at least 58 dB | model not built | open |

That run ends in `SIGNOFF OPEN`: the stage is not signed off while the two model rows and
the items in `signoff/pending` (amplifier layout, model, datasheet and their faults) stand.

### Since the CI run

Both comparators and the threshold ladder now sit on the input nodes of every chain bench
(hd, gain, floor, hd_cm_step, offset, trim and the sweeps), as in the stage, and each
comparator starts to evaluate only after the input switches are off (see Timing). The rows
below were run again one bench at a time with `signoff sim signoff/viodeg.toml BENCH
--corner CORNER --samples 0`. The other rows wait for the next CI run, and the codes were
not searched again. The ramp's reconstruction error at ss_cold and ff_hot was read, with
the stage bench's own post script, from the stage deck that the gain_agreement bench runs.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| HD3 at 1 Vpp-diff residue, stored code | at most -60 dBc | -89.1 (floor near -86.5) | -78.2 | -73.8 | met |
| Gain of the hd bench against the ramp's fitted gain | at most 0.5 % | 0.54 | 0.001 | 0.66 | missed at tt and ff_hot (see below) |
| HD3 near Nyquist (9.375 MHz), stored code | at most -60 dBc | -67.9 | -66.0 | -77.2 | met |
| HD3 near Nyquist at tt (stretch) | at most -70 dBc | -67.9 | | | missed |
| Reconstruction error on the ramp | at most 2 LSB | 0.69 | 1.11 | 0.29 | met |
| Capture holds against a late decision | 0 changes | 0 | 0 | 0 | met |
| Gate common mode on the hd bench (gate_cm_mv) | none | 3.04 | 3.24 | 3.22 | recorded |

At ss_cold the ramp's outer segments (D = +1 and -1) had up to 1.0% more gain than its
middle segment, because the bottom-plate short's dummies left common-mode charge that grew
with the input level (see the design failures). The short's NMOS and its dummies are now
75 um wide. The gain agreement row then reads 0.001% at ss_cold (gain_hd 1.8967, gain_fit
1.8967, from 0.44% before) and 0.54% at tt (1.8454 against 1.8355) on the extracted
amplifier, with `signoff sim signoff/viodeg.toml gain_agreement --corner CORNER --samples 0`.
At ff_hot, from copies of the two decks run with ngspice, it reads 0.66% (1.8126 against
1.8007). At tt and ff_hot the three segments agree within 0.3%, and the gap comes from the
stored codes, which were searched on the schematic: HD3 there is -54.2 and -55.2 dBc, and
its third-order term raises the hd bench's gain above the small-signal gain. For the same reason the ramp error on the
extracted amplifier is 3.50 LSB at ss_cold (4.05 before the change), 3.36 LSB at tt and
2.55 LSB at ff_hot.
Copies of the same decks with the schematic amplifier give 0.29% at tt, 0.19% at ss_cold
and 0.41% at ff_hot, with ramp errors of 0.47, 0.56 and 0.84 LSB. At ss_cold the three
segments then agree within 0.07%, while at tt and ff_hot the outer ones lie about 0.4%
below the middle one.
At ff_hot the HD3 null lies at about code 15.7: HD3 is -70.3 dBc at code 15, -73.8 dBc at
code 16 and -67.2 dBc at code 17, with the signed third harmonic +2.5e-4, -0.9e-4 and
-4.0e-4 (codes 15 and 17 from the hd deck that signoff wrote for ff_hot, run with ngspice
and the code set by hand). Near Nyquist the input switches' tracking sets HD3, and the
stretch goal at tt is open (see the design failures).

The trimmed bias codes are 29 at tt, 49 at ss_cold and 16 at ff_hot (`make trim`,
`trim/codes.spice`). The bias sweep at tt (`make sweep`, `results/sweep_tt.csv`) has its
HD3 null at code 29, and HD3 is below -60 dBc from code 26 to 32.

![HD3 and HD2 against the bias code at tt](doc/figures/sweep_tt.png)

![The stage on its ramp at tt](doc/figures/stage_ramp.png)

Outside the specified input common mode of 0.9 V within 20 mV, HD3 at the tt code rises to
-58.0 dBc at 0.80 V and -63.1 dBc at 1.00 V (`make cm-sweep`, `results/cm_sweep_tt.csv`).
At 0.88 V and 0.92 V it is -72.8 and -75.8 dBc.

### Crossed corners

The locked corners pair the slow process with a low supply, cold and high R and C, and the
fast process with the opposite. `make crossed` runs the shortest bench of each block once
at four crossings of those ranges, without mismatch, on schematic transistors, and writes
every figure with its command to `results/crossed_corners.txt`. The crossings are defined in
`corners/crossed.toml`, and each uses the stored bias code of its process (49 for ss, 16 for ff).

| Crossing | Process, supply, temperature, R and C | Gain at code 32 | HD3 at the stored code | Ramp error | Settling | Capture (changes, late cases) |
|---|---|---|---|---|---|---|
| ss_hot | ss, 1.89 V, 70 C, high | 1.825 | -52.7 dBc | 0.97 LSB | 0.004 mV | 0, 2 |
| ff_cold | ff, 1.71 V, 0 C, low | 1.913 | -57.4 dBc | 1.84 LSB | 0.004 mV | 0, 2 |
| ss_low_rc | ss, 1.8 V, 27 C, low | 1.921 | -45.0 dBc | 2.09 LSB | 0.005 mV | 0, 2 |
| ff_high_rc | ff, 1.8 V, 27 C, high | 1.825 | -41.7 dBc | 3.47 LSB | 0.007 mV | 0, 2 |

The gain at code 32 keeps at least 2.8% to each limit at every crossing and at both ends of
the temperature range, and settling and the decision capture hold everywhere. HD3 at the
stored code misses -60 dBc at all four crossings, because a code trimmed at a locked corner
lies 3 to 26 codes from the null at another supply, temperature or MIM corner. The ramp
error misses 2 LSB at the two MIM crossings, where HD3 is worst and the stored code moves
the fitted stage gain to 2.06 (ss_low_rc) and 1.63 (ff_high_rc). Both misses are open items
in `signoff/pending`.

A code search at each crossing (`signoff sim corners/crossed.toml trim`,
`results/crossed_trim.txt`) finds the null inside the code range, at code 38 (ss_hot), 19
(ff_cold), 23 (ss_low_rc) and 37 (ff_high_rc), with HD3 between -75.2 and -80.9 dBc. The
null therefore moves by up to 26 codes from the stored code of the process with the MIM and
resistor corner alone, more than the spreads that the budgets give for mismatch and temperature.
At the searched code, the ramp error of the two MIM crossings is 1.09 LSB (ss_low_rc, gain
1.85) and 0.56 LSB (ff_high_rc, gain 1.83), so both misses come from the stored code.

## Layout

The residue amplifier is drawn by `layout/cdl_amp.tcl` (`make layout`) with Magic's SKY130
device generators. It measures 254.5 x 221.6 um (56,381 um2) and passes the kit's KLayout
DRC, Magic's full rules and LVS in `signoff run signoff/cdl_amp.toml`. The input pair is
interdigitated in two-finger units with a dummy at each end, and the two degeneration
arrays (12 units of 17.97 um a side) are interleaved by column in common centroid inside a
ring of dummy MIM units. The matched devices and their wiring are mirror images about the
pair's centre, and the phase buffers and the replica sit in a second row below. The load
MIM side, 7.55 um, is set at the top of the script and re-centres the gain after
extraction.

![Layout of the residue amplifier](doc/figures/cdl_amp_layout.png)

| Figure (extracted amplifier) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Residue settling, amplifier alone (`amp` bench) | at most 1 mV | 0.0104 mV | 0.0143 mV | 0.156 mV |
| Gain at code 32 (`gain` bench, stage configuration) | 1.75 to 2.0 | 1.878 | 1.776 | 1.974 |
| HD2 at code 32 (`gain` bench) | | -68.5 dBc | -68.3 dBc | -69.1 dBc |

The gain at 0 C and 70 C ranges from 1.776 (ss_cold) to 1.974 (ff_hot). The stored codes
in `trim/codes.spice` were searched on the schematic and have not been searched again on
the extracted amplifier, and HD2 on the extracted amplifier is open (see the design
failures).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | input, 1 Vpp-diff full scale, common mode 0.9 V within 20 mV |
| RESP, RESN | out | residue, 1 Vpp-diff full scale, into the next stage's sampling network |
| HIGH, LOW | out | captured decisions: input above +125 mV, below -125 mV; valid from 0.5 ns after the PH2 rise to the next PH1 rise, 0 while PH1 is high |
| VREFP, VREFN | in | references, 1.4 V and 0.4 V, from the reference buffer; 20 pF of MIM decoupling each inside. VREFP also biases the input PMOS wells, so it must be up before signals are applied |
| IREF | in | 10 uA at 27 C into the pin, proportional to absolute temperature (10 uA x T / 300.15 K) |
| CODE5..CODE0 | in | bias code, static CMOS; the power-on code is 32 |
| PH1, PH1E, PHR, PH2, PHA | in | clock phases, see below |
| VDD, VSS | supply | 1.8 V nominal |

## Timing

The stage runs on a 50 ns period (20 MS/s). Each phase comes from the chip's clock
generator as a rail-to-rail signal. Times are in ns within one period; a phase that rises
late in the period stays high into the next one.

| Phase | Rises at | Falls at | Function |
|---|---|---|---|
| PH1E | 40.8 | 22.0 | top plates tied to VB; its fall is the sampling instant |
| PH1 | 47.7 | 22.5 | input switches track, DAC units precharge, comparators reset and captures clear; its fall starts the comparators 0.36 to 0.58 ns later |
| PHR | 47.7 | 23.8 | amplifier reset: outputs at VDD, degeneration nodes at VSS |
| PH2 | 24.0 | 47.3 | captures close at the rise; bottom plates shorted and DAC units held or flipped |
| PHA | 47.7 | 40.0 | amplifier cascodes conduct; integration runs from the PHR fall to the PHA fall |

The residue is final from 40.0 ns until the next PHR rise, so the next stage samples it at
47.0 ns (its own PH1E fall), which is this table shifted by 25 ns. Each comparator delays
its own copy of PH1 by two inverters, so it starts to evaluate 0.36 ns (ff_hot) to 0.58 ns
(ss_cold) after the PH1 fall, when the input switches have been off for at least 0.14 ns.
Its kickback on VINP and VINN then no longer reaches the bottom plates, whose common-mode
charge sets the amplifier's gate bias. The captures read the comparators at the PH2 rise.
A comparator that has not resolved by then gives D = 0, and a later decision does not
reach HIGH, LOW or the DAC.

## Use

You need ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pip, and
`signoff`, the project's sign-off tool, which judges every row of the specification from
the project's benches. Its last line decides: only `SIGNOFF PASS` is signed off. The Python
packages (numpy, pytest and matplotlib) are listed in `requirements.txt`, and `make sim`
and `make test` install them with pip before they run. Matplotlib keeps its cache in
`build/matplotlib` unless `MPLCONFIGDIR` is set.

You need ngspice, xschem, Magic, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy
(and matplotlib for the plots, KLayout's Python module in `$PYTHON_EXE` for the layout
picture), and `signoff`, the project's sign-off tool, which judges every
row of the specification from the project's benches. Its last line decides: only
`SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | the whole stage on its ramp at tt, and `doc/figures/stage_ramp.png` |
| `make test` | netlists, the measurement tests, `signoff run signoff/viodeg.toml`, and the open items |
| `make trim` | the bias code search at each corner, written to `trim/codes.spice` |
| `make sweep` | HD3 and HD2 against every code at tt, `results/sweep_tt.csv` and its plot |
| `make cm-sweep` | HD3 against the input common mode at tt, `results/cm_sweep_tt.csv` |
| `make corners-extra` | untrimmed gain at 0 C and 70 C at every corner, `results/corners_extra.txt` |
| `make floor` | the hd bench at a tenfold tighter tolerance |
| `make crossed` | the gain, hd, capture, offset and stage benches once at each crossed corner, `results/crossed_corners.txt` |

The leaf schematics in `xschem/` are the source of the design: edit them in xschem, and
`make netlist` writes their netlists to `build/netlist/`.

| `make schematics` | the leaf schematics, again from their drawing scripts |
| `make layout` | the amplifier's layout from `layout/cdl_amp.tcl`, in `build/layout/` |
| `make layout-png` | the layout picture, `doc/figures/cdl_amp_layout.png` |

`.ci/run` installs what is missing and runs `make test`.

## Sources

| Path | Content |
|---|---|
| `xschem/` | leaf cells (`sampler`, `strongarm`, `threshold_ladder`, `cdl_amp`, `bias_dac`), the source of every size, each with its reason beside the device |

| `xschem/` | leaf cells: `sampler`, `strongarm`, `threshold_ladder`, `cdl_amp`, `bias_dac` |
| `xschem/draw/` | the scripts that place each leaf schematic from its size table |
| `layout/` | the amplifier's Magic script and the script of its picture |
| `spice/viodeg.spice` | the stage, which instantiates the leaves |
| `benches/` | ngspice testbenches; `benches/lib/` holds the phases, supplies and the next stage's input network |
| `python/` | measurement code (spectra, gain fit, reconstruction, settling), the bias code search and the sweeps |
| `trim/codes.spice` | the trimmed code of each corner, written by `make trim` |
| `signoff/` | the sign-off configuration, the locked limits and the open items (`signoff/pending`) |
| `corners/crossed.toml` | the crossed corners, kept out of `signoff/` so that CI does not run them |
| `requirements.txt` | the Python packages |
| `doc/` | design review, design failures, CPU time of the benches, figures |
| `results/` | recorded sweeps |
