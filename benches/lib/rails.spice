* Stage supplies, references and bias current

vvdd vdd 0 {vdd}
.include $ROOT/benches/lib/references.spice
