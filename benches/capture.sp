* Decision capture against a late comparator decision

.include $ROOT/benches/lib/phases.spice

vvdd vdd 0 {vdd}
vrefp refp_src 0 1.4
rrefp refp_src vrefp 25
vrefn refn_src 0 0.4
rrefn refn_src vrefn 25

* The comparator's own clock falls 6 ns after the PH2 rise, so its decision arrives
* late in PH2, as a decision on an input within microvolts of the threshold would.
* The input is 10 mV above the threshold in the first conversion and 1 mV above it
* in the second, so each late decision is high while the capture holds D = 0.
vph1late ph1late_src 0 PULSE({vdd} 0 29.925n 150p 150p 17.65n 50n)
rph1late ph1late_src ph1late 100
vcm cm_src 0 0.9
vstep step_src cm_src PWL(0 10m 47.925n 10m 48.075n 1m)
rinp step_src inp 1k
rinn cm_src inn 1k
rthp cm_src thp 1k
rthn cm_src thn 1k

* clocks and the comparator
xphases ph1 ph1e phr ph2 pha phn phne 0 phases
xcmp inp inn thp thn ph1late ph2 high vdd 0 strongarm

* load: the sampler's gating, as in the stage
vlow low_src 0 0
rlow low_src low 100
rvinp cm_src vinp 50
rvinn cm_src vinn 50
vvb vb_src 0 0.62
rvb vb_src vb 1k
xsampler vinp vinn topp topn vb vrefp vrefn high low ph1 ph1e ph2 vdd 0 sampler

.control
save v(high) v(xcmp.outl) v(xcmp.outr)
tran 10p 100n
let split = v(xcmp.outl) - v(xcmp.outr)

* capture just after the PH2 rise, latch state then and late in PH2, HIGH before PH1 rises
let changes = 0
let late_cases = 0
let k = 0
while k < 2
  let t_capture = k*50n + 24.2n
  let t_read = k*50n + 25n
  let t_late = k*50n + 40n
  let t_end = k*50n + 47.55n
  meas tran m_split_capture find split at=$&t_capture
  meas tran m_split_late find split at=$&t_late
  meas tran m_captured find v(high) at=$&t_read
  meas tran m_held find v(high) at=$&t_end
  let captured = m_captured gt 0.9
  let held = m_held gt 0.9
  let late_high = m_split_late lt 0
  let unresolved = abs(m_split_capture) lt 0.3
  let resolved_late = abs(m_split_late) gt 1.5
  let changes = changes + abs(held - captured)
  let late_cases = late_cases + unresolved*resolved_late*abs(late_high - captured)
  let k = k + 1
end
print changes late_cases
.endc
.end
