* Input-referred offset of the sampler and amplifier

.include $ROOT/trim/codes.spice
.param vcm=0.9
.param code={code_trimmed}
.include $ROOT/benches/lib/amp_chain.spice

* Input: warm-up and two conversions at zero, then +0.1 V for the gain. The offset is a
* few millivolts, so the gain of one conversion is close enough to refer it to the input.
vinp vinp_src 0 PWL(0 {vcm} 130n {vcm} 132n {vcm+0.05})
binn vinn_src 0 V = 2*vcm - v(vinp_src)

.control
save v(vinp) v(vinn) v(resp) v(resn)
tran 0.1n 200n 0 0.2n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)
let vin_at = vector(3)
let res_at = vector(3)
let k = 0
while k < 3
  let t_sample = (k+1)*50n + 22n
  let t_final = (k+1)*50n + 46.9n
  meas tran m_vin find vdiff_in at=$&t_sample
  meas tran m_res find vdiff_res at=$&t_final
  let vin_at[k] = m_vin
  let res_at[k] = m_res
  let k = k + 1
end
setplot new
let vin = tran1.vin_at
let res = tran1.res_at
set wr_vecnames
set wr_singlescale
wrdata offset.txt vin res
.endc
.end
