v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=REFP}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=REFN}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=PH1}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=VSS}
T {StrongARM comparator with decision capture} -440 -900 0 0 0.2 0.2 {}
T {PH1 inverted for the latch} -40 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M20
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {min, light PH1 load} 150 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=M21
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
C {devices/lab_pin.sym} 20 -490 0 1 {name=l5 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l6 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {min} 150 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=M22
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 20 -290 0 1 {name=l9 sig_type=std_logic lab=ph1_buf}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l10 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {taper x3.5} 150 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M23
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 20 -210 0 1 {name=l13 sig_type=std_logic lab=ph1_buf}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l14 sig_type=std_logic lab=ph1_b}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {taper x3.5} 150 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M24
L=0.15
W=8.0
nf=2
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
C {devices/lab_pin.sym} 20 -10 0 1 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l18 sig_type=std_logic lab=ph1_delay}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {fast tail turn-on} 150 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M25
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 sig_type=std_logic lab=ph1_delay}
C {devices/lab_pin.sym} 20 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {fast reset} 150 90 0 0 0.2 0.2 {}
T {PH2 for the capture} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M26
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 210 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {min, light PH2 load} 150 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M27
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
C {devices/lab_pin.sym} 20 350 0 1 {name=l29 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} -20 380 0 0 {name=l30 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 410 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {min} 150 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M28
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 550 0 1 {name=l33 sig_type=std_logic lab=ph2_buf}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 20 490 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {four TG gates} 150 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M29
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l37 sig_type=std_logic lab=ph2_buf}
C {devices/lab_pin.sym} -20 660 0 0 {name=l38 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 20 690 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {four TG gates} 150 650 0 0 0.2 0.2 {}
T {clock delayed until the sampler's input switches are off} -40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M52
L=0.5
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
C {devices/lab_pin.sym} 20 830 0 1 {name=l300 sig_type=std_logic lab=ph1_delay_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l301 sig_type=std_logic lab=ph1_buf}
C {devices/lab_pin.sym} 20 770 0 1 {name=l302 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {long, so the tail turns on only after the input switches are off} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=M53
L=0.5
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
C {devices/lab_pin.sym} 20 910 0 1 {name=l304 sig_type=std_logic lab=ph1_delay_b}
C {devices/lab_pin.sym} -20 940 0 0 {name=l305 sig_type=std_logic lab=ph1_buf}
C {devices/lab_pin.sym} 20 970 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 940 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {matches M52} 150 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M54
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 20 1110 0 1 {name=l308 sig_type=std_logic lab=ph1_delay}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l309 sig_type=std_logic lab=ph1_delay_b}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l310 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l311 sig_type=std_logic lab=VDD}
T {drives the clock inverter} 150 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=M55
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 20 1190 0 1 {name=l312 sig_type=std_logic lab=ph1_delay}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l313 sig_type=std_logic lab=ph1_delay_b}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {drives the clock inverter} 150 1210 0 0 0.2 0.2 {}
T {INP and REFN pull outl low for a high input} 520 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=M1
L=0.7
W=6.0
nf=2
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
C {devices/lab_pin.sym} 580 -630 0 1 {name=l41 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {area for 5 mV offset, long for low CM shift} 710 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -460 0 0 {name=M2
L=0.7
W=6.0
nf=2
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
C {devices/lab_pin.sym} 580 -490 0 1 {name=l45 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 540 -460 0 0 {name=l46 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {matches M1} 710 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -320 0 0 {name=M3
L=0.7
W=6.0
nf=2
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
C {devices/lab_pin.sym} 580 -350 0 1 {name=l49 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l50 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {equal to the signal pair} 710 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -180 0 0 {name=M4
L=0.7
W=6.0
nf=2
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
C {devices/lab_pin.sym} 580 -210 0 1 {name=l53 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l54 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matches M3} 710 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=M5
L=0.15
W=16.0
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
C {devices/lab_pin.sym} 580 -70 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 580 -10 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds tail low, less CM shift} 710 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=M6
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 580 70 0 1 {name=l61 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 540 100 0 0 {name=l62 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 580 130 0 1 {name=l63 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 580 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {regeneration} 710 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=M7
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 580 210 0 1 {name=l65 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 540 240 0 0 {name=l66 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 580 270 0 1 {name=l67 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 580 240 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {matches M6} 710 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 380 0 0 {name=M8
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 580 410 0 1 {name=l69 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 540 380 0 0 {name=l70 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 580 350 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 380 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {regeneration} 710 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 520 0 0 {name=M9
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 580 550 0 1 {name=l73 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 540 520 0 0 {name=l74 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 580 490 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 520 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {matches M8} 710 510 0 0 0.2 0.2 {}
T {reset while PH1 is high} 1080 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 0 {name=M10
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
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l77 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {outputs reset in under 1 ns} 1270 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -460 0 0 {name=M11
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
C {devices/lab_pin.sym} 1140 -430 0 1 {name=l81 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1100 -460 0 0 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1140 -490 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -460 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {matches M10} 1270 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -320 0 0 {name=M12
L=0.35
W=4.0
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
C {devices/lab_pin.sym} 1140 -290 0 1 {name=l85 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l86 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 1140 -350 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -320 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {holds xl at VDD while the tail falls, long for matching} 1270 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -180 0 0 {name=M13
L=0.35
W=4.0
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
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l89 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l90 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -180 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {matches M12} 1270 -190 0 0 0.2 0.2 {}
T {release xl and xr after the tail is on, so that they stay below VDD + 0.3 V} 520 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 800 0 0 {name=M18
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
C {devices/lab_pin.sym} 580 830 0 1 {name=l93 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 540 800 0 0 {name=l94 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 580 770 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 800 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {min delay stage} 710 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 940 0 0 {name=M19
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
C {devices/lab_pin.sym} 580 910 0 1 {name=l97 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 540 940 0 0 {name=l98 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 580 970 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 940 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {min delay stage} 710 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1080 0 0 {name=M38
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 580 1110 0 1 {name=l101 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l102 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 580 1050 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1080 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {sharp release of M12 and M13} 710 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1220 0 0 {name=M39
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 580 1190 0 1 {name=l105 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 540 1220 0 0 {name=l106 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 580 1250 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1220 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {sharp release of M12 and M13} 710 1210 0 0 0.2 0.2 {}
T {low threshold, so an unresolved latch reads 0} 1080 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -40 0 0 {name=M14
L=0.3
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
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l109 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l110 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {weak, trips near 0.5 V} 1270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l113 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l114 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {strong pull-down} 1270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 240 0 0 {name=M16
L=0.3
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
C {devices/lab_pin.sym} 1140 270 0 1 {name=l117 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l118 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {dummy, matches M14} 1270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 380 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l121 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l122 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 380 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {dummy, matches M15} 1270 370 0 0 0.2 0.2 {}
T {capture master, open while PH2 is low} 1640 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -600 0 0 {name=M30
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
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l125 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l126 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 1700 -570 0 1 {name=l127 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {min TG} 1830 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -460 0 0 {name=M31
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
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l129 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1660 -460 0 0 {name=l130 sig_type=std_logic lab=ph2_buf}
C {devices/lab_pin.sym} 1700 -490 0 1 {name=l131 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {min TG} 1830 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -320 0 0 {name=M32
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
C {devices/lab_pin.sym} 1700 -290 0 1 {name=l133 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l134 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1700 -350 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {min inverter} 1830 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -180 0 0 {name=M33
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
C {devices/lab_pin.sym} 1700 -210 0 1 {name=l137 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l138 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {min inverter} 1830 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -40 0 0 {name=M34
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
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l141 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1660 -40 0 0 {name=l142 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -40 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {weak keeper} 1830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=M35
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
C {devices/lab_pin.sym} 1700 70 0 1 {name=l145 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l146 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {weak keeper} 1830 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=M36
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
C {devices/lab_pin.sym} 1700 210 0 1 {name=l149 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l150 sig_type=std_logic lab=ph2_buf}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l151 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {min TG} 1830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 380 0 0 {name=M37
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
C {devices/lab_pin.sym} 1700 410 0 1 {name=l153 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l154 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l155 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1700 380 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {min TG} 1830 370 0 0 0.2 0.2 {}
T {capture slave, open while PH2 is high, cleared by PH1} 2200 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -600 0 0 {name=M40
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
C {devices/lab_pin.sym} 2260 -630 0 1 {name=l157 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l158 sig_type=std_logic lab=ph2_buf}
C {devices/lab_pin.sym} 2260 -570 0 1 {name=l159 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2260 -600 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {min TG} 2390 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -460 0 0 {name=M41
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
C {devices/lab_pin.sym} 2260 -430 0 1 {name=l161 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2220 -460 0 0 {name=l162 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 2260 -490 0 1 {name=l163 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2260 -460 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {min TG} 2390 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -320 0 0 {name=M42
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
C {devices/lab_pin.sym} 2260 -290 0 1 {name=l165 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 2220 -320 0 0 {name=l166 sig_type=std_logic lab=ph1_buf}
C {devices/lab_pin.sym} 2260 -350 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -320 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {NOR, series pull-up} 2390 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -180 0 0 {name=M43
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
C {devices/lab_pin.sym} 2260 -150 0 1 {name=l169 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2220 -180 0 0 {name=l170 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2260 -210 0 1 {name=l171 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 2260 -180 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {NOR, series pull-up} 2390 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -40 0 0 {name=M44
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
C {devices/lab_pin.sym} 2260 -70 0 1 {name=l173 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2220 -40 0 0 {name=l174 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2260 -10 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -40 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {min} 2390 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 100 0 0 {name=M45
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
C {devices/lab_pin.sym} 2260 70 0 1 {name=l177 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l178 sig_type=std_logic lab=ph1_buf}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {clear, min} 2390 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 240 0 0 {name=M46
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
C {devices/lab_pin.sym} 2260 270 0 1 {name=l181 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l182 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2260 210 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 240 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {min inverter} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 380 0 0 {name=M47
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
C {devices/lab_pin.sym} 2260 350 0 1 {name=l185 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l186 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2260 410 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 380 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {min inverter} 2390 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 520 0 0 {name=M48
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
C {devices/lab_pin.sym} 2260 490 0 1 {name=l189 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l190 sig_type=std_logic lab=ph2_b}
C {devices/lab_pin.sym} 2260 550 0 1 {name=l191 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2260 520 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {keeper TG} 2390 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 660 0 0 {name=M49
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
C {devices/lab_pin.sym} 2260 690 0 1 {name=l193 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l194 sig_type=std_logic lab=ph2_buf}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l195 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2260 660 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {keeper TG} 2390 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 800 0 0 {name=M50
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 2260 830 0 1 {name=l197 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l198 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {20 fF of gating and a pin} 2390 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 940 0 0 {name=M51
L=0.15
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
C {devices/lab_pin.sym} 2260 910 0 1 {name=l201 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2220 940 0 0 {name=l202 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 940 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {20 fF of gating and a pin} 2390 930 0 0 0.2 0.2 {}
T {estimated wire loads} 1080 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 660 0 0 {name=CW1
m=1
value=5f}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l205 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 690 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 660 0 0 {name=CW2
m=1
value=1f}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l207 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 1240 690 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1360 660 0 0 {name=CW3
m=1
value=1f}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l209 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1360 690 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1120 940 0 0 {name=CW4
m=1
value=2f}
C {devices/lab_pin.sym} 1120 910 0 0 {name=l211 sig_type=std_logic lab=ph2_buf}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 940 0 0 {name=CW5
m=1
value=2f}
C {devices/lab_pin.sym} 1240 910 0 0 {name=l213 sig_type=std_logic lab=ph1_buf}
C {devices/lab_pin.sym} 1240 970 0 0 {name=l214 sig_type=std_logic lab=VSS}
