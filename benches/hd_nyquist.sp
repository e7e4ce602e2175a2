* Residue distortion near Nyquist at the stored bias code
.include $ROOT/trim/codes.spice
.param vcm=0.9
.param cm_step=0
.param code={code_trimmed}

* 15 cycles in 32 conversions is 9.375 MHz. HD2 then aliases to bin 2 and HD3 to bin 13,
* and no harmonic below the 29th lands on either.
.param cycles=15
.param samples=32
.include $ROOT/benches/lib/hd_body.spice
.end
