bedro osc: whole circuit at the nominal trim code, two whole periods after a start near steady oscillation
.param code=13 enabled=1 locked=0 vstart={vdd} endrop=1 enedge=10n tramp=1n pairs=2 last_rise=1 stop=150u
.include $ROOT/benches/oscillator.sp
.end
