* Sampler, sub-ADC, amplifier and bias with the DAC decisions held at zero

.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/next_stage.spice
.include $ROOT/benches/lib/supplies.spice

vdec dec_src 0 0
rhigh dec_src high 100
rlow dec_src low 100

xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xsampler vinp vinn topp topn vb vrefp vrefn high low ph1 ph1e ph2 vdd 0 sampler

* Connect the comparators and ladder as in the stage, so that their kickback reaches the
* sampler. Their decisions go to their own nodes, because the sine crosses the thresholds.
xladder vrefp vrefn thp thn 0 threshold_ladder
xcmphigh vinp vinn thp thn ph1 ph2 cmp_high vdd 0 strongarm
xcmplow vinn vinp thp thn ph1 ph2 cmp_low vdd 0 strongarm

xamp topp topn resp resn vb ibias vc phr pha vdd 0 cdl_amp
xbias iref code0 code1 code2 code3 code4 code5 ibias vc vdd 0 bias_dac
xload resp resn phn phne vdd 0 next_stage

* input through 50 ohm per side from vinp_src and vinn_src
rinp vinp_src vinp 50
rinn vinn_src vinn 50
