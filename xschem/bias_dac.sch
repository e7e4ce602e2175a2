v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=CODE0}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=CODE1}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=CODE2}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=CODE3}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=CODE4}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=CODE5}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=IOUT}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=VSS}
T {Bias current DAC} -440 -900 0 0 0.2 0.2 {}
T {IREF in, NMOS copies} -40 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M1
L=8.0
W=2.0
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {8 units, strong inversion, long} 150 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=M2
L=8.0
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1 unit, IREF / 8 to the PMOS side} 150 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M3
L=8.0
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l9 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {half unit, cascode bias only} 150 -330 0 0 0.2 0.2 {}
T {PMOS mirror with low-voltage cascodes} 520 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=M4
L=8.0
W=0.84
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l13 sig_type=std_logic lab=diode_drain}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {8 units, long for output resistance} 710 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -460 0 0 {name=M5
L=0.5
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 -460 0 0 {name=l18 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 580 -490 0 1 {name=l19 sig_type=std_logic lab=diode_drain}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {low threshold, headroom at 0.8 V out} 710 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -320 0 0 {name=M6
L=4.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l21 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l22 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {narrow, about 0.7 V across the mirror} 710 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -180 0 0 {name=M7
L=0.5
W=40.0
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l25 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l26 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l27 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {8x M5, equal density at code 0} 710 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -40 0 0 {name=M8
L=8.0
W=0.84
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -10 0 1 {name=l29 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {64-unit pedestal} 710 -50 0 0 0.2 0.2 {}
T {dump load, a third of the amplifier's bias input} 520 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 0 {name=M70
L=0.15
W=1.06
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 130 0 1 {name=l33 sig_type=std_logic lab=dump_low}
C {devices/lab_pin.sym} 540 100 0 0 {name=l34 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 70 0 1 {name=l35 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {a third of the replica cascode: dump near IOUT's level} 710 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=M71
L=0.5
W=10.56
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 270 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 240 0 0 {name=l38 sig_type=std_logic lab=dump_low}
C {devices/lab_pin.sym} 580 210 0 1 {name=l39 sig_type=std_logic lab=dump_low}
C {devices/lab_pin.sym} 580 240 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {4 fingers of 2.64 um, a third of the replica input} 710 230 0 0 0.2 0.2 {}
T {Every unit gate stays on pbias at every code. Each bit steers its units' current to IOUT} 1080 -860 0 0 0.2 0.2 {}
T {or to the dump, so a code change moves no gate charge. The dump load holds the dump near} 1080 -835 0 0 0.2 0.2 {}
T {IOUT's level, so that the units' drains barely move when they are steered.} 1080 -810 0 0 0.2 0.2 {}
T {bit 0} 1080 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 0 {name=M10
L=8.0
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l41 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {1 unit, gates on pbias at every code} 1270 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -460 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -430 0 1 {name=l45 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 -460 0 0 {name=l46 sig_type=std_logic lab=out_gate0}
C {devices/lab_pin.sym} 1140 -490 0 1 {name=l47 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 1140 -460 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {to IOUT when set, minimum size, 3 mV drop} 1270 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -320 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -290 0 1 {name=l49 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l50 sig_type=std_logic lab=dump_gate0}
C {devices/lab_pin.sym} 1140 -350 0 1 {name=l51 sig_type=std_logic lab=unit0}
C {devices/lab_pin.sym} 1140 -320 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {to the dump when clear, as its IOUT switch} 1270 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -180 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l54 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l55 sig_type=std_logic lab=out_gate0}
C {devices/lab_pin.sym} 1140 -180 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {inverts the code bit for the IOUT switch} 1270 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -40 0 0 {name=M14
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l57 sig_type=std_logic lab=out_gate0}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l58 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 1270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l62 sig_type=std_logic lab=out_gate0}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l63 sig_type=std_logic lab=dump_gate0}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {drives the dump switch} 1270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 240 0 0 {name=M16
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l65 sig_type=std_logic lab=dump_gate0}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l66 sig_type=std_logic lab=out_gate0}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 1270 230 0 0 0.2 0.2 {}
T {bit 1} 1880 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -600 0 0 {name=M20
L=8.0
W=0.84
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -570 0 1 {name=l69 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 1900 -600 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1940 -630 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -600 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {2 units, gates on pbias at every code} 2070 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -460 0 0 {name=M21
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -430 0 1 {name=l73 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 -460 0 0 {name=l74 sig_type=std_logic lab=out_gate1}
C {devices/lab_pin.sym} 1940 -490 0 1 {name=l75 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 1940 -460 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {to IOUT when set, minimum size, 5 mV drop} 2070 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -320 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -290 0 1 {name=l77 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1900 -320 0 0 {name=l78 sig_type=std_logic lab=dump_gate1}
C {devices/lab_pin.sym} 1940 -350 0 1 {name=l79 sig_type=std_logic lab=unit1}
C {devices/lab_pin.sym} 1940 -320 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {to the dump when clear, as its IOUT switch} 2070 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -180 0 0 {name=M23
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -150 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l82 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 1940 -210 0 1 {name=l83 sig_type=std_logic lab=out_gate1}
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {inverts the code bit for the IOUT switch} 2070 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -40 0 0 {name=M24
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -10 0 1 {name=l85 sig_type=std_logic lab=out_gate1}
C {devices/lab_pin.sym} 1900 -40 0 0 {name=l86 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 1940 -70 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -40 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2070 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=M25
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 130 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l90 sig_type=std_logic lab=out_gate1}
C {devices/lab_pin.sym} 1940 70 0 1 {name=l91 sig_type=std_logic lab=dump_gate1}
C {devices/lab_pin.sym} 1940 100 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {drives the dump switch} 2070 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 240 0 0 {name=M26
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l93 sig_type=std_logic lab=dump_gate1}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l94 sig_type=std_logic lab=out_gate1}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2070 230 0 0 0.2 0.2 {}
T {bit 2} 2680 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -600 0 0 {name=M30
L=8.0
W=0.84
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -570 0 1 {name=l97 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 2700 -600 0 0 {name=l98 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2740 -630 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 -600 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {4 units, gates on pbias at every code} 2870 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -460 0 0 {name=M31
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -430 0 1 {name=l101 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2700 -460 0 0 {name=l102 sig_type=std_logic lab=out_gate2}
C {devices/lab_pin.sym} 2740 -490 0 1 {name=l103 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 2740 -460 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {to IOUT when set, minimum size, 10 mV drop} 2870 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -320 0 0 {name=M32
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -290 0 1 {name=l105 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2700 -320 0 0 {name=l106 sig_type=std_logic lab=dump_gate2}
C {devices/lab_pin.sym} 2740 -350 0 1 {name=l107 sig_type=std_logic lab=unit2}
C {devices/lab_pin.sym} 2740 -320 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {to the dump when clear, as its IOUT switch} 2870 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -180 0 0 {name=M33
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -150 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 -180 0 0 {name=l110 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 2740 -210 0 1 {name=l111 sig_type=std_logic lab=out_gate2}
C {devices/lab_pin.sym} 2740 -180 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {inverts the code bit for the IOUT switch} 2870 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -40 0 0 {name=M34
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -10 0 1 {name=l113 sig_type=std_logic lab=out_gate2}
C {devices/lab_pin.sym} 2700 -40 0 0 {name=l114 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 2740 -70 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 -40 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2870 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 100 0 0 {name=M35
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 130 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 100 0 0 {name=l118 sig_type=std_logic lab=out_gate2}
C {devices/lab_pin.sym} 2740 70 0 1 {name=l119 sig_type=std_logic lab=dump_gate2}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {drives the dump switch} 2870 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 240 0 0 {name=M36
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 270 0 1 {name=l121 sig_type=std_logic lab=dump_gate2}
C {devices/lab_pin.sym} 2700 240 0 0 {name=l122 sig_type=std_logic lab=out_gate2}
C {devices/lab_pin.sym} 2740 210 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 240 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2870 230 0 0 0.2 0.2 {}
T {bit 3} 1080 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 500 0 0 {name=M40
L=8.0
W=0.84
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 530 0 1 {name=l125 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 1100 500 0 0 {name=l126 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 500 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {8 units, gates on pbias at every code} 1270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 640 0 0 {name=M41
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 670 0 1 {name=l129 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l130 sig_type=std_logic lab=out_gate3}
C {devices/lab_pin.sym} 1140 610 0 1 {name=l131 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 1140 640 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {to IOUT when set, minimum size, 20 mV drop} 1270 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 780 0 0 {name=M42
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 810 0 1 {name=l133 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l134 sig_type=std_logic lab=dump_gate3}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l135 sig_type=std_logic lab=unit3}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {to the dump when clear, as its IOUT switch} 1270 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 920 0 0 {name=M43
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 950 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 920 0 0 {name=l138 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1140 890 0 1 {name=l139 sig_type=std_logic lab=out_gate3}
C {devices/lab_pin.sym} 1140 920 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {inverts the code bit for the IOUT switch} 1270 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1060 0 0 {name=M44
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1090 0 1 {name=l141 sig_type=std_logic lab=out_gate3}
C {devices/lab_pin.sym} 1100 1060 0 0 {name=l142 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 1060 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 1270 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M45
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l146 sig_type=std_logic lab=out_gate3}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=l147 sig_type=std_logic lab=dump_gate3}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {drives the dump switch} 1270 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1340 0 0 {name=M46
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=l149 sig_type=std_logic lab=dump_gate3}
C {devices/lab_pin.sym} 1100 1340 0 0 {name=l150 sig_type=std_logic lab=out_gate3}
C {devices/lab_pin.sym} 1140 1310 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 1340 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 1270 1330 0 0 0.2 0.2 {}
T {bit 4} 1880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 500 0 0 {name=M50
L=8.0
W=0.84
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 530 0 1 {name=l153 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l154 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 500 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {16 units, gates on pbias at every code} 2070 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 640 0 0 {name=M51
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l157 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l158 sig_type=std_logic lab=out_gate4}
C {devices/lab_pin.sym} 1940 610 0 1 {name=l159 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {to IOUT when set, twice the minimum, 20 mV drop} 2070 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 780 0 0 {name=M52
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l161 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l162 sig_type=std_logic lab=dump_gate4}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l163 sig_type=std_logic lab=unit4}
C {devices/lab_pin.sym} 1940 780 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {to the dump when clear, as its IOUT switch} 2070 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 920 0 0 {name=M53
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 950 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 920 0 0 {name=l166 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1940 890 0 1 {name=l167 sig_type=std_logic lab=out_gate4}
C {devices/lab_pin.sym} 1940 920 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {inverts the code bit for the IOUT switch} 2070 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1060 0 0 {name=M54
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1090 0 1 {name=l169 sig_type=std_logic lab=out_gate4}
C {devices/lab_pin.sym} 1900 1060 0 0 {name=l170 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 1060 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2070 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=M55
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l174 sig_type=std_logic lab=out_gate4}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l175 sig_type=std_logic lab=dump_gate4}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {drives the dump switch} 2070 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1340 0 0 {name=M56
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l177 sig_type=std_logic lab=dump_gate4}
C {devices/lab_pin.sym} 1900 1340 0 0 {name=l178 sig_type=std_logic lab=out_gate4}
C {devices/lab_pin.sym} 1940 1310 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 1340 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2070 1330 0 0 0.2 0.2 {}
T {bit 5} 2680 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 500 0 0 {name=M60
L=8.0
W=0.84
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 530 0 1 {name=l181 sig_type=std_logic lab=unit5}
C {devices/lab_pin.sym} 2700 500 0 0 {name=l182 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2740 470 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 500 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {32 units, gates on pbias at every code} 2870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 640 0 0 {name=M61
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 670 0 1 {name=l185 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2700 640 0 0 {name=l186 sig_type=std_logic lab=out_gate5}
C {devices/lab_pin.sym} 2740 610 0 1 {name=l187 sig_type=std_logic lab=unit5}
C {devices/lab_pin.sym} 2740 640 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {to IOUT when set, four times the minimum, 20 mV drop} 2870 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 780 0 0 {name=M62
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 810 0 1 {name=l189 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2700 780 0 0 {name=l190 sig_type=std_logic lab=dump_gate5}
C {devices/lab_pin.sym} 2740 750 0 1 {name=l191 sig_type=std_logic lab=unit5}
C {devices/lab_pin.sym} 2740 780 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {to the dump when clear, as its IOUT switch} 2870 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 920 0 0 {name=M63
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 950 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 920 0 0 {name=l194 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2740 890 0 1 {name=l195 sig_type=std_logic lab=out_gate5}
C {devices/lab_pin.sym} 2740 920 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {inverts the code bit for the IOUT switch} 2870 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1060 0 0 {name=M64
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 1090 0 1 {name=l197 sig_type=std_logic lab=out_gate5}
C {devices/lab_pin.sym} 2700 1060 0 0 {name=l198 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2740 1030 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 1060 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2870 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1200 0 0 {name=M65
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 1230 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 1200 0 0 {name=l202 sig_type=std_logic lab=out_gate5}
C {devices/lab_pin.sym} 2740 1170 0 1 {name=l203 sig_type=std_logic lab=dump_gate5}
C {devices/lab_pin.sym} 2740 1200 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {drives the dump switch} 2870 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1340 0 0 {name=M66
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 1370 0 1 {name=l205 sig_type=std_logic lab=dump_gate5}
C {devices/lab_pin.sym} 2700 1340 0 0 {name=l206 sig_type=std_logic lab=out_gate5}
C {devices/lab_pin.sym} 2740 1310 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 1340 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {twice the NMOS for equal edges} 2870 1330 0 0 0.2 0.2 {}
T {estimated wire loads} -40 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 460 0 0 {name=CW1
m=1
value=20f}
C {devices/lab_pin.sym} 0 430 0 0 {name=l209 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 0 490 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {pbias route along the unit gates} 30 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 460 0 0 {name=CW2
m=1
value=10f}
C {devices/lab_pin.sym} 120 430 0 0 {name=l211 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 120 490 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {sum node route} 150 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 460 0 0 {name=CW3
m=1
value=10f}
C {devices/lab_pin.sym} 240 430 0 0 {name=l213 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 240 490 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {IOUT route to the amplifier} 270 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CW4
m=1
value=10f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l215 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 0 630 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {dump route to its load} 30 590 0 0 0.2 0.2 {}
