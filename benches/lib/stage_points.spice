* Viodeg stage at a list of input levels

* The deck sets vcm, code and points and draws vinp_src before including this: four
* warm-up periods at the first level, then one level per conversion.
.include $ROOT/spice/viodeg.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/next_stage.spice
.include $ROOT/benches/lib/supplies.spice

* clocks and the stage with its load
xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xdut vinp vinn resp resn high low vrefp vrefn iref code0 code1 code2 code3 code4 code5
+ ph1 ph1e phr ph2 pha vdd 0 viodeg
xload resp resn phn phne vdd 0 next_stage

* differential input through 50 ohm per side
binn vinn_src 0 V = 2*vcm - v(vinp_src)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

.csparam points={points}
.csparam stop_time={(points + 4)*50n}

.control
save v(vinp) v(vinn) v(resp) v(resn) v(high) v(low) v(vdd)
tran 0.1n $&stop_time 0 0.2n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)

* sample each conversion: input at the sampling instant, residue and decisions at its end
let count = points
let vin_at = vector(count)
let res_at = vector(count)
let high_at = vector(count)
let low_at = vector(count)
let k = 0
while k < count
  let t_sample = (k+4)*50n + 22n
  let t_final = (k+4)*50n + 46.9n
  meas tran m_vin find vdiff_in at=$&t_sample
  meas tran m_res find vdiff_res at=$&t_final
  meas tran m_high find v(high) at=$&t_final
  meas tran m_low find v(low) at=$&t_final
  let vin_at[k] = m_vin
  let res_at[k] = m_res
  let high_at[k] = m_high
  let low_at[k] = m_low
  let k = k + 1
end
let supply = v(vdd)[0]
setplot new
let vin = tran1.vin_at
let res = tran1.res_at
let high = tran1.high_at
let low = tran1.low_at
let vdd = vin*0 + tran1.supply
set wr_vecnames
set wr_singlescale
wrdata points.txt vin res high low vdd
.endc
