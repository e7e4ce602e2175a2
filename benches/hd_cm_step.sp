* Residue distortion with the input common mode stepping 20 mV between conversions
.include $ROOT/trim/codes.spice
.param vcm=0.9
.param cm_step=0.01
.param cycles=3
.param samples=32
.param code={code_trimmed}
.include $ROOT/benches/lib/hd_body.spice
.end
