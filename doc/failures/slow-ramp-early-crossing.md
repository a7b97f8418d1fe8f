# benches: slow-ramp figures taken at the start of the ramp at ff_hot

## Failure

The slow-ramp bench at ff_hot gave the first rising edge of q at 1.7 us and ready at 1.3 us, with
the supply at 2 mV (`signoff sim benches/records.toml slowramp --corner ff_hot` on revision
7e107aa). tt and ss_cold had given plausible figures with the same deck.

## Cause

Each crossing was taken where a node passes half of the present supply. While the supply is a few
mV, every node sits near half of it, and the first such crossing can come from noise in the
solution rather than from the circuit.

## Fix

The deck finds the time at which the supply passes 0.3 V and counts every crossing from there. At
ff_hot it then gave bias_ok at 0.42 V, q at 0.43 V and ready at 0.61 V (revision a93670b). The
crossings of tt and ss_cold lie after 0.3 V, so they stand.
