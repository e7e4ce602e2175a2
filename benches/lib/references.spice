* Stage references and bias current

vrefp refp_src 0 1.4
rrefp refp_src vrefp 25
vrefn refn_src 0 0.4
rrefn refn_src vrefn 25

* bandgap current, proportional to absolute temperature, drawn from VDD
biref vdd iref I = 10u*(temper+273.15)/300.15
rirefo vdd iref 50Meg
