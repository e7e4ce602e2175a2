* Comparator thresholds with the ladder

.include $ROOT/benches/lib/phases.spice

vvdd vdd 0 {vdd}
vrefp refp_src 0 1.4
rrefp refp_src vrefp 25
vrefn refn_src 0 0.4
rrefn refn_src vrefn 25

* clocks, the sub-ADC and the sampler that its decisions drive, as in the stage
xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xladder vrefp vrefn thp thn 0 threshold_ladder
xcmphigh vinp vinn thp thn ph1 ph2 high vdd 0 strongarm
xcmplow vinn vinp thp thn ph1 ph2 low vdd 0 strongarm
xsampler vinp vinn topp topn vb vrefp vrefn high low ph1 ph1e ph2 vdd 0 sampler

* Hold VB from a source, because the amplifier is not on this bench. The sampler's
* input switches are off while the comparators evaluate.
vvb vb_src 0 0.62
rvb vb_src vb 1k

* Input levels come from the search below, one per conversion. Each is set 29 ns into the
* previous period through 1 ns of smoothing and reaches the pins through 50 ohm per side.
.param vcm=0.9
vlevel level_src 0 0
rlevel level_src level 1k
clevel level 0 1p
binp vinp_src 0 V = vcm + v(level)/2
binn vinn_src 0 V = vcm - v(level)/2
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* Search each window of +-span around its threshold on a grid of step. A bisection
* finds the two neighbouring levels that read apart. A rising staircase then starts
* run_in levels below them and ends run_in levels past its first reading above the
* threshold; it starts lower again if its first level already reads above. Only the
* staircase is measured, because the start-up and the decision history move a
* comparator's threshold by some tenths of a millivolt, which can mislead the
* bisection. search=0 runs each whole window as one staircase in place of the bisection.
.param threshold=125m
.param span=31m
.param step=0.5m
.param run_in=1
.param warm=0
.param search=1
.csparam threshold={threshold}
.csparam span={span}
.csparam step={step}
.csparam run_in={run_in}
.csparam warm={warm}
.csparam search={search}

.control
save v(vinp) v(vinn) v(high) v(low) v(vdd)

* size the run for the longest search
let grid = 2*floor(span/step + 0.5) + 1
let tests = ceil(log(grid + 1)/log(2))
let longest = warm + 2*(tests + grid + 2)
let stop_time = (longest + 1)*50n
let tested = vector(longest)
let high_at = vector(longest)
let low_at = vector(longest)
let stair_at = vector(longest)
let rows = 0

* start in the upper window, at the middle of its grid
let side = 0
let lower = -1
let upper = grid
let index = floor((lower + upper)/2)
let stair = 0
let seen_below = 0
let past = -1
if search eq 0
  let index = 0
  let stair = 1
end
let level = threshold - span + index*step
alter vlevel dc = $&level

let conversion = warm
let t_stop = conversion*50n + 29n
stop when time > $&t_stop
tran 0.1n $&stop_time 0 2n

let running = 1
while running
  * read the captured decisions of this conversion
  let last = length(v(high)) - 1
  let supply = v(vdd)[last]
  let high_now = v(high)[last]
  let low_now = v(low)[last]
  let tested[rows] = conversion
  let high_at[rows] = high_now
  let low_at[rows] = low_now
  let stair_at[rows] = stair
  let rows = rows + 1
  let below = high_now lt supply/2
  if side eq 1
    let below = low_now gt supply/2
  end
  let done = 0

  * narrow the bracket, and start the staircase once it is one step wide
  if stair eq 0
    if below
      let lower = index
    else
      let upper = index
    end
    let index = floor((lower + upper)/2)
    if upper - lower le 1
      let index = lower - run_in
      if index < 0
        let index = 0
      end
      let stair = 1
    end
  else
    * step the staircase, or start it two levels lower if it began above the threshold
    if below
      let seen_below = 1
      if past ge 0
        let past = past + 1
      end
    else
      if seen_below
        let past = past + 1
      else
        if index > 0
          let previous = rows - 1
          let stair_at[previous] = 0
          let index = index - 3
          if index < 0
            let index = -1
          end
        else
          let done = 1
        end
      end
    end
    let index = index + 1
    if search and past ge run_in
      let done = 1
    end
    if index > grid - 1
      let done = 1
    end
  end

  * move to the lower window after the upper one's staircase, then finish
  if done
    if side eq 1
      let running = 0
    else
      let side = 1
      let lower = -1
      let upper = grid
      let index = floor((lower + upper)/2)
      let stair = 0
      let seen_below = 0
      let past = -1
      if search eq 0
        let index = 0
        let stair = 1
      end
    end
  end

  if running
    let level = (1 - 2*side)*threshold - span + index*step
    alter vlevel dc = $&level
    let conversion = conversion + 1
    let t_stop = conversion*50n + 29n
    delete all
    stop when time > $&t_stop
    resume
  end
end

* measure each tested conversion's input at its sampling instant
let vdiff_in = v(vinp) - v(vinn)
let vin_row = vector(rows)
let high_row = vector(rows)
let low_row = vector(rows)
let stair_row = vector(rows)
let k = 0
while k < rows
  let t_sample = tested[k]*50n + 22n
  meas tran m_vin find vdiff_in at=$&t_sample
  let vin_row[k] = m_vin
  let high_row[k] = high_at[k]
  let low_row[k] = low_at[k]
  let stair_row[k] = stair_at[k]
  let k = k + 1
end
let supply = v(vdd)[0]
setplot new
let vin = tran1.vin_row
let high = tran1.high_row
let low = tran1.low_row
let staircase = tran1.stair_row
let vdd = vin*0 + tran1.supply
set wr_vecnames
set wr_singlescale
wrdata thresholds.txt vin high low staircase vdd
.endc
.end
