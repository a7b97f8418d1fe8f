# bedro_latch: input pull-downs leaked into the comparator outputs at ff and 70 C

## Failure

With its best code held, the extracted core at ff_hot changed by -1.34 % from 27 C to 70 C at 1.2 V, where tt and ss_cold changed by -0.44 % and -0.29 %. The drift split (`benches/drift_split.py`, revision 36d44a4, extracted comparator and mirror) gave the latch a share of -0.74 % at 70 C at ff_hot, against 0.00 % at tt and +0.09 % at ss_cold. td rose from 1.166 us at 27 C to 1.227 us at 70 C, while it falls with temperature at tt.

## Cause

The pull-downs Mrdown and Msdown (0.15u/0.5u, gate on reset) are off while the oscillator runs, but at ff and 70 C their subthreshold leakage is a fair part of the current with which a comparator output leaves ground near its trip. The leak therefore acts as an offset that delays the set and reset of the latch, and it grows with temperature. Scratch copies of the 70 C run at ff_hot (code 28, 1.2 V) held groups of latch devices at 27 C with the kit's trise:

| Held at 27 C | Frequency at 70 C | td |
|---|---|---|
| nothing | 32.270 kHz | 1.227 us |
| the two pull-downs | 32.537 kHz | 1.099 us |
| the NOR gates | 32.243 kHz | 1.241 us |
| the buffers | 32.270 kHz | 1.227 us |

The two pull-downs alone account for the whole share of the latch.

## Fix

Each pull-down is now two 0.15u/0.13u devices in series. The stack leaks less than one device, because its middle node rises and turns the upper device's gate negative against its source. Its leakage was not measured on its own: for the timing switches' 0.3u/0.13u the stack leaks 2.4 times less at ff and 70 C (`doc/failures/timing-switch-leakage.md`), and here the latch's share of the drift falls from -0.74 % to +0.05 %, as the table of the drift split in the datasheet shows. The longer single device was no remedy, since the halo of the lv NMOS raises its leakage with length. The same scratch run with the stacks gave 32.775 kHz at 27 C and 32.585 kHz at 70 C (-0.58 %). The trim bench at ff_hot (`signoff sim signoff/bedro.toml trim --corner ff_hot`, revision 709722c, extracted comparator, mirror and bias) gives a drift of -0.57 %, where it gave -1.34 % before, with code 28 and an error of -0.13 %.
