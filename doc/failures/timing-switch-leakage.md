# bedro_timing: switch leakage in the temperature drift at ff_hot

## Failure

With its best code held, the whole oscillator at ff_hot (ff, bcs passives, 1.2 V) changed by -0.57 % from 27 C to 70 C, against the aim of ±0.5 % at every corner. Runs that held groups of devices at 27 C with the kit's trise while the rest went to 70 C gave the NMOS switches of bedro_timing about -0.22 % of it: -0.10 % from the discharge switches MD1 to MD3 and -0.12 % from the off trim switches MT10 to MT24.

## Cause

Every one of these switches was a single 0.3u/0.13u lv NMOS. An off discharge switch leaks charge off the ramp it sits on, which lengthens the half period. An off trim switch leaks its bit's top plate towards vss while the ramp lifts it, so part of the off bit stays on the ramp. Both leaks grow steeply with temperature at ff. A longer channel does not help, because the halo of the lv NMOS raises its leakage with length.

## Fix

Each switch is now two 0.3u/0.13u devices in series with both gates on the same net (MD1A/MD1B to MD3A/MD3B, MT10A/MT10B to MT24A/MT24B). When the stack is off its middle node rises and turns the upper device's gate negative against its source. In the layout the two devices share one diffusion strip, the gates are joined in poly below the channel, and each stack keeps the substrate tie of the single switch. The trim switches moved 0.51 um outwards in their channels. The cell stays 165.48 x 167.10 um.

Off leakage from a scratch deck with the drain at 0.3 V and gate, source and bulk at 0 V:

| Corner | One device | Stack of two | Middle node |
|---|---|---|---|
| ff, 27 C | 21.7 pA | 8.9 pA | 28 mV |
| ff, 70 C | 135.7 pA | 56.3 pA | 30 mV |

The stack leaks 2.4 times less than one device, which removes a little over half of the switches' share. The whole oscillator at ff_hot (`signoff sim signoff/bedro.toml trim --corner ff_hot`, extracted bedro_timing with the rest of the drawn leaves) gives:

| bedro_timing | Best code | Error at 27 C | Drift 27 to 70 C |
|---|---|---|---|
| single switches | 28 | +0.06 % | -0.57 % |
| stacks of two | 28 | +0.07 % | -0.45 % |

The extra junction of each stack sits on the middle node and not on the ramp, so the ramps are unchanged. The extracted cell alone at tt, with 100 nA into each ramp up to 0.3 V (`benches/timing_alone.sp`):

| Code | C1 | C2 |
|---|---|---|
| 0 | 3.630 pF | 3.626 pF |
| 13 | 4.601 pF | 4.609 pF |
| 31 | 5.941 pF | 5.949 pF |

The row ramp_match reads +0.17 % at tt, +0.15 % at ss_cold and +0.23 % at ff_hot, where it read +0.28 % at ff_hot with single switches.
