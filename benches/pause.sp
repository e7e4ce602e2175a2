* Viodeg stage through pauses of its clock

.include $ROOT/spice/viodeg.spice
.include $ROOT/benches/lib/paused_phases.spice
.include $ROOT/benches/lib/next_stage.spice
.include $ROOT/trim/codes.spice

.param vcm=0.9
.param code={code_trimmed}

.include $ROOT/benches/lib/supplies.spice

* Runs of conversions and the pauses between them: 2 us and 10 us at each input level.
* The first run is the warm-up from the reset operating point.
.param count1=6 count2=4 count3=5 count4=4 count5=5 count6=4 count7=2
.param short_pause=2u long_pause=10u
.param start1=0
.param start2={start1 + count1*50n + short_pause}
.param start3={start2 + count2*50n + long_pause}
.param start4={start3 + count3*50n + short_pause}
.param start5={start4 + count4*50n + long_pause}
.param start6={start5 + count5*50n + short_pause}
.param start7={start6 + count6*50n + long_pause}
.param stop={start7 + count7*50n}

* Input levels: +0.45 V (D = +1) through the first two pauses, 0.1 V (D = 0) through the
* next two and -0.45 V (D = -1) through the last two. Each change comes 30 ns into the
* first conversion after a long pause, after its sampling instant, so that four
* conversions at the new level come before the next pause.
.param level1=0.45 level2=0.1 level3=-0.45
.param change2={start3 + 30n} change3={start5 + 30n}
vinp vinp_src 0 PWL(0 {vcm+level1/2} {change2} {vcm+level1/2} {change2+2n} {vcm+level2/2}
+ {change3} {vcm+level2/2} {change3+2n} {vcm+level3/2})
binn vinn_src 0 V = 2*vcm - v(vinp_src)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* clocks and the stage with its load
xphases ph1 ph1e phr ph2 pha phn phne 0 paused_phases
xdut vinp vinn resp resn high low vrefp vrefn iref code0 code1 code2 code3 code4 code5
+ ph1 ph1e phr ph2 pha vdd 0 viodeg
xload resp resn phn phne vdd 0 next_stage

* Run this deck at reltol=1e-4, because at the chain benches' 3e-4 conversions of one
* input scatter by up to 0.2 LSB from one to the next.
.option reltol=1e-4

* carry the schedule into the control section
.csparam start1={start1}
.csparam start2={start2}
.csparam start3={start3}
.csparam start4={start4}
.csparam start5={start5}
.csparam start6={start6}
.csparam start7={start7}
.csparam count1={count1}
.csparam count2={count2}
.csparam count3={count3}
.csparam count4={count4}
.csparam count5={count5}
.csparam count6={count6}
.csparam count7={count7}
.csparam stop_time={stop}

.control
save v(vinp) v(vinn) v(resp) v(resn) v(high) v(low) v(vdd)

* Limit the step to 1 ns, five times the chain benches' limit, so that the paused clock
* passes in fewer points. A 10 ns limit read the first conversion after a 10 us pause
* 1.1 LSB wrong at tt, and 0.5 ns read it within 0.01 LSB of 1 ns.
tran 1n $&stop_time 0 1n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)
let supply = v(vdd)[0]

* read the schedule
let starts = vector(7)
let counts = vector(7)
let starts[0] = start1
let starts[1] = start2
let starts[2] = start3
let starts[3] = start4
let starts[4] = start5
let starts[5] = start6
let starts[6] = start7
let counts[0] = count1
let counts[1] = count2
let counts[2] = count3
let counts[3] = count4
let counts[4] = count5
let counts[5] = count6
let counts[6] = count7

* sample each conversion: input at the sampling instant, residue at the end of PH2, and
* the pause before it (0 inside a run)
let count = counts[0] + counts[1] + counts[2] + counts[3] + counts[4] + counts[5] + counts[6]
let vin_at = vector(count)
let res_at = vector(count)
let high_at = vector(count)
let low_at = vector(count)
let pause_at = vector(count)
let k = 0
let run = 0
while run < 7
  let j = 0
  while j < counts[run]
    let t_sample = starts[run] + j*50n + 22n
    let t_final = starts[run] + j*50n + 46.9n
    meas tran m_vin find vdiff_in at=$&t_sample
    meas tran m_res find vdiff_res at=$&t_final
    meas tran m_high find v(high) at=$&t_final
    meas tran m_low find v(low) at=$&t_final
    let vin_at[k] = m_vin
    let res_at[k] = m_res
    let high_at[k] = m_high
    let low_at[k] = m_low
    let pause_at[k] = 0
    if j = 0
      if run > 0
        let pause_at[k] = starts[run] - starts[run-1] - counts[run-1]*50n
      end
    end
    let k = k + 1
    let j = j + 1
  end
  let run = run + 1
end
setplot new
let vin = tran1.vin_at
let res = tran1.res_at
let high = tran1.high_at
let low = tran1.low_at
let pause = tran1.pause_at
let vdd = vin*0 + tran1.supply
set wr_vecnames
set wr_singlescale
wrdata pause.txt vin res high low pause vdd
.endc
.end
