# Divided clock wrong in short mismatch runs

When the mismatch bench was cut to 100 us (two whole periods at tt), 17 of its 30 samples gave a
divided clock of 17.9 to 18.1 kHz against a clock of 32.6 to 33.3 kHz, although every clock period
was clean. The frequency figure was not affected.

Cause: the steady start set div and divn but not the inner nodes of the load sg13g2_dfrbp_1. In
those samples the flip-flop resolved its own state at time zero, and div rose at 0 s. With only two
rising edges of div in 100 us, the measurement took that start-up edge as the first one of a period.
The 150 us runs had hidden it, because they measure the last two edges.

Fix: `benches/steady.ic` sets the flip-flop's master and slave nodes (net6, net4, net5, net2, net1)
to the state that holds div low for the clock level at the start, q high or, with locked=1, q low.
The 30 samples then gave 16.28 to 16.63 kHz, half of each clock, and the frequency sigma/mean stayed
at 0.5565 % (extracted comparator and mirror, tt, outside CI).
