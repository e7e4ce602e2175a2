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
            |          | HIGH | LOW                         |   | IBIAS, VC
            +--> [ strongarm x2 ] --> HIGH, LOW (pins)   [ bias_dac ]
                      ^
             [ threshold_ladder ] <-- VREFP/VREFN
```

The residue amplifier is drawn and extracted. The sampler, comparators, ladder and bias
DAC are schematic transistors with estimated wire loads. The amplifier's cascode gates are
driven from a line of their own (VC), which the bias DAC's second output feeds.

## Results

Every figure below comes from `.ci/run` (`make test`) in a fresh clone of commit
a0a79d5 with an empty HOME, on 2026-12-21. The source is the extracted residue amplifier
(capacitance only) with the other blocks as schematic transistors with estimated wire
loads, except the offset, HD2-mismatch and noise rows, which the specification states on
schematic transistors and which here run with the same netlists, and the model rows,
which come from the SystemVerilog model fitted in the same run. tt is 1.8 V and 27 C,
ss_cold is ss at 1.71 V and 0 C with high R and C, and ff_hot is ff at 1.89 V and 70 C with
low R and C. The margin is the distance of the worst corner from the limit. The datasheet
(`doc/datasheet.rst`) gives every row of that run with its least and greatest value.

In this release the amplifier's cascode gate line runs from a source of its own (the
bias DAC's second output into a half-scale replica stack), so VB carries no switching
charge. That raised the gain by 2.3 to 2.7%, the load MIM was raised from 7.55 to 8.3 um
to re-centre it, and the codes were searched again. The benches now run only the
conversions that their figures need (`doc/benches.rst`, sections Residue distortion and
Short runs). The hd deck records 16 conversions of one cycle and no longer restarts after
its amplitude pass, whose start-up error had set most of the earlier HD2 figures, so the
HD rows are not comparable with earlier releases. Figures below about -72 dBc lie at the
numerical floor of `reltol=3e-4` with a 0.2 ns step, where two records of one design
differ by several decibels.

| Figure | Limit | tt | ss_cold | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|
| Reconstruction error on the ramp | at most 2 LSB | 0.45 | 0.46 | 0.77 | 1.23 LSB | met |
| HD3 at 1 Vpp-diff residue, stored code | at most -60 dBc | -77.0 | -82.1 | -74.4 | 14.4 dB | met |
| HD3 after trim at tt (stretch) | at most -70 dBc | -77.0 | | | 7.0 dB | met |
| Gain at the power-on code 32 | 1.75 to 2.0 | 1.873 | 1.7777 | 1.961 | 1.58% at ss_cold, 1.93% at ff_hot | met |
| Gain at code 32 at 0 C and 70 C | 1.75 to 2.0 | 1.859, 1.887 | 1.7777, 1.800 | 1.937, 1.961 | 1.58%, 1.93% | met |
| HD2 on the extracted amplifier, no mismatch | at most -70 dBc | -90.5 | -85.0 | -95.3 | 15.0 dB | met |
| HD2, worst of 16 mismatch samples | at most -55 dBc | -65.3 | -62.1 | -69.1 | 7.1 dB | met |
| Input-referred offset sigma, 30 samples | at most 4 mV | 2.47 | 2.44 | 2.49 | 1.51 mV | met |
| Residue settling, 22 ns into the amplify phase | at most 1 mV | 0.0054 | 0.0091 | 0.0445 | 0.96 mV | met |
| Residue settling, amplifier alone (`signoff/cdl_amp.toml`, `reltol=1e-4`, IBIAS and VC at the earlier codes) | at most 1 mV | 0.0084 | 0.0177 | 0.141 | 0.86 mV | met |
| Input-referred noise, .noise estimate with kT/C | at most 200 uVrms | 158 | 144 | 192 | 8 uVrms | met |
| Power at 20 MS/s | at most 0.9 mW | 0.305 | | | 0.59 mW | met |
| HD3 with the input common mode stepping 20 mV | at most -60 dBc | -72.6 | -83.6 | -73.7 | 12.6 dB | met |
| HD3 near Nyquist (9.375 MHz), stored code | at most -60 dBc | -66.9 | -67.0 | -75.4 | 6.9 dB | met |
| HD3 near Nyquist at tt (stretch) | at most -70 dBc | -66.9 | | | | missed by 3.1 dB (stretch, gates nothing) |
| hd bench gain against the ramp's fitted gain | at most 0.5% | 0.28 | 0.10 | 0.43 | 0.07% | met |
| Capture holds against a decision 6 ns after the PH2 rise | 0 changes | 0 | 0 | 0 | | met |
| Conversions until the gain holds within 0.1% after a code step from 29 to 33 | at most 5 | 4 | 4 | 4 | 1 | met |
| First conversion after a 2 us or 10 us clock pause | at most 0.5 LSB | 0.16 | 0.24 | 0.35 | 0.15 LSB | met |
| Residue change for a 10 mV step of VDD | at most 0.1 LSB | 0.16 | 0.49 | 0.13 | | missed at every corner, open |
| Comparator threshold error, worst of 30 mismatch samples | at most 30 mV | 12.25 | 11.75 | 11.75 | 17.75 mV | met |
| Model gain against the transistors, on 14 levels of the stage ramp | at most 1.5% | 0.23 | 0.23 | 0.27 | 1.23% | met |
| Model SNDR, 9-bit ideal backend (judged at ss_cold) | at least 58 dB | | 60.4 | | 2.4 dB | met |
| Model output spread of one DC input against sigma_n x G | at most 20% | 0.55 | 0.55 | 0.55 | 19.4% | met |
| Model HD3 at code 32 against the transistors' hd run, cubic fitted at 0.26 V | at most 3 dB | 0.49 | 0.04 | 0.21 | 2.51 dB | met |
| The same, cubic fitted at 0.2 V (stretch) | at most 3 dB | 7.91 | 0.28 | 1.65 | | missed by 4.91 dB at tt (stretch, gates nothing) |
| Model decision transitions against the whole stage, 1 mV steps | at most 5 mV | 0 | 0 | 0 | 5 mV | met |
| Bias search logic: bench, slack, violations | locked rows | | | | | not built yet (open) |

Both configurations end as follows in that run: `signoff/cdl_amp.toml` `SIGNOFF PASS`
(DRC, LVS, extraction and the amplifier's settling row), and `signoff/viodeg.toml`
`SIGNOFF OPEN`: 26 of 30 spec items met, the four others on the pending list (supply_step
and the three rows of the bias search logic, which is not built), and 3 of 3 planted
faults caught. OPEN is not a sign-off. The run took 60.8 minutes of wall time on eight
cores (450 minutes of user CPU time, the stage's rows 3,158 s and its faults 443 s),
against 78.0 minutes and 575 CPU minutes for commit 45625e6, and past the 45 minutes
that this release aimed at. On a machine with two cores it would need about four hours.

The stored bias codes are 31 at tt, 49 at ss_cold and 18 at ff_hot (`make trim` of
2026-12-21 on the extracted amplifier with its own cascode gate line, `trim/codes.spice`).
The cascode gate line's change moved the nulls down by about four codes, so the slow
corner's null now lies 14 codes below the top of the range.

Three planted faults are caught in that run: the swapped DAC flip by function_typical
(the fitted gain is then negative, and the input is rebuilt from D x 250 mV alone), the
detoured output wire (14 fF more on OUTP) by hd2_layout, and a sampler that leaves the
positive side's B DAC unit out by model_sndr.

The supply step row is open. A 10 mV step of VDD between conversions moves the D = +1
and -1 residues through the timing of the DAC flip against the bottom-plate short, and
through a dynamic change of the bias DAC's output (`doc/failures.rst`, DAC step against
VDD). Three attempts inside the sampler are recorded there, and none mended it.

The records that CI does not make are listed in the datasheet with their commands. They
were made on the design before the cascode gate line had its own source and before the
load MIM grew to 8.3 um, at the earlier codes 35, 55 and 21, at `reltol=1e-4` with a 0.1 ns
step, and they were not made again. `make temperature` showed the null moving by seven to
eight codes from 0 to 70 C at every corner with IREF proportional to absolute temperature,
and an IREF exponent of 0.65 (`make iref-tc`) cut that drift to one or two codes. `make
trim-spread` re-trimmed 8 seeded mismatch samples at each corner at 0 and 70 C and found
every null inside the code range. `make sweep SWEEP_STEP=8` records HD3 and HD2 against
the code (`results/sweep_*.csv`, `doc/figures/sweep.png`), and `make spectrum` the model's
spectrum with the parameters of the CI run of commit 45625e6. The common-mode sweep (`make
cm-sweep`) is a record of the first release's schematic amplifier.

![Spectrum of the model with an ideal 9-bit backend at each corner](doc/figures/model_spectrum.png)

![HD3 and HD2 against the bias code at each corner, extracted amplifier](doc/figures/sweep.png)

![The stage on its ramp at tt, first release](doc/figures/stage_ramp.png)

### Crossed corners

`make crossed` runs the shortest bench of each block once at four crossings of the
specified ranges, without mismatch, and writes every figure with its command to
`results/crossed_corners.txt`; the crossings are defined in `corners/crossed.toml`. The
record was made on the schematic amplifier before the comparators' evaluation was delayed
and the bottom-plate short widened, and it has not been repeated on the extracted
amplifier.

| Crossing | Process, supply, temperature, R and C | Gain at code 32 | HD3 at the stored code | HD3 at the searched code | Ramp error at the stored code | Settling | Capture (changes, late cases) |
|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.89 V, 70 C, high | 1.825 | -52.7 dBc | -80.9 dBc (code 38) | 0.97 LSB | 0.004 mV | 0, 2 |
| ff_cold | ff, 1.71 V, 0 C, low | 1.913 | -57.4 dBc | -75.2 dBc (code 19) | 1.84 LSB | 0.004 mV | 0, 2 |
| ss_low_rc | ss, 1.8 V, 27 C, low | 1.921 | -45.0 dBc | -80.5 dBc (code 23) | 2.09 LSB | 0.005 mV | 0, 2 |
| ff_high_rc | ff, 1.8 V, 27 C, high | 1.825 | -41.7 dBc | -80.2 dBc (code 37) | 3.47 LSB | 0.007 mV | 0, 2 |

The gain at code 32 kept at least 2.8% to each limit at every crossing and at both ends of
the temperature range, and settling and the decision capture held everywhere. A code
trimmed at a locked corner lies 3 to 26 codes from the null at another supply,
temperature or MIM corner, so HD3 at the stored code misses -60 dBc at all four
crossings, and the ramp error misses 2 LSB at the two MIM crossings. A search at each
crossing (`signoff sim corners/crossed.toml trim`, `results/crossed_trim.txt`) finds the
null inside the code range with HD3 between -75.2 and -80.9 dBc, and at the searched code
the ramp error of the two MIM crossings is 1.09 and 0.56 LSB. The trim is therefore per
part at its operating conditions, and both misses at the stored code are open items.

## Layout

The residue amplifier is drawn by `layout/cdl_amp.tcl` (`make layout`) with Magic's SKY130
device generators. It measures 264.0 x 225.6 um (59,542 um2) and passes the kit's KLayout
DRC, Magic's full rules and LVS in `signoff run signoff/cdl_amp.toml`. The input pair is
interdigitated in two-finger units with a dummy at each end, and the two degeneration
arrays (12 units of 17.97 um a side) are interleaved by column in common centroid inside a
ring of dummy MIM units. The matched devices and their wiring are mirror images about the
pair's centre, the two input lines run side by side between two grounded tracks, and the left load
MIM is flipped so that both outputs pass the same plate contacts. The phase buffers, the
replica and the cascode gate line's stack sit in a second row below. The load MIM side, 8.3 um, is set at the top of
the script. It was lowered from 8.51 to 7.55 um after the first extraction to re-centre
the gain, and raised to 8.3 um once the cascode gate line had its own source, which
raised the gain by 2.3 to 2.7%.

![Layout of the residue amplifier](doc/figures/cdl_amp_layout.png)

Extracted with capacitance only, the two outputs carry 32.6 fF each to VSS, the inputs
differ by 12 aF, and the source nodes carry about 430 fF of wiring each, which adds about
5.5% to the degeneration capacitance and moves the HD3 null up by about six codes
against the schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | input, 1 Vpp-diff full scale, common mode 0.9 V within 20 mV |
| RESP, RESN | out | residue, 1 Vpp-diff full scale, into the next stage's sampling network, a half-scale copy of this stage's (0.8 pF a side, `benches/lib/next_stage.spice`). The gain falls as this load grows, and with a full-size copy of this stage's input network it falls to about half |
| HIGH, LOW | out | captured decisions: input above +125 mV, below -125 mV; valid from 0.5 ns after the PH2 rise to the next PH1 rise, 0 while PH1 is high. The figures hold with HIGH and LOW unloaded. These nodes also switch the DAC during integration, so a load on them moves the D = +1 and -1 residues and delays the decision; buffer each with a minimum-size gate beside the stage |
| VREFP, VREFN | in | references, 1.4 V and 0.4 V, from the reference buffer; 20 pF of MIM decoupling each inside. VREFP also biases the input PMOS wells, so it must be up before signals are applied |
| IREF | in | 10 uA at 27 C into the pin, proportional to absolute temperature (10 uA x T / 300.15 K) |
| CODE5..CODE0 | in | bias code, static CMOS; the power-on code is 32 |
| PH1, PH1E, PHR, PH2, PHA | in | clock phases, see below |
| VDD, VSS | supply | 1.8 V nominal |

## Timing

The stage runs on a 50 ns period (20 MS/s). Each phase is a rail-to-rail signal. The
figures hold for phases with 150 ps edges through 100 ohm, the drive of every bench
(`benches/lib/phases.spice`). PH2's rise starts the transfer of the signal into the
integrating amplifier, so a slower PH2 edge lowers the gain and moves the HD3 null: with a
kit `sky130_fd_sc_hd__clkbuf_4` on each phase the gain at ss_cold falls below its 1.75
limit and the stored codes no longer lie at the null. The project's benches do not run a
slower drive. Times are in ns within one period; a phase that rises late in the period
stays high into the next one.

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

## Model

`model/viodeg_stage.sv` holds `viodeg_stage`, a real-number SystemVerilog model of the
stage for system simulation. Each rising edge of `clk` is one conversion:

```
v_s = v_in + n_s,                 n_s ~ N(0, sigma_n)
D   = +1 if v_s > 125 mV + e_hi, -1 if v_s < -125 mV + e_lo, else 0
x   = v_s - D x V_DAC
res = G (x + a2 x^2 + a3 x^3) + v_os
```

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | in | logic | one conversion at each rising edge |
| v_in | in | real | differential input at the sampling instant, in V |
| D | out | logic signed [1:0] | sub-ADC decision, +1, 0 or -1 |
| res | out | real | differential residue, in V |

The parameters are fitted at each corner by the model bench (`signoff sim
signoff/viodeg.toml model`) at the stored bias code. The table gives the values fitted in
the CI run of commit 45625e6, on the design before the cascode gate line had its own
source; the run of commit a0a79d5 fitted them again on the present design, and its values
are not copied here yet.

| Parameter | Unit | tt | ss_cold | ff_hot | Fitted to |
|---|---|---|---|---|---|
| G | V/V | 1.8938 | 1.9347 | 1.8606 | a cubic through a D = 0 sine of 0.26 V on the chain |
| a2 | 1/V | -2.1e-4 | 1.5e-4 | -2.2e-4 | the same cubic |
| a3 | 1/V^2 | 4.7e-3 | 3.0e-3 | 2.1e-3 | the same cubic |
| v_os | mV | 0.082 | 0.094 | 0.075 | the same cubic |
| V_DAC | V | 0.25019 | 0.25019 | 0.25045 | whole-stage conversions at +-0.2, +-0.3 and +-0.4 V |
| e_hi | mV | 4.75 | 4.25 | 5.25 | the worst of three seeded mismatch runs of the comparator bench |
| e_lo | mV | 4.25 | 4.25 | 4.25 | the same runs |
| sigma_n | uVrms | 157 | 143 | 191 | the noise bench's input-referred estimate |
| seed | | 1 | 1 | 1 | an integer that fixes the noise sequence |

n_s is drawn by the Box-Muller method from two uniform numbers of `$random` on the
model's own seed, so one seed always repeats one run. Without mismatch the thresholds lie
at 124.25 mV (tt), 124.75 mV (ss_cold) and 124.25 mV (ff_hot) and their mirror images.

`model/viodeg_stage_tb.sv` holds two testbenches, which need Icarus Verilog 13
(`iverilog -g2012`). `viodeg_stage_tb` converts the inputs of a file, one number a line,
and writes `v_in D res` for each conversion to another file (`vvp ... +in=FILE
+out=FILE`, parameters set with `iverilog -P`). The model bench drives the model through
it. `viodeg_stage_check` is the self-checking run of `make model`, which compares
noiseless conversions with values worked out from the equations and checks the spread,
mean and seed of the noise.

The model's SNDR in front of an ideal 9-bit backend that rebuilds D x 250 mV plus the
quantised residue divided by G is 60.4 dB at ss_cold in that run. The model is a cubic, so its HD3 is
right near the full-scale residue and not at small amplitudes where a fifth-order term is
large (see Design failures, Model).

## Use

You need ngspice, xschem, Magic, Icarus Verilog 13 (`iverilog` and `vvp`), KLayout's Python
module in `$PYTHON_EXE` (for the layout picture), the SKY130 PDK under `$PDK_ROOT`,
Python 3 with pip, and `signoff`, the
project's sign-off tool, which judges every row of the specification from the project's
benches and the drawn amplifier's DRC, LVS and extraction. Its last line decides: only
`SIGNOFF PASS` is signed off. The Python packages (numpy, pytest and matplotlib) are
listed in `requirements.txt`, and `make sim` and `make test` install them with pip before
they run. Matplotlib keeps its cache in `build/matplotlib` unless `MPLCONFIGDIR` is set.

| Command | What it does |
|---|---|
| `make sim` | the whole stage on its ramp at tt, and `doc/figures/stage_ramp.png` |
| `make test` | netlists, layout, the measurement tests, the model's testbench, `signoff run` on `signoff/cdl_amp.toml` and `signoff/viodeg.toml`, and the open items |
| `make layout` | the amplifier's layout from `layout/cdl_amp.tcl`, in `build/layout/` |
| `make layout-png` | the layout picture, `doc/figures/cdl_amp_layout.png` |
| `make trim` | the bias code search at each corner, written to `trim/codes.spice` |
| `make model` | the model's self-checking testbench in Icarus Verilog |
| `make spectrum` | a 4096-point spectrum of the model at each corner, from the parameters of a model bench run (`MODEL_RUNS`), `results/model_spectrum.txt` and `doc/figures/model_spectrum.png` |
| `make sweep` | HD3 and HD2 against the code at every corner (`SWEEP_STEP=4` takes every fourth code and the stored code's neighbours), `results/sweep_*.csv` and `doc/figures/sweep.png` |
| `make temperature` | HD3 at each corner's stored code at 0, 27 and 70 C, `results/temperature.txt` |
| `make iref-tc` | HD3 at each stored code at 0 and 70 C with IREF = 10 uA x (T / 300.15 K) ^ `IREF_EXPONENT`, `results/iref_tc_*.txt` |
| `make trim-spread` | the code search on seeded mismatch samples at each corner and both ends of the temperature range (`SPREAD_SAMPLES`, `SPREAD_CORNERS`, `SPREAD_TEMPS`), `results/trim_spread.*` |
| `make cm-sweep` | HD3 against the input common mode at tt, `results/cm_sweep_tt.csv` |
| `make corners-extra` | untrimmed gain at 0 C and 70 C at every corner, `results/corners_extra.txt` |
| `make crossed` | the gain, hd, capture, offset and stage benches once at each crossed corner, `results/crossed_corners.txt` |
| `make floor` | the hd bench at a tenfold tighter tolerance |

The leaf schematics in `xschem/` are the source of the design: edit them in xschem, and
`make netlist` writes their netlists to `build/netlist/`. `.ci/run` installs what is
missing and runs `make test`.

## Sources

| Path | Content |
|---|---|
| `xschem/` | leaf cells (`sampler`, `strongarm`, `threshold_ladder`, `cdl_amp`, `bias_dac`), the source of every size, each with its reason beside the device |
| `layout/` | the amplifier's Magic script and the script of its picture |
| `spice/viodeg.spice` | the stage, which instantiates the leaves |
| `benches/` | ngspice testbenches; `benches/lib/` holds the phases, supplies, the chain with the comparators and the next stage's input network |
| `model/` | the stage's real-number SystemVerilog model and its testbenches |
| `python/` | measurement code (spectra, gain fit, reconstruction, settling, thresholds, code step), the model bench, the bias code search, the sweeps and records, and the datasheet's table |
| `trim/codes.spice` | the trimmed code of each corner, written by `make trim` |
| `signoff/` | the two sign-off configurations, the locked limits and the open items (`signoff/pending`) |
| `corners/crossed.toml` | the crossed corners, kept out of `signoff/` so that CI does not run them |
| `tests/` | measurement tests, and the planted faults in `tests/faults/` |
| `requirements.txt` | the Python packages |
| `doc/` | datasheet, design review, design failures, testbenches and their CPU time, figures |
| `results/` | recorded sweeps, spectra and crossed-corner runs |
