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
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l33 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l34 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {1 unit} 1270 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -460 0 0 {name=M11
L=1.0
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
C {devices/lab_pin.sym} 1140 -490 0 1 {name=l37 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1100 -460 0 0 {name=l38 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 1140 -430 0 1 {name=l39 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 -460 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {passes the bias, long for low leakage} 1270 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -320 0 0 {name=M12
L=1.0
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
C {devices/lab_pin.sym} 1140 -290 0 1 {name=l41 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l42 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 1140 -350 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -320 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {gate to VDD when clear, low leakage} 1270 -330 0 0 0.2 0.2 {}
T {bit 1} 1640 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -600 0 0 {name=M20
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
C {devices/lab_pin.sym} 1700 -570 0 1 {name=l45 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l46 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {2 units} 1830 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -460 0 0 {name=M21
L=1.0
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
C {devices/lab_pin.sym} 1700 -490 0 1 {name=l49 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1660 -460 0 0 {name=l50 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l51 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {passes the bias, long for low leakage} 1830 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -320 0 0 {name=M22
L=1.0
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
C {devices/lab_pin.sym} 1700 -290 0 1 {name=l53 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l54 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 1700 -350 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {gate to VDD when clear, low leakage} 1830 -330 0 0 0.2 0.2 {}
T {bit 2} 2200 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -600 0 0 {name=M30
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
C {devices/lab_pin.sym} 2260 -570 0 1 {name=l57 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l58 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2260 -630 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {4 units} 2390 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -460 0 0 {name=M31
L=1.0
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
C {devices/lab_pin.sym} 2260 -490 0 1 {name=l61 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2220 -460 0 0 {name=l62 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 2260 -430 0 1 {name=l63 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2260 -460 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {passes the bias, long for low leakage} 2390 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -320 0 0 {name=M32
L=1.0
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
C {devices/lab_pin.sym} 2260 -290 0 1 {name=l65 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 2220 -320 0 0 {name=l66 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 2260 -350 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -320 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {gate to VDD when clear, low leakage} 2390 -330 0 0 0.2 0.2 {}
T {bit 3} 1080 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=M40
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
C {devices/lab_pin.sym} 1140 130 0 1 {name=l69 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l70 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {8 units} 1270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 240 0 0 {name=M41
L=1.0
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
C {devices/lab_pin.sym} 1140 210 0 1 {name=l73 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l74 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l75 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {passes the bias, long for low leakage} 1270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 380 0 0 {name=M42
L=1.0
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
C {devices/lab_pin.sym} 1140 410 0 1 {name=l77 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l78 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 380 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {gate to VDD when clear, low leakage} 1270 370 0 0 0.2 0.2 {}
T {bit 4} 1640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=M50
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
C {devices/lab_pin.sym} 1700 130 0 1 {name=l81 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l82 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {16 units} 1830 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=M51
L=1.0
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
C {devices/lab_pin.sym} 1700 210 0 1 {name=l85 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l86 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l87 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {passes the bias, long for low leakage} 1830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 380 0 0 {name=M52
L=1.0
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
C {devices/lab_pin.sym} 1700 410 0 1 {name=l89 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l90 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 380 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {gate to VDD when clear, low leakage} 1830 370 0 0 0.2 0.2 {}
T {bit 5} 2200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=M60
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
C {devices/lab_pin.sym} 2260 130 0 1 {name=l93 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l94 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 2260 70 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {32 units} 2390 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 240 0 0 {name=M61
L=1.0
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
C {devices/lab_pin.sym} 2260 210 0 1 {name=l97 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l98 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2260 270 0 1 {name=l99 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2260 240 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {passes the bias, long for low leakage} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 380 0 0 {name=M62
L=1.0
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
C {devices/lab_pin.sym} 2260 410 0 1 {name=l101 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l102 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2260 350 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 380 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {gate to VDD when clear, low leakage} 2390 370 0 0 0.2 0.2 {}
T {estimated wire loads} -40 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 100 0 0 {name=CW1
m=1
value=20f}
C {devices/lab_pin.sym} 0 70 0 0 {name=l105 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 0 130 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {pbias route along the unit gates} 30 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 100 0 0 {name=CW2
m=1
value=10f}
C {devices/lab_pin.sym} 120 70 0 0 {name=l107 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 120 130 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {sum node route} 150 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 100 0 0 {name=CW3
m=1
value=10f}
C {devices/lab_pin.sym} 240 70 0 0 {name=l109 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 240 130 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {IOUT route to the amplifier} 270 90 0 0 0.2 0.2 {}
