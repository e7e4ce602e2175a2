* Residue distortion testbench

* Sampler, comparators and ladder, amplifier, bias DAC and the next stage's input
* network, with the DAC decisions held at zero.
.include $ROOT/benches/lib/amp_chain.spice

* The deck sets vcm, cm_step, code, cycles and samples before including this. cm_step
* alternates the input common mode by +-cm_step from one conversion to the next.
.param dc_level=0.25
.param warm=1
.csparam samples={samples}
.csparam warm={warm}

* carry the cycle count into the record, so that the spectrum is read at the right bins
vcycles cycle_count 0 {cycles}

* Input: a square of +-dc level that changes 30 ns into each period, then a sine of
* cycles in samples conversions whose zero crossing is the first recorded sample. The
* control section sets the two levels between the passes, through 1 ns of smoothing.
vsquare square 0 PULSE(-1 1 30n 2n 2n 48n 100n)
vdc dc_src 0 {dc_level}
rdc dc_src dc 1k
cdc dc 0 1p
vamplitude amplitude_src 0 0
ramplitude amplitude_src amplitude 1k
camplitude amplitude 0 1p
.param t_first={(5 + warm)*50n + 22n}
binp vinp_src 0 V = vcm + cm_step*v(square) + 0.5*(v(dc)*v(square) + v(amplitude)*sin(2*pi*cycles/samples*(time - t_first)/50n))
binn vinn_src 0 V = vcm + cm_step*v(square) - 0.5*(v(dc)*v(square) + v(amplitude)*sin(2*pi*cycles/samples*(time - t_first)/50n))

.control
save v(vinp) v(vinn) v(resp) v(resn) v(topp) v(topn) v(vb) v(cycle_count)

* size the run for five conversions of the square, the sine's warm-up and the record
let first = 5 + warm
let stop_time = (first + samples)*50n

* set the amplitude for a 1.00 Vpp-diff residue from conversions 3 and 4, at +-0.25 V
stop when time > 247n
tran 0.1n $&stop_time 0 0.2n
let vdiff_res = v(resp) - v(resn)
meas tran m_high find vdiff_res at=196.9n
meas tran m_low find vdiff_res at=246.9n
let gain_dc = (m_high - m_low)/(2*0.25)
let sine_amplitude = 0.5/gain_dc
print gain_dc sine_amplitude

* Go on without a restart, because after a restart VB sags towards its periodic level
* over the first three conversions, and the sine would be sampled on the way. The new
* levels settle within a few ns, long before conversion 5 samples at 272 ns.
alter vdc dc = 0
alter vamplitude dc = $&sine_amplitude
delete all
resume

* sample the record
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)
let vin_at = vector(samples)
let res_at = vector(samples)
let cm_at = vector(samples)
let k = 0
while k < samples
  let t_sample = (first + k)*50n + 22n
  let t_final = (first + k)*50n + 46.9n
  let t_mid = (first + k)*50n + 32n
  meas tran m_vin find vdiff_in at=$&t_sample
  meas tran m_res find vdiff_res at=$&t_final
  meas tran m_topp find v(topp) at=$&t_mid
  meas tran m_topn find v(topn) at=$&t_mid
  meas tran m_vb find v(vb) at=$&t_mid
  let vin_at[k] = m_vin
  let res_at[k] = m_res
  let cm_at[k] = (m_topp + m_topn)/2 - m_vb
  let k = k + 1
end
let sine_cycles = v(cycle_count)[0]
setplot new
let vin = tran1.vin_at
let res = tran1.res_at
let gate_cm = tran1.cm_at
let cycles = vin*0 + tran1.sine_cycles
set wr_vecnames
set wr_singlescale
wrdata hd.txt vin res gate_cm cycles
.endc
