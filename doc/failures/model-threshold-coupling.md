# model: frequency 0.7 % above the transistors at tt

## Failure

The first coefficient bench gave model_agreement = +0.68 % at tt, with the model high at all of
codes 0, 13 and 31 by about the same amount.

## Cause

The effective capacitance of each code was the charge that ichg delivers from the swap to the
crossing, divided by vth at the crossing. During the ramp vth sits about 2.5 mV (0.9 %) above its
static value R2 ithr. The tail of comparator a follows vc1 up, and the gate-source capacitance of
its vth-side input couples that rise into vth, which R2 and the 2 pF only discharge with a 6 us time
constant. The model multiplies the capacitance by the static R2 ithr, so it lost that 0.9 %.

The first fix divided the charge by the static vth, which gave -0.26 % at tt but -0.76 % at ff_hot
(`signoff sim signoff/bedro.toml model --corner tt,ss_cold,ff_hot`, schematic of bedro_bias,
bedro_timing and bedro_latch, extracted comparator and mirror). Each ramp had started from reset,
with the ichg node near 0.25 V. In the oscillator that node sits above vth when the switches swap,
and its charge goes into the capacitor that starts to ramp, about 0.5 % of the ramp at ff_hot.

## Fix

Each code's ramp now starts when the switches swap after c2 has charged to about vth, as in the
oscillator. The effective capacitance is ichg times the ramp time over vth, with ichg and vth from
the static operating point at the same corner, so it holds both the coupled rise of vth and the
charge given at the swap. model_agreement became +0.01 % at tt and -0.03 % at ff_hot, in the same
bench run one corner at a time.
