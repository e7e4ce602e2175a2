* Residue against a VDD step

.include $ROOT/spice/viodeg.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/next_stage.spice
.include $ROOT/trim/codes.spice

.param vcm=0.9
.param code={code_trimmed}
.param vin_edge=0.35
.param supply_step=10m

* references and pins, with the deck's own VDD source in place of rails.spice
.include $ROOT/benches/lib/references.spice
.include $ROOT/benches/lib/pins.spice
xcode code0 code1 code2 code3 code4 code5 0 code_pins code={code}

* clocks and the stage with its load
xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xdut vinp vinn resp resn high low vrefp vrefn iref code0 code1 code2 code3 code4 code5
+ ph1 ph1e phr ph2 pha vdd 0 viodeg
xload resp resn phn phne vdd 0 next_stage

* Three regions of 17 conversions each, at 0, -0.35 and +0.35 V differential: five to
* settle, four at VDD 5 mV low, four at 5 mV high and four low again. Each input level
* changes 30 ns into the period before its first conversion, as in the stage ramp.
* Take the zero input first, because VB settles from its reset operating point over about
* 20 conversions, which moves a large residue but not one near zero.
vinp vinp_src 0 PWL(
+ 0 {vcm}
+ 830n {vcm} 832n {vcm-vin_edge/2}
+ 1680n {vcm-vin_edge/2} 1682n {vcm+vin_edge/2}
+ )
binn vinn_src 0 V = 2*vcm - v(vinp_src)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* Each supply step ramps over 10 ns from the start of a period, after the previous
* residue is read and well before the next sampling instant at 22.4 ns.
.param vdd_low={vdd - supply_step/2}
.param vdd_high={vdd + supply_step/2}
vvdd vdd 0 PWL(
+ 0 {vdd_low}
+ 450n {vdd_low} 460n {vdd_high} 650n {vdd_high} 660n {vdd_low}
+ 1300n {vdd_low} 1310n {vdd_high} 1500n {vdd_high} 1510n {vdd_low}
+ 2150n {vdd_low} 2160n {vdd_high} 2350n {vdd_high} 2360n {vdd_low}
+ )

* Run this deck at reltol=1e-4, because at the chain benches' 3e-4 the flipped
* conversions scatter by about 0.1 LSB from one to the next, as much as the row allows.
.option reltol=1e-4

.control
save v(vinp) v(vinn) v(resp) v(resn) v(high) v(low) v(vdd)
tran 0.1n 2550n 0 0.2n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)

* sample each conversion: input and VDD at the sampling instant, residue and decision at its end
let count = 51
let vin_at = vector(51)
let res_at = vector(51)
let high_at = vector(51)
let low_at = vector(51)
let supply_at = vector(51)
let region_at = vector(51)
let window_at = vector(51)
let k = 0
let region = 0
while region < 3
  let local = 0
  while local < 17
    let t_sample = k*50n + 22n
    let t_final = k*50n + 46.9n
    meas tran m_vin find vdiff_in at=$&t_sample
    meas tran m_supply find v(vdd) at=$&t_sample
    meas tran m_res find vdiff_res at=$&t_final
    meas tran m_high find v(high) at=$&t_final
    meas tran m_low find v(low) at=$&t_final
    let vin_at[k] = m_vin
    let supply_at[k] = m_supply
    let res_at[k] = m_res
    let high_at[k] = m_high
    let low_at[k] = m_low
    let region_at[k] = region
    let window_at[k] = (local ge 5) + (local ge 9) + (local ge 13)
    let k = k + 1
    let local = local + 1
  end
  let region = region + 1
end
setplot new
let vin = tran1.vin_at
let res = tran1.res_at
let high = tran1.high_at
let low = tran1.low_at
let supply = tran1.supply_at
let region = tran1.region_at
let window = tran1.window_at
set wr_vecnames
set wr_singlescale
wrdata supply_step.txt vin res high low supply region window
.endc
.end
