bedro timing alone: ramp of each timing capacitor to 0.3 V with the same 100 nA, trim code 13
.option reltol=1e-4 method=gear
.param code=13

* supply through 1 ohm; ideal 100 nA copies into ichg and into r2
vsupply supply 0 {vdd}
rsupply supply vdd 1
ichg vdd ichg dc 100n
ithr vdd vth dc 100n

* reset clears c2 until 1 us; then vc2 ramps from 1 us, vc1 from 21 us and vc2 again from 41 us
vq q_source 0 pwl(0 0 21u 0 21.001u {vdd} 41u {vdd} 41.001u 0)
vqn qn_source 0 pwl(0 {vdd} 21u {vdd} 21.001u 0 41u 0 41.001u {vdd})
vrstb rstb_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rq q_source q 1k
rqn qn_source qn 1k
rrstb rstb_source rstb 1k

* static trim bits of the code
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4_source 0 {vdd * floor(code / 16)}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

xdut vdd 0 ichg vth vc1 vc2 q qn rstb trim0 trim1 trim2 trim3 trim4 bedro_timing

.control
set num_threads=1
save v(vc1) v(vc2)
tran 20n 60u
* a failed measure keeps the old value, so start from an impossible one
let ramp1 = -1
let ramp2 = -1
meas tran ramp1 trig at=21u targ v(vc1) val=0.3 rise=1
meas tran ramp2 trig at=41u targ v(vc2) val=0.3 rise=1 td=41u
if ramp1 > 0 and ramp2 > 0
  let ramp_mismatch_pct = 100 * (ramp2 / ramp1 - 1)
  let c1_pf = 1e12 * 100n * ramp1 / 0.3
  let c2_pf = 1e12 * 100n * ramp2 / 0.3
  echo "ramp_mismatch_pct = $&ramp_mismatch_pct"
  echo "c1_pf = $&c1_pf"
  echo "c2_pf = $&c2_pf"
end
.endc
.end
