* Stage clock phases

* Each phase comes through 100 ohm with 150 ps edges. PULSE starts its edge at the
* nominal time, so every 50% crossing lands 75 ps after it.
.subckt phases PH1 PH1E PHR PH2 PHA PHN VSS
vph1 ph1_src VSS PULSE(0 {vdd} 0 150p 150p 22.35n 50n)
rph1 ph1_src PH1 100
vph1e ph1e_src VSS PULSE(0 {vdd} 0 150p 150p 21.85n 50n)
rph1e ph1e_src PH1E 100
vphr phr_src VSS PULSE(0 {vdd} 0 150p 150p 23.65n 50n)
rphr phr_src PHR 100
vph2 ph2_src VSS PULSE(0 {vdd} 24n 150p 150p 24.85n 50n)
rph2 ph2_src PH2 100
vpha pha_src VSS PULSE(0 {vdd} 0 150p 150p 39.85n 50n)
rpha pha_src PHA 100

* next stage tracks from 22.7 ns to the PH2 fall
vphn phn_src VSS PULSE(0 {vdd} 22.7n 150p 150p 26.15n 50n)
rphn phn_src PHN 100
.ends phases
