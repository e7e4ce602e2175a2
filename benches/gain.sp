* Residue gain and distortion at the power-on bias code
.param vcm=0.9
.param cm_step=0

* One cycle in 16 conversions is 1.25 MHz. The first orders that fold onto HD2 and HD3
* are the 14th and the 13th.
.param cycles=1
.param samples=16
.param code=32
.include $ROOT/benches/lib/hd_body.spice
.end
