* Residue distortion at the stored bias code, tenfold tighter tolerance
.options reltol=1e-5
.include $ROOT/trim/codes.spice
.param vcm=0.9
.param cm_step=0
.param cycles=3
.param samples=32
.param code={code_trimmed}
.include $ROOT/benches/lib/hd_body.spice
.end
