v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator threshold ladder} -440 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=VREFP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=THP}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=THN}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {6.2k unit for 10 uA, wide for matching} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R2
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l4 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 110 0 0 {name=l5 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R3
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l7 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 190 0 0 {name=l8 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -20 160 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R4
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l10 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R5
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l13 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 0 350 0 0 {name=l14 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} -20 320 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R6
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l16 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 0 430 0 0 {name=l17 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R7
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l19 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 0 510 0 0 {name=l20 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} -20 480 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R8
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l22 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 0 590 0 0 {name=l23 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} -20 560 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R9
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l25 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 0 670 0 0 {name=l26 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} -20 640 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R10
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l28 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} 0 750 0 0 {name=l29 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} -20 720 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R11
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l31 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 0 830 0 0 {name=l32 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} -20 800 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R12
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l34 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 0 910 0 0 {name=l35 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} -20 880 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R13
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l37 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 0 990 0 0 {name=l38 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} -20 960 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R14
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l40 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l41 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=R15
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l43 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l44 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R16
W=1
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l46 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l47 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {unit, matches R1} 30 1190 0 0 0.2 0.2 {}
T {tap decoupling} 360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 490 0 0 {name=l49 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 400 550 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {1.8 pF against common-mode kickback} 430 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 680 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 650 0 0 {name=l51 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} 400 710 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matches C1} 430 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 840 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 810 0 0 {name=l53 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 400 870 0 0 {name=l54 sig_type=std_logic lab=THN}
T {1 pF, holds THP - THN} 430 830 0 0 0.2 0.2 {}
T {estimated wire loads} 760 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 520 0 0 {name=CW1
m=1
value=10f}
C {devices/lab_pin.sym} 800 490 0 0 {name=l55 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 800 550 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {THP route to both comparators} 830 510 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 680 0 0 {name=CW2
m=1
value=10f}
C {devices/lab_pin.sym} 800 650 0 0 {name=l57 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} 800 710 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {THN route to both comparators} 830 670 0 0 0.2 0.2 {}
