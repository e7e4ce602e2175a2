* Next stage input network

* Half-scale copy of the sampler that follows the residue, run on the stage's own phase
* table 25 ns later: 0.8 pF per side, bottom plates on the residue while it tracks (PHN)
* and shorted otherwise, top plates tied to its own bias (PHNE) from 15.8 ns, after its
* integration has ended, to its sampling instant at 47.0 ns. The top plates are clear
* before the bottom plates meet the residue, so the output reset only has to restore
* common-mode charge between 22.7 ns and 23.8 ns.
.subckt next_stage RESP RESN PHN PHNE VDD VSS

* phase buffers
xbuf1p phnb PHN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbuf1n phnb PHN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbuf2p phnd phnb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xbuf2n phnd phnb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* input switches
xtgpn RESP phnd bp VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xtgpp RESP phnb bp VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xtgnn RESN phnd bn VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xtgnp RESN phnb bn VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* sampling capacitors, 4 units of 0.2 pF per side
xcp1 tp bp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcp2 tp bp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcp3 tp bp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcp4 tp bp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcn1 tn bn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcn2 tn bn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcn3 tn bn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcn4 tn bn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* top plates to the bias
xtopp tp PHNE vbn VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtopn tn PHNE vbn VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* bottom plates shorted while amplifying
xshn bp phnb bn VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xshp bp phnd bn VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* its amplifier's gates, half scale
xgp tp VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xgn tn VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* its replica bias: 3 kohm and 10 pF
vbn vbn_src VSS 0.4
rbn vbn_src vbn 3k
xcbn vbn VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=8 m=8
.ends next_stage
