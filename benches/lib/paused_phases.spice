* Stage clock phases with pauses

* The phases of phases.spice, run as seven trains of whole periods. Between trains every
* phase rests at its reset level, which is also its level at each period boundary, so a
* pause of whole periods leaves the phase table in step. The deck sets start1 to start7
* (in seconds) and count1 to count7 (periods). Each train is a pulse source with a pulse
* count, so a paused clock sets no breakpoints and the solver can take long steps.
.subckt phase_train OUT VSS rest=0 active=1.8 delay=0 width=0
vrest r0 VSS {rest}
v1 r1 r0 PULSE(0 {active-rest} {start1+delay} 150p 150p {width} 50n {count1})
v2 r2 r1 PULSE(0 {active-rest} {start2+delay} 150p 150p {width} 50n {count2})
v3 r3 r2 PULSE(0 {active-rest} {start3+delay} 150p 150p {width} 50n {count3})
v4 r4 r3 PULSE(0 {active-rest} {start4+delay} 150p 150p {width} 50n {count4})
v5 r5 r4 PULSE(0 {active-rest} {start5+delay} 150p 150p {width} 50n {count5})
v6 r6 r5 PULSE(0 {active-rest} {start6+delay} 150p 150p {width} 50n {count6})
v7 OUT r6 PULSE(0 {active-rest} {start7+delay} 150p 150p {width} 50n {count7})
.ends phase_train

.subckt paused_phases PH1 PH1E PHR PH2 PHA PHN PHNE VSS
xph1e ph1e_src VSS phase_train rest={vdd} active=0 delay=21.925n width=18.65n
rph1e ph1e_src PH1E 100
xph1 ph1_src VSS phase_train rest={vdd} active=0 delay=22.425n width=25.05n
rph1 ph1_src PH1 100
xphr phr_src VSS phase_train rest={vdd} active=0 delay=23.725n width=23.75n
rphr phr_src PHR 100
xph2 ph2_src VSS phase_train rest=0 active={vdd} delay=23.925n width=23.15n
rph2 ph2_src PH2 100
xpha pha_src VSS phase_train rest={vdd} active=0 delay=39.925n width=7.55n
rpha pha_src PHA 100

* next stage
xphne phne_src VSS phase_train rest=0 active={vdd} delay=15.725n width=31.05n
rphne phne_src PHNE 100
xphn phn_src VSS phase_train rest=0 active={vdd} delay=22.625n width=24.65n
rphn phn_src PHN 100
.ends paused_phases
