* Residue distortion testbench

* Sampler, comparators and ladder, amplifier, bias DAC and the next stage's input
* network, with the DAC decisions held at zero.
.include $ROOT/benches/lib/amp_chain.spice

* The deck sets vcm, cm_step, code and cycles before including this. cm_step alternates
* the input common mode by +-cm_step from one conversion to the next.
.param dc_level=0.25
.param amplitude=0
.param samples=32

* carry the cycle count into the record, so that the spectrum is read at the right bins
vcycles cycle_count 0 {cycles}

* Input: a square of +-dc_level that changes 30 ns into each period, plus a sine of
* cycles in samples conversions whose zero crossing is the first sample after warm-up.
vsquare square 0 PULSE(-1 1 30n 2n 2n 48n 100n)
binp vinp_src 0 V = vcm + cm_step*v(square) + 0.5*(dc_level*v(square) + amplitude*sin(2*pi*cycles/samples*(time - 72n)/50n))
binn vinn_src 0 V = vcm + cm_step*v(square) - 0.5*(dc_level*v(square) + amplitude*sin(2*pi*cycles/samples*(time - 72n)/50n))

.control
save v(vinp) v(vinn) v(resp) v(resn) v(topp) v(topn) v(vb) v(cycle_count)

* set the amplitude for a 1.00 Vpp-diff residue from four conversions at +-dc_level
tran 0.1n 250n 0 0.2n
let vdiff_res = v(resp) - v(resn)
* periods 3 and 4 convert +dc_level and -dc_level (0.25 V)
meas tran m_high find vdiff_res at=196.9n
meas tran m_low find vdiff_res at=246.9n
let gain_dc = (m_high - m_low)/(2*0.25)
let sine_amplitude = 0.5/gain_dc
print gain_dc sine_amplitude
alterparam dc_level=0
alterparam amplitude=$&sine_amplitude
reset

* one warm-up conversion, then the sine
tran 0.1n 1650n 0 0.2n
let vdiff_in = v(vinp) - v(vinn)
let vdiff_res = v(resp) - v(resn)
let count = 32
let vin_at = vector(32)
let res_at = vector(32)
let cm_at = vector(32)
let k = 0
while k < count
  let t_sample = (k+1)*50n + 22n
  let t_final = (k+1)*50n + 46.9n
  let t_mid = (k+1)*50n + 32n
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
let vin = tran2.vin_at
let res = tran2.res_at
let gate_cm = tran2.cm_at
let cycles = vin*0 + tran2.sine_cycles
set wr_vecnames
set wr_singlescale
wrdata hd.txt vin res gate_cm cycles
.endc
