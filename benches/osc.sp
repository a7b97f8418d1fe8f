bedro osc: whole circuit at the nominal trim code, started near steady oscillation
.param code=13 enabled=1 locked=0 vstart={vdd} tramp=1n stop=150u
.include $ROOT/benches/oscillator.sp
.end
