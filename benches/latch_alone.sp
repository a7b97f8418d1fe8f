bedro latch alone: delays from r to q and from s to q, r and s through 1 kohm with 10 ns edges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supply through 1 ohm, bias_ok high, en raised through 1 kohm at 100 ns, so the latch leaves reset with q low
vsupply supply 0 {vdd}
rsupply supply vdd 1
vok ok_source 0 {vdd}
rok ok_source bias_ok 1k
ven en_source 0 pwl(0 0 100n 0 110n {vdd})
renable en_source en 1k

* the comparator outputs: s sets the latch at 500 ns, r resets it at 1500 ns
vs s_source 0 pwl(0 0 500n 0 510n {vdd} 700n {vdd} 710n 0)
rs s_source s 1k
vr r_source 0 pwl(0 0 1500n 0 1510n {vdd} 1700n {vdd} 1710n 0)
rr r_source r 1k

xdut vdd 0 r s en bias_ok q qn rstb clk rst_n bedro_latch

* q and qn each drive a steering switch of 4u/0.5u, whose channel sits on ichg (0.6 V here), and the
* two devices of a discharge stack, with 10 fF of wire; only their gates load the latch
vichg ichg 0 0.6
xsteer_q ichg q ichg ichg sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xdischarge_qa 0 q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdischarge_qb 0 q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
cwire_q q 0 10f
xsteer_qn ichg qn ichg ichg sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xdischarge_qna 0 qn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdischarge_qnb 0 qn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
cwire_qn qn 0 10f

* clk clocks the start-up logic's flip-flops; rstb and rst_n carry wire only
xflop flop_q clk 0 vdd vdd 0 sg13g2_dfrbpq_1
cwire_clk clk 0 10f
cwire_rstb rstb 0 10f
cwire_rst_n rst_n 0 10f

.save v(vdd) v(r) v(s) v(q) v(qn) v(clk)
.tran 0.1n 2u

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
* a failed measure keeps the old value, so start from impossible ones; every crossing is the first
* one after a set time, as the input kicks back when the latch flips
let set_delay = -1
let reset_delay = -1
let q_reset = -1
let q_set = -1
let qn_set = -1
let q_cleared = -1
let clk_set = -1
meas tran q_reset find v(q) at=400n
meas tran q_set find v(q) at=1000n
meas tran qn_set find v(qn) at=1000n
meas tran clk_set find v(clk) at=1000n
meas tran q_cleared find v(q) at=1990n
meas tran set_delay trig v(s) val=$&half rise=1 td=400n targ v(q) val=$&half rise=1 td=400n
meas tran reset_delay trig v(r) val=$&half rise=1 td=1400n targ v(q) val=$&half fall=1 td=1400n
let works = (q_reset ge 0) & (q_reset lt 0.1 * half) & (q_set gt 1.9 * half) & (qn_set ge 0) & (qn_set lt 0.1 * half)
let works = works & (clk_set gt 1.9 * half) & (q_cleared ge 0) & (q_cleared lt 0.1 * half)
if works & (set_delay > 0) & (reset_delay > 0)
  let set_ns = set_delay * 1e9
  let reset_ns = reset_delay * 1e9
  let delay_ns = max(set_ns, reset_ns)
  echo "set_ns = $&set_ns"
  echo "reset_ns = $&reset_ns"
  echo "delay_ns = $&delay_ns"
end
.endc
.end
