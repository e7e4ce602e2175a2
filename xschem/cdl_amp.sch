v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDL residue amplifier} -600 -800 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -660 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -620 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -600 -580 0 0 {name=p4 lab=OUTN}
C {devices/opin.sym} -600 -540 0 0 {name=p5 lab=VB}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -600 -480 0 0 {name=p11 lab=VC}
C {devices/ipin.sym} -600 -460 0 0 {name=p7 lab=PHR}
C {devices/ipin.sym} -600 -420 0 0 {name=p8 lab=PHA}
C {devices/iopin.sym} -600 -380 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 -340 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MRP
W=16
L=0.15
nf=4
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
C {devices/lab_pin.sym} -180 -470 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l3 sig_type=std_logic lab=PHRB}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {output reset: recharges the next-stage load in 1.1 ns} -60 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -420 0 0 {name=CLP model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {C_L 0.14 pF} 220 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -420 0 0 {name=MLP
W=10
L=2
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
C {devices/lab_pin.sym} 620 -450 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MOS share of C_L, 0.16 pF off the MIM corner: holds untrimmed gain} 740 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -300 0 0 {name=MCP
W=4
L=0.15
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
C {devices/lab_pin.sym} -180 -330 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l15 sig_type=std_logic lab=PHAB}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode: small for low charge at freeze, lvt for IBIAS headroom} -60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MIP
W=40.0
L=0.5
nf=16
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
C {devices/lab_pin.sym} -180 -130 0 1 {name=l17 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l18 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l19 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input: IC about 0.3, L 0.5 for DIBL and gate area} -60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MSP
W=4
L=0.15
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
C {devices/lab_pin.sym} -180 70 0 1 {name=l23 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -180 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 100 0 0 {name=l25 sig_type=std_logic lab=PHRD}
C {devices/lab_pin.sym} -180 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {source reset: 2 mV drop at I_B} -60 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 320 0 0 {name=CDP1 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 290 0 0 {name=l29 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -200 350 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 320 0 0 {name=CDP2 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 290 0 0 {name=l31 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -120 350 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 320 0 0 {name=CDP3 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 290 0 0 {name=l33 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -40 350 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 320 0 0 {name=CDP4 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 290 0 0 {name=l35 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 40 350 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 320 0 0 {name=CDP5 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l37 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 120 350 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=CDP6 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 0 {name=l39 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 200 350 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 320 0 0 {name=CDP7 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l41 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 280 350 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 320 0 0 {name=CDP8 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 0 {name=l43 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 360 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 320 0 0 {name=CDP9 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 0 {name=l45 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 440 350 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 320 0 0 {name=CDP10 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 0 {name=l47 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 520 350 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=CDP11 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=l49 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 600 350 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 320 0 0 {name=CDP12 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 290 0 0 {name=l51 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 680 350 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {C_DEG 12 x 0.65 pF: sets gain, units for common centroid} -200 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MRN
W=16
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l53 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l55 sig_type=std_logic lab=PHRB}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -420 0 0 {name=CLN model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -450 0 0 {name=l57 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1600 -390 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -420 0 0 {name=MLN
W=10
L=2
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
C {devices/lab_pin.sym} 2020 -450 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -390 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MCN
W=4
L=0.15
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l66 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l67 sig_type=std_logic lab=PHAB}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MIN
W=40.0
L=0.5
nf=16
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
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l69 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l70 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l71 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MSN
W=4
L=0.15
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
C {devices/lab_pin.sym} 1220 70 0 1 {name=l75 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l77 sig_type=std_logic lab=PHRD}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=CDN1 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l81 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 320 0 0 {name=CDN2 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l83 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 320 0 0 {name=CDN3 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l85 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 320 0 0 {name=CDN4 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 290 0 0 {name=l87 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1440 350 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 320 0 0 {name=CDN5 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l89 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 320 0 0 {name=CDN6 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l91 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 320 0 0 {name=CDN7 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l93 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 320 0 0 {name=CDN8 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 290 0 0 {name=l95 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1760 350 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 320 0 0 {name=CDN9 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 290 0 0 {name=l97 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 320 0 0 {name=CDN10 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l99 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 320 0 0 {name=CDN11 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l101 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2000 350 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 320 0 0 {name=CDN12 model=cap_mim_m3_1 W=17.97 L=17.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 290 0 0 {name=l103 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {IBIAS runs through a diode-connected cascode into the replica input, and the gate} -560 540 0 0 0.25 0.25 {}
T {line's stack puts VC at the same level, so every input drain sits near VB. DIBL} -560 565 0 0 0.25 0.25 {}
T {then drops out of the replica ratio. The IBIAS and VC pins sit near 1.3 V.} -560 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MRC
W=3.17
L=0.15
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l105 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 630 0 1 {name=l106 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l107 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {replica cascode, scaled with the replica input} 340 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MRI
W=31.68
L=0.5
nf=12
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l109 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l110 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 180 800 0 0 {name=l111 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 220 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {replica input: 12 fingers of 2.64 um set the tt null near mid-code (code 29 in the stage)} 340 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MRS
W=3.17
L=0.15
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
C {devices/lab_pin.sym} 220 970 0 1 {name=l113 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {copies the source reset drop} 340 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=CB model=cap_mim_m3_1 W=22.21 L=22.21 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l117 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 900 730 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {VB decoupling 10 pF} 920 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 950 0 0 {name=CC model=cap_mim_m3_1 W=22.21 L=22.21 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 920 0 0 {name=l121 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 900 980 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {IBIAS decoupling 2 pF} 920 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1300 0 0 {name=MB1P
W=8.0
L=0.15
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
C {devices/lab_pin.sym} -180 1330 0 1 {name=l123 sig_type=std_logic lab=PHRB}
C {devices/lab_pin.sym} -180 1270 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 1300 0 0 {name=l125 sig_type=std_logic lab=PHR}
C {devices/lab_pin.sym} -180 1300 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1400 0 0 {name=MB1N
W=4.0
L=0.15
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
C {devices/lab_pin.sym} -180 1370 0 1 {name=l127 sig_type=std_logic lab=PHRB}
C {devices/lab_pin.sym} -180 1430 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 1400 0 0 {name=l129 sig_type=std_logic lab=PHR}
C {devices/lab_pin.sym} -180 1400 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {drives output resets} -60 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MB2P
W=4.0
L=0.15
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
C {devices/lab_pin.sym} 220 1330 0 1 {name=l131 sig_type=std_logic lab=PHRD}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l133 sig_type=std_logic lab=PHRB}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MB2N
W=2.0
L=0.15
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
C {devices/lab_pin.sym} 220 1370 0 1 {name=l135 sig_type=std_logic lab=PHRD}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l137 sig_type=std_logic lab=PHRB}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {drives source resets} 340 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MB3P
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 620 1330 0 1 {name=l139 sig_type=std_logic lab=PHAN}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l141 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MB3N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 620 1370 0 1 {name=l143 sig_type=std_logic lab=PHAN}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l145 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {PHA input} 740 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MB4P
W=2.0
L=0.15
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
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l147 sig_type=std_logic lab=PHAB}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l148 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l149 sig_type=std_logic lab=PHAN}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MB4N
W=1.0
L=0.15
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
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l151 sig_type=std_logic lab=PHAB}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l153 sig_type=std_logic lab=PHAN}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {cascode gates swing to the VC level} 1140 1330 0 0 0.25 0.25 {}
T {The cascode gate line has its own half-scale replica stack, fed with IOUTC of the bias DAC} 1460 540 0 0 0.25 0.25 {}
T {(half of IOUT at every code) and decoupled by CG. The line's charge at each PHA rise comes} 1460 565 0 0 0.25 0.25 {}
T {from CG and this stack, never from IBIAS, so VB carries no switching charge.} 1460 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=MGC
W=1.59
L=0.15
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
C {devices/lab_pin.sym} 1620 670 0 1 {name=l155 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l156 sig_type=std_logic lab=VC_MID}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l157 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {half of the replica cascode} 1740 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MGI
W=15.84
L=0.5
nf=6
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
C {devices/lab_pin.sym} 1620 870 0 1 {name=l159 sig_type=std_logic lab=VC_MID}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l160 sig_type=std_logic lab=VC_LOW}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l161 sig_type=std_logic lab=VC_MID}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {6 fingers of 2.64 um, half of the replica input} 1740 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MGS
W=1.59
L=0.15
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
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l163 sig_type=std_logic lab=VC_LOW}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {half of the replica's reset copy} 1740 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 950 0 0 {name=CG model=cap_mim_m3_1 W=22.21 L=22.21 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2100 920 0 0 {name=l167 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {cascode gate line decoupling 4 pF: 8 mV droop a conversion} 2120 940 0 0 0.25 0.25 {}
