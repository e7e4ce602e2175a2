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

* bias code stepped from one value to another during operation, through 1 kohm
.func code_bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
.subckt code_step_pins CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VSS from=29 to=33 at=1u edge=3n
vc0 c0 VSS PWL(0 {vdd*code_bit(from, 1)} {at} {vdd*code_bit(from, 1)} {at+edge} {vdd*code_bit(to, 1)})
vc1 c1 VSS PWL(0 {vdd*code_bit(from, 2)} {at} {vdd*code_bit(from, 2)} {at+edge} {vdd*code_bit(to, 2)})
vc2 c2 VSS PWL(0 {vdd*code_bit(from, 4)} {at} {vdd*code_bit(from, 4)} {at+edge} {vdd*code_bit(to, 4)})
vc3 c3 VSS PWL(0 {vdd*code_bit(from, 8)} {at} {vdd*code_bit(from, 8)} {at+edge} {vdd*code_bit(to, 8)})
vc4 c4 VSS PWL(0 {vdd*code_bit(from, 16)} {at} {vdd*code_bit(from, 16)} {at+edge} {vdd*code_bit(to, 16)})
vc5 c5 VSS PWL(0 {vdd*code_bit(from, 32)} {at} {vdd*code_bit(from, 32)} {at+edge} {vdd*code_bit(to, 32)})
rc0 c0 CODE0 1k
rc1 c1 CODE1 1k
rc2 c2 CODE2 1k
rc3 c3 CODE3 1k
rc4 c4 CODE4 1k
rc5 c5 CODE5 1k
.ends code_step_pins
