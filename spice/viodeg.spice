* Viodeg first pipeline stage

.subckt viodeg VINP VINN RESP RESN HIGH LOW VREFP VREFN IREF
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PH1 PH1E PHR PH2 PHA VDD VSS

* sampling network and sub-DAC
xsampler VINP VINN TOPP TOPN VB VREFP VREFN HIGH LOW PH1 PH1E PH2 VDD VSS sampler

* sub-ADC
xladder VREFP VREFN THP THN VSS threshold_ladder
xcmphigh VINP VINN THP THN PH1 PH2 HIGH VDD VSS strongarm
xcmplow VINN VINP THP THN PH1 PH2 LOW VDD VSS strongarm

* residue amplifier and its bias
xamp TOPP TOPN RESP RESN VB IBIAS VC PHR PHA VDD VSS cdl_amp
xbias IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 IBIAS VC VDD VSS bias_dac
.ends viodeg
