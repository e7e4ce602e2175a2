* Residue amplifier alone into the next stage's load

.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/next_stage.spice

.param vcm=0.9
.param level=0.22

vvdd vdd 0 {vdd}

* Feed IBIAS and VC with the bias DAC's two outputs at each corner's stored code (35, 55,
* 21), taken from a DC operating point of the bias_dac schematic into the extracted
* amplifier's replica and gate line stack at that corner, because this configuration holds
* the amplifier alone.
.param ibias_dc={corner_id == 0 ? 15.43u : (corner_id == 1 ? 16.66u : 15.22u)}
.param ivc_dc={corner_id == 0 ? 7.72u : (corner_id == 1 ? 8.34u : 7.60u)}
iibias vdd ibias {ibias_dc}
iivc vdd vc {ivc_dc}

xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xamp topp topn resp resn vb ibias vc phr pha vdd 0 cdl_amp
xload resp resn phn phne vdd 0 next_stage

* Sample on capacitors as in the sampler, 10 units of 9.8 x 9.8 um a side
xcp1 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp2 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp3 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp4 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp5 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp6 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp7 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp8 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp9 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcp10 topp bp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn1 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn2 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn3 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn4 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn5 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn6 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn7 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn8 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn9 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
xcn10 topn bn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1

* Tie the top plates to VB while PH1E is high, through switches of the sampler's size that
* PH1E drives directly (the sampler buffers it twice)
xmbp topp ph1e vb 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmbn topn ph1e vb 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* Drive the bottom plates with the input while PH1 is high and short them at vcm from its
* fall at 22.5 ns to its rise at 47.5 ns, through 100 ohm with 200 ps edges. The input
* alternates +-level after one conversion at zero, so the residue swings across its full
* range (about 1 Vpp-diff).
vbp bp_src 0 PWL(
+ 0 {vcm} 22.5n {vcm+(0)/2} 22.7n {vcm+(0)/2} 47.5n {vcm+(0)/2}
+ 47.7n {vcm+(level)/2} 72.5n {vcm+(level)/2} 72.7n {vcm+(0)/2} 97.5n {vcm+(0)/2}
+ 97.7n {vcm+(-level)/2} 122.5n {vcm+(-level)/2} 122.7n {vcm+(0)/2} 147.5n {vcm+(0)/2}
+ 147.7n {vcm+(level)/2} 172.5n {vcm+(level)/2} 172.7n {vcm+(0)/2} 197.5n {vcm+(0)/2}
+ 197.7n {vcm+(-level)/2} 222.5n {vcm+(-level)/2} 222.7n {vcm+(0)/2} 247.5n {vcm+(0)/2}
+ 247.7n {vcm+(level)/2} 272.5n {vcm+(level)/2} 272.7n {vcm+(0)/2} 297.5n {vcm+(0)/2}
+ 297.7n {vcm+(-level)/2} 322.5n {vcm+(-level)/2} 322.7n {vcm+(0)/2} 347.5n {vcm+(0)/2}
+ 347.7n {vcm+(level)/2} 372.5n {vcm+(level)/2} 372.7n {vcm+(0)/2} 397.5n {vcm+(0)/2}
+ 397.7n {vcm+(-level)/2} 422.5n {vcm+(-level)/2} 422.7n {vcm+(0)/2} 447.5n {vcm+(0)/2}
+ 447.7n {vcm+(level)/2}
+ )
vbn bn_src 0 PWL(
+ 0 {vcm} 22.5n {vcm-(0)/2} 22.7n {vcm-(0)/2} 47.5n {vcm-(0)/2}
+ 47.7n {vcm-(level)/2} 72.5n {vcm-(level)/2} 72.7n {vcm-(0)/2} 97.5n {vcm-(0)/2}
+ 97.7n {vcm-(-level)/2} 122.5n {vcm-(-level)/2} 122.7n {vcm-(0)/2} 147.5n {vcm-(0)/2}
+ 147.7n {vcm-(level)/2} 172.5n {vcm-(level)/2} 172.7n {vcm-(0)/2} 197.5n {vcm-(0)/2}
+ 197.7n {vcm-(-level)/2} 222.5n {vcm-(-level)/2} 222.7n {vcm-(0)/2} 247.5n {vcm-(0)/2}
+ 247.7n {vcm-(level)/2} 272.5n {vcm-(level)/2} 272.7n {vcm-(0)/2} 297.5n {vcm-(0)/2}
+ 297.7n {vcm-(-level)/2} 322.5n {vcm-(-level)/2} 322.7n {vcm-(0)/2} 347.5n {vcm-(0)/2}
+ 347.7n {vcm-(level)/2} 372.5n {vcm-(level)/2} 372.7n {vcm-(0)/2} 397.5n {vcm-(0)/2}
+ 397.7n {vcm-(-level)/2} 422.5n {vcm-(-level)/2} 422.7n {vcm-(0)/2} 447.5n {vcm-(0)/2}
+ 447.7n {vcm-(level)/2}
+ )
rbp bp_src bp 100
rbn bn_src bn 100

.control
save v(resp) v(resn)
tran 0.05n 450n
let vdiff_res = v(resp) - v(resn)

* Sample the residue 22 ns after the resets release (23.8 ns) and at the end of the hold
let count = 8
let early_at = vector(8)
let final_at = vector(8)
let k = 0
while k < count
  let t_early = (k+1)*50n + 46n
  let t_final = (k+1)*50n + 46.9n
  meas tran m_early find vdiff_res at=$&t_early
  meas tran m_final find vdiff_res at=$&t_final
  let early_at[k] = m_early
  let final_at[k] = m_final
  let k = k + 1
end
setplot new
let res_early = tran1.early_at
let res_final = tran1.final_at
set wr_vecnames
set wr_singlescale
wrdata amp.txt res_early res_final
.endc
.end
