# noise bench: the jitter read about 10 % high

## Failure

The noise bench divides the rms time error of a crossing by the period to give the jitter. It took
the period as twice the ramp time C vth / ichg, which leaves out the comparator and latch delay td.
At tt the ramp time is 13.97 us and td about 1.2 to 1.5 us, so the estimate read high by about a
tenth.

## Fix

After its noise analyses the deck runs a short transient of the same comparator, in the same
operating point, on a ramp of the timing capacitor's slope (0.1 V below the trip point to 0.1 V
above it, after 2 us held below), and measures td from the input crossing to the output's mid-rail
crossing. The half period is then the ramp time plus that td. The rms time error itself still uses
the ramp time, over which the charging copy's noise integrates.

`signoff sim signoff/bedro.toml noise --corner tt` on the extracted view gave a jitter of 0.0602 %
before and 0.0545 % after, with td = 1.47 us in the bench's own load (revision 89a5638 and its
parent). The bench prints td_us beside the noise parts.
