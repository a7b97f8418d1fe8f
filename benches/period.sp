bedro period: whole circuit at the nominal trim code, one whole period between falling clk edges after a start near steady oscillation
.param code=13 enabled=1 locked=0 vstart={vdd} endrop=1 enedge=10n tramp=1n pairs=1 last_rise=0 stop=150u
.include $ROOT/benches/oscillator.sp
.end
