* Viodeg stage on a ramp

.include $ROOT/spice/viodeg.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/next_stage.spice
.include $ROOT/trim/codes.spice

.param vcm=0.9
.param code={code_trimmed}

.include $ROOT/benches/lib/supplies.spice

* clocks and the stage with its load
xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xdut vinp vinn resp resn high low vrefp vrefn iref code0 code1 code2 code3 code4 code5
+ ph1 ph1e phr ph2 pha vdd 0 viodeg
xload resp resn phn phne vdd 0 next_stage

* Input: one warm-up period, then 64 conversions. A 52-point ramp, points 0.05 mV each
* side of both thresholds, and alternating +-0.4 V; each level changes 30 ns into the
* previous period with a 2 ns edge, through 50 ohm per side.
* Keep one warm-up period, because the first conversion from the DC operating point
* read 2.85 LSB wrong at ff_hot, the second 0.47 LSB.
.func ramp(k) {-0.49 + 0.98*k/51}
vinp vinp_src 0 PWL(
+ 0 {vcm+(ramp(0))/2}
+ 80n {vcm+(ramp(0))/2} 82n {vcm+(ramp(1))/2}
+ 130n {vcm+(ramp(1))/2} 132n {vcm+(ramp(2))/2}
+ 180n {vcm+(ramp(2))/2} 182n {vcm+(ramp(3))/2}
+ 230n {vcm+(ramp(3))/2} 232n {vcm+(ramp(4))/2}
+ 280n {vcm+(ramp(4))/2} 282n {vcm+(ramp(5))/2}
+ 330n {vcm+(ramp(5))/2} 332n {vcm+(ramp(6))/2}
+ 380n {vcm+(ramp(6))/2} 382n {vcm+(ramp(7))/2}
+ 430n {vcm+(ramp(7))/2} 432n {vcm+(ramp(8))/2}
+ 480n {vcm+(ramp(8))/2} 482n {vcm+(ramp(9))/2}
+ 530n {vcm+(ramp(9))/2} 532n {vcm+(ramp(10))/2}
+ 580n {vcm+(ramp(10))/2} 582n {vcm+(ramp(11))/2}
+ 630n {vcm+(ramp(11))/2} 632n {vcm+(ramp(12))/2}
+ 680n {vcm+(ramp(12))/2} 682n {vcm+(ramp(13))/2}
+ 730n {vcm+(ramp(13))/2} 732n {vcm+(ramp(14))/2}
+ 780n {vcm+(ramp(14))/2} 782n {vcm+(ramp(15))/2}
+ 830n {vcm+(ramp(15))/2} 832n {vcm+(ramp(16))/2}
+ 880n {vcm+(ramp(16))/2} 882n {vcm+(ramp(17))/2}
+ 930n {vcm+(ramp(17))/2} 932n {vcm+(ramp(18))/2}
+ 980n {vcm+(ramp(18))/2} 982n {vcm+(ramp(19))/2}
+ 1030n {vcm+(ramp(19))/2} 1032n {vcm+(ramp(20))/2}
+ 1080n {vcm+(ramp(20))/2} 1082n {vcm+(ramp(21))/2}
+ 1130n {vcm+(ramp(21))/2} 1132n {vcm+(ramp(22))/2}
+ 1180n {vcm+(ramp(22))/2} 1182n {vcm+(ramp(23))/2}
+ 1230n {vcm+(ramp(23))/2} 1232n {vcm+(ramp(24))/2}
+ 1280n {vcm+(ramp(24))/2} 1282n {vcm+(ramp(25))/2}
+ 1330n {vcm+(ramp(25))/2} 1332n {vcm+(ramp(26))/2}
+ 1380n {vcm+(ramp(26))/2} 1382n {vcm+(ramp(27))/2}
+ 1430n {vcm+(ramp(27))/2} 1432n {vcm+(ramp(28))/2}
+ 1480n {vcm+(ramp(28))/2} 1482n {vcm+(ramp(29))/2}
+ 1530n {vcm+(ramp(29))/2} 1532n {vcm+(ramp(30))/2}
+ 1580n {vcm+(ramp(30))/2} 1582n {vcm+(ramp(31))/2}
+ 1630n {vcm+(ramp(31))/2} 1632n {vcm+(ramp(32))/2}
+ 1680n {vcm+(ramp(32))/2} 1682n {vcm+(ramp(33))/2}
+ 1730n {vcm+(ramp(33))/2} 1732n {vcm+(ramp(34))/2}
+ 1780n {vcm+(ramp(34))/2} 1782n {vcm+(ramp(35))/2}
+ 1830n {vcm+(ramp(35))/2} 1832n {vcm+(ramp(36))/2}
+ 1880n {vcm+(ramp(36))/2} 1882n {vcm+(ramp(37))/2}
+ 1930n {vcm+(ramp(37))/2} 1932n {vcm+(ramp(38))/2}
+ 1980n {vcm+(ramp(38))/2} 1982n {vcm+(ramp(39))/2}
+ 2030n {vcm+(ramp(39))/2} 2032n {vcm+(ramp(40))/2}
+ 2080n {vcm+(ramp(40))/2} 2082n {vcm+(ramp(41))/2}
+ 2130n {vcm+(ramp(41))/2} 2132n {vcm+(ramp(42))/2}
+ 2180n {vcm+(ramp(42))/2} 2182n {vcm+(ramp(43))/2}
+ 2230n {vcm+(ramp(43))/2} 2232n {vcm+(ramp(44))/2}
+ 2280n {vcm+(ramp(44))/2} 2282n {vcm+(ramp(45))/2}
+ 2330n {vcm+(ramp(45))/2} 2332n {vcm+(ramp(46))/2}
+ 2380n {vcm+(ramp(46))/2} 2382n {vcm+(ramp(47))/2}
+ 2430n {vcm+(ramp(47))/2} 2432n {vcm+(ramp(48))/2}
+ 2480n {vcm+(ramp(48))/2} 2482n {vcm+(ramp(49))/2}
+ 2530n {vcm+(ramp(49))/2} 2532n {vcm+(ramp(50))/2}
+ 2580n {vcm+(ramp(50))/2} 2582n {vcm+(ramp(51))/2}
+ 2630n {vcm+(ramp(51))/2} 2632n {vcm+(0.12495)/2}
+ 2680n {vcm+(0.12495)/2} 2682n {vcm+(0.12505)/2}
+ 2730n {vcm+(0.12505)/2} 2732n {vcm+(-0.12495)/2}
+ 2780n {vcm+(-0.12495)/2} 2782n {vcm+(-0.12505)/2}
+ 2830n {vcm+(-0.12505)/2} 2832n {vcm+(0.4)/2}
+ 2880n {vcm+(0.4)/2} 2882n {vcm+(-0.4)/2}
+ 2930n {vcm+(-0.4)/2} 2932n {vcm+(0.4)/2}
+ 2980n {vcm+(0.4)/2} 2982n {vcm+(-0.4)/2}
+ 3030n {vcm+(-0.4)/2} 3032n {vcm+(0.4)/2}
+ 3080n {vcm+(0.4)/2} 3082n {vcm+(-0.4)/2}
+ 3130n {vcm+(-0.4)/2} 3132n {vcm+(0.4)/2}
+ 3180n {vcm+(0.4)/2} 3182n {vcm+(-0.4)/2}
+ )
binn vinn_src 0 V = 2*vcm - v(vinp_src)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

.control
save v(vinp) v(vinn) v(resp) v(resn) v(high) v(low) v(vdd) v(refp_src) v(refn_src)
+ i(vvdd) i(vrefp) i(vrefn)
tran 0.1n 3250n 0 0.2n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)

* power from every supply and reference pin over the 64 conversions
let power = -v(vdd)*i(vvdd) - v(refp_src)*i(vrefp) - v(refn_src)*i(vrefn)
meas tran power_w avg power from=50n to=3250n

* sample each conversion: input at the sampling instant, residue 22 ns into PH2 and at its end
let count = 64
let vin_at = vector(64)
let early_at = vector(64)
let final_at = vector(64)
let high_at = vector(64)
let low_at = vector(64)
let k = 0
while k < count
  let t_sample = (k+1)*50n + 22n
  let t_early = (k+1)*50n + 46n
  let t_final = (k+1)*50n + 46.9n
  meas tran m_vin find vdiff_in at=$&t_sample
  meas tran m_early find vdiff_res at=$&t_early
  meas tran m_final find vdiff_res at=$&t_final
  meas tran m_high find v(high) at=$&t_final
  meas tran m_low find v(low) at=$&t_final
  let vin_at[k] = m_vin
  let early_at[k] = m_early
  let final_at[k] = m_final
  let high_at[k] = m_high
  let low_at[k] = m_low
  let k = k + 1
end
let supply = v(vdd)[0]
setplot new
let vin = tran1.vin_at
let res_early = tran1.early_at
let res_final = tran1.final_at
let high = tran1.high_at
let low = tran1.low_at
let vdd = vin*0 + tran1.supply
set wr_vecnames
set wr_singlescale
wrdata stage.txt vin res_early res_final high low vdd
setplot tran1
let power_mw = power_w*1e3
print power_mw
.endc
.end
