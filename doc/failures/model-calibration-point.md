# model: drift over temperature too small away from the calibration point

## Failure

At ff_hot with code 28 held at 1.2 V, the extracted core drifted -1.04 % from 27 to 70 C (trim
bench, CI run of 9a3f7e7), while the model gave -0.68 %. The model also read low against the
transistors at tt and ss_cold. model_agreement did not catch it, because it compared the model
with the transistors only at the corner's own supply and temperature.

## Cause

The effective ramp capacitance of each code was taken from ramps at the corner's supply and
temperature only. It holds, besides the capacitors, the rise of vth that comparator a's input pair
couples in during the ramp, the charge given at the swap and the leakage of the off switches, and
these change with temperature. At ff_hot the effective capacitance of code 13 at 1.2 V is 0.06 %
below its 27 C value at 0 C and 0.34 % above it at 70 C, and it hardly moves with the supply.
The model applied the 1.32 V, 70 C value at every point, so it lost about 0.4 % of drift.

## Fix

The model bench now runs the nominal code's ramp at each of the nine supply and temperature points
of the model's grid, and the model scales each code's capacitance by the nominal code's, on the grid
like the copy ratio, ithr and td. Each ramp run is the core with its latch, so the comparator and
latch delay comes from the same run, and no swap time is set by hand. The bench compares the model
with the transistors at code 13 at 0 and 70 C (1.2 V) as well as at codes 0, 13 and 31 at the
corner, and model_agreement is the worst of these points.

After the fix the ff_hot model gives -1.00 % for code 28 from 27 to 70 C at 1.2 V, and the
transistors -1.04 % (`benches.trim.frequency` at 27, 0 and 70 C on the extracted core, run by hand
outside the bench with the coefficients of the run below). At revision ea433f1,
`signoff sim signoff/bedro.toml model --corner tt,ss_cold,ff_hot -j 1` on the extracted core gave
these errors of the model against the transistors:

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 0 at the corner | -0.018 % | +0.008 % | -0.132 % |
| Code 13 at the corner | -0.010 % | +0.005 % | -0.078 % |
| Code 31 at the corner | -0.005 % | +0.002 % | -0.032 % |
| Code 13 at 1.2 V, 0 C | +0.001 % | +0.004 % | -0.015 % |
| Code 13 at 1.2 V, 70 C | -0.044 % | -0.014 % | -0.061 % |
