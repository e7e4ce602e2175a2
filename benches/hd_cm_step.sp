* Residue distortion with the input common mode stepping 20 mV between conversions
.include $ROOT/trim/codes.spice
.param vcm=0.9
.param cm_step=0.01

* One cycle in 16 conversions is 1.25 MHz. The first orders that fold onto HD2 and HD3
* are the 14th and the 13th.
.param cycles=1
.param samples=16
.param code={code_trimmed}
.include $ROOT/benches/lib/hd_body.spice
.end
