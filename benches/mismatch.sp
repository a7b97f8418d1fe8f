bedro mismatch: whole circuit at the nominal trim code, two whole periods after a start near steady oscillation
.param code=13 enabled=1 locked=0 vstart={vdd} tramp=1n stop=100u
.include $ROOT/benches/oscillator.sp
.end
