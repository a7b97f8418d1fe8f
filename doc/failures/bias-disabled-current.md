# bedro_bias: disabled current 24 nA at tt

## Failure

With en low the bias bench drew 24 nA at tt, and the cell alone 9.8 nA after the first change below, against a limit of 10 nA.

## Cause

With vbn pulled to vss and vbp to vdd, the 16 M2 units still leak about 1 nA each at VGS = 0 through R1. The remaining current was gate tunnelling in two reset devices (W = 1u, L = 10u) held at full gate voltage while disabled, about 4.5 nA each (0.45 nA per square micrometre at 1.2 V).

## Fix

An NMOS switch (MRS, W = 1u, L = 0.5u, about 3.5 kohm when on) is placed at the foot of R1, driven by en. The reset devices are 0.5u/2u. The disabled current of the cell is 1.8 nA at tt (0.2 nA at ss_cold, 23 nA at ff_hot). These figures come from the first PMOS unit (16u/10u). With the final unit the whole circuit draws 8.5 nA with en low at tt (row disabled_current).
