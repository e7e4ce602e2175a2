* D = 0 sine for a polynomial fit of the residue

* The deck sets vcm, code, amplitude and samples before including this. After four
* warm-up conversions, one cycle of the sine is sampled in samples conversions, a quarter
* step off zero so that no two inputs repeat.
.include $ROOT/benches/lib/amp_chain.spice

.param warm=4
binp vinp_src 0 V = vcm + 0.5*amplitude*sin(2*pi*(time - (warm*50n + 22n) + 12.5n)/(samples*50n))
binn vinn_src 0 V = 2*vcm - v(vinp_src)

.csparam samples={samples}
.csparam warm={warm}
.csparam stop_time={(warm + samples)*50n}

.control
save v(vinp) v(vinn) v(resp) v(resn)
tran 0.1n $&stop_time 0 0.2n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)
let count = samples
let vin_at = vector(count)
let res_at = vector(count)
let k = 0
while k < count
  let t_sample = (k+warm)*50n + 22n
  let t_final = (k+warm)*50n + 46.9n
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
wrdata fit_sine.txt vin res
.endc
