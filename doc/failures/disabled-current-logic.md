# bedro: disabled current 10.03 nA with the start-up logic placed

## Failure

With bedro_ready in the top level, the disabled bench drew 10.03 nA at tt
(`signoff sim signoff/bedro.toml disabled --corner tt`, extracted comparator and mirror), against
the 10 nA of the disabled_current row. Before the logic was placed the extracted core drew 6.8 nA.

## Cause

A scratch operating point of every leaf on a supply of its own, with en low at tt, split the
current as follows.

| Leaf | Current |
|---|---|
| bedro_bias | 1.74 nA |
| bedro_comparator, each | 2.19 nA |
| bedro_latch | 0.34 nA |
| bedro_ready (18 kit cells) | 3.25 nA |
| bedro_mirror, bedro_timing | below 0.03 nA |

The logic is gate tunnelling and subthreshold leakage of the kit cells (0.37 nA for each
sg13g2_dfrbpq_1). The comparators were the larger part. With vbn at vss, each tail sink in
bedro_mirror still leaks about 1.1 nA, because its units run at only 0.14 V of VGS. That leakage is
drawn through the tail diode M10, which then sits at 0.24 V of VSG, and M9 copies it into the tail,
so each comparator drew twice the sink leakage.

## Fix

Two PMOS switches (0.3u/1u) in bedro_bias pull ibias1 and ibias2 to vdd while en is low. M9 and M10
are then off, and only the sink leakage flows, through the pull-ups. In the same scratch deck each
comparator draws 0.04 nA and bedro_bias 3.2 nA, 6.9 nA in all. The disabled bench gives 7.18 nA at
tt (`signoff sim signoff/bedro.toml disabled --corner tt` on revision fcea690, extracted comparator
and mirror).
