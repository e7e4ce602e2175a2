* Residue gain and distortion at the power-on bias code
.param vcm=0.9
.param cm_step=0
.param cycles=3
.param samples=32
.param code=32
.include $ROOT/benches/lib/hd_body.spice
.end
