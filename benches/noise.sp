* Amplifier noise at the mid-integration operating point

* The operating point is the middle of integration: sampler tracking with its top plates
* open (so the input is referred through beta), amplifier resets off and cascodes on,
* each source node and output held at its mid-integration level through a choke.
* ngspice has no periodic noise analysis, so this is an estimate: .noise integrated to
* 1/(2 t_amp), with the sampled kT/C terms added in quadrature below.
.include $ROOT/trim/codes.spice
.param code={code_trimmed}
.include $ROOT/benches/lib/supplies.spice

* static phases
vph1 ph1 0 {vdd}
vph1e ph1e 0 0
vph2 ph2 0 0
vphr phr 0 0
vpha pha 0 {vdd}
vdec dec_src 0 0
rhigh dec_src high 100
rlow dec_src low 100

xsampler vinp vinn topp topn vb vrefp vrefn high low ph1 ph1e ph2 vdd 0 sampler
xamp topp topn resp resn vb ibias vc phr pha vdd 0 cdl_amp
xbias iref code0 code1 code2 code3 code4 code5 ibias vc vdd 0 bias_dac

* operating point holds
ltopp topp vb 1e12
ltopn topn vb 1e12
bsmid smid 0 V = 8.617333e-5*(temper+273.15)*ln(1.5)
lsp smid xamp.sp 1e12
lsn smid xamp.sn 1e12
vomid omid 0 1.5
lop omid resp 1e12
lon omid resn 1e12

* differential input through noiseless 50 ohm
vcm cm 0 0.9
vac acin 0 dc 0 ac 1
einp vinp_src cm acin 0 0.5
einn vinn_src cm acin 0 -0.5
rinp vinp_src vinp 50 noisy=0
rinn vinn_src vinn 50 noisy=0

* corner values for the kT/C terms
bkt kt 0 V = 1.380649e-23*(temper+273.15)*1e21
vcid cid 0 {corner_id}

.control
op
let kt = v(kt)*1e-21
let capf = 1
if v(cid) = 1
  let capf = 1.115
end
if v(cid) = 2
  let capf = 0.885
end

* beta from the input to the open top plates
ac lin 1 1meg 1meg
let beta = abs((v(topp) - v(topn))/(v(vinp) - v(vinn)))
let beta_value = beta

* amplifier and switch noise to 1/(2 t_amp), t_amp = 16.2 ns
noise v(resp,resn) vac dec 40 1k 30.86meg
setplot noise2
let amp_v = inoise_total

* Sampled terms, input-referred, both halves: top-plate kT/C on C_in = 1.6 pF, C_DEG
* reset on 7.75 pF with n = 1.35, output reset on C_L = 1.15 pF (own 0.31 pF, the next
* stage's 0.8 pF and wiring) at the nominal gain 1.87. MIM values follow the cap corner.
let kt = op1.kt
let capf = op1.capf
let beta_value = ac1.beta_value
let sample_v2 = 2*kt/(1.6e-12*capf*beta_value)
let deg_v2 = 2*1.35^2*kt/(7.75e-12*capf*beta_value^2)
let load_v2 = 2*kt/(1.15e-12*capf*1.87^2)
let total = sqrt(amp_v^2 + sample_v2 + deg_v2 + load_v2)
let noise_amp_uvrms = amp_v*1e6
let noise_uvrms = total*1e6
let noise_sample_uvrms = sqrt(sample_v2)*1e6
let noise_deg_uvrms = sqrt(deg_v2)*1e6
let noise_load_uvrms = sqrt(load_v2)*1e6
print beta_value noise_amp_uvrms noise_sample_uvrms noise_deg_uvrms noise_load_uvrms noise_uvrms
.endc
.end
