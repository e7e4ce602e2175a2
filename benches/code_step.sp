* Viodeg stage through a bias code step

.include $ROOT/spice/viodeg.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/next_stage.spice
.include $ROOT/benches/lib/rails.spice
.include $ROOT/benches/lib/pins.spice

.param vcm=0.9

* clocks and the stage with its load
xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xdut vinp vinn resp resn high low vrefp vrefn iref code0 code1 code2 code3 code4 code5
+ ph1 ph1e phr ph2 pha vdd 0 viodeg
xload resp resn phn phne vdd 0 next_stage

* Step the code from 29 to 33 at the start of conversion 20, with 3 ns edges.
xcode code0 code1 code2 code3 code4 code5 0 code_step_pins from=29 to=33 at=1u edge=3n

* Input: -0.1 V and +0.1 V differential in turn, inside both thresholds so that every
* decision is zero; each level changes 30 ns into the previous period with a 2 ns edge,
* through 50 ohm per side.
vinp vinp_src 0 PULSE({vcm-0.05} {vcm+0.05} 30n 2n 2n 48n 100n)
vinn vinn_src 0 PULSE({vcm+0.05} {vcm-0.05} 30n 2n 2n 48n 100n)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

.control
save v(vinp) v(vinn) v(resp) v(resn) v(high) v(low) v(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 0.1n 2000n 0 0.2n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)
let supply = v(vdd)[0]

* sample each conversion: input at the sampling instant, code while amplifying, residue at its end
let count = 40
let vin_at = vector(40)
let res_at = vector(40)
let code_at = vector(40)
let high_at = vector(40)
let low_at = vector(40)
let k = 0
while k < count
  let t_sample = k*50n + 22n
  let t_amplify = k*50n + 30n
  let t_final = k*50n + 46.9n
  meas tran m_vin find vdiff_in at=$&t_sample
  meas tran m_res find vdiff_res at=$&t_final
  meas tran m_high find v(high) at=$&t_final
  meas tran m_low find v(low) at=$&t_final
  meas tran m_code0 find v(code0) at=$&t_amplify
  meas tran m_code1 find v(code1) at=$&t_amplify
  meas tran m_code2 find v(code2) at=$&t_amplify
  meas tran m_code3 find v(code3) at=$&t_amplify
  meas tran m_code4 find v(code4) at=$&t_amplify
  meas tran m_code5 find v(code5) at=$&t_amplify
  let vin_at[k] = m_vin
  let res_at[k] = m_res
  let high_at[k] = m_high
  let low_at[k] = m_low
  let level = supply/2
  let code_at[k] = (m_code0 gt level) + 2*(m_code1 gt level) + 4*(m_code2 gt level) + 8*(m_code3 gt level) + 16*(m_code4 gt level) + 32*(m_code5 gt level)
  let k = k + 1
end
setplot new
let vin = tran1.vin_at
let res = tran1.res_at
let code = tran1.code_at
let high = tran1.high_at
let low = tran1.low_at
let vdd = vin*0 + tran1.supply
set wr_vecnames
set wr_singlescale
wrdata code_step.txt vin res code high low vdd
.endc
.end
