* Stage clock phases

* Each phase comes through 100 ohm with 150 ps edges centred on its nominal time. The
* phases that are high at 0 ns start high, so the operating point is the reset state
* with the top plates tied to VB and the decision captures cleared.
.subckt phases PH1 PH1E PHR PH2 PHA PHN PHNE VSS
vph1e ph1e_src VSS PULSE({vdd} 0 21.925n 150p 150p 18.65n 50n)
rph1e ph1e_src PH1E 100
vph1 ph1_src VSS PULSE({vdd} 0 22.425n 150p 150p 25.05n 50n)
rph1 ph1_src PH1 100
vphr phr_src VSS PULSE({vdd} 0 23.725n 150p 150p 23.75n 50n)
rphr phr_src PHR 100
vph2 ph2_src VSS PULSE(0 {vdd} 23.925n 150p 150p 23.15n 50n)
rph2 ph2_src PH2 100
vpha pha_src VSS PULSE({vdd} 0 39.925n 150p 150p 7.55n 50n)
rpha pha_src PHA 100

* next stage, the same table 25 ns later: top plates tied from 15.8 ns to its sampling
* instant at 47.0 ns, bottom plates tracking from 22.7 ns to 47.5 ns
vphne phne_src VSS PULSE(0 {vdd} 15.725n 150p 150p 31.05n 50n)
rphne phne_src PHNE 100
vphn phn_src VSS PULSE(0 {vdd} 22.625n 150p 150p 24.65n 50n)
rphn phn_src PHN 100
.ends phases
