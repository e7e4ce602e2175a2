* Static stage pins

* bias code on CODE5..CODE0, static CMOS levels through 1 kohm
.subckt code_pins CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VSS code=32
vc0 c0 VSS {vdd*(code - 2*floor(code/2))}
vc1 c1 VSS {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 VSS {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 VSS {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 VSS {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5 VSS {vdd*(floor(code/32) - 2*floor(code/64))}
rc0 c0 CODE0 1k
rc1 c1 CODE1 1k
rc2 c2 CODE2 1k
rc3 c3 CODE3 1k
rc4 c4 CODE4 1k
rc5 c5 CODE5 1k
.ends code_pins
