* Stage supplies, references and bias pins

* The deck sets the parameter code before including this.
.include $ROOT/benches/lib/rails.spice
.include $ROOT/benches/lib/pins.spice

xcode code0 code1 code2 code3 code4 code5 0 code_pins code={code}
