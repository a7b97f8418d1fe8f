# bedro_latch: the planted pull-down fault reached only the schematic

The fault latch_pulldown_polarity patched the gates of the latch's input pull-downs in the schematic alone and rebuilt the netlists. Once bedro_latch has its layout key in `signoff/bedro.toml`, the whole-circuit benches simulate the extracted layout, so that patch would leave the simulated latch unchanged and clock_running would pass with the fault planted. The patch now changes the gate net of both pull-down stacks in `layout/bedro_latch.py` as well, and the fault is built with `make netlists layout`. The channel's four Metal2 tracks have no room for rst_n to run from the rst_n inverter to both stacks, so the stacks take their gate from a fifth track over the PMOS row, which no other pin uses and which rst_n reaches through the output line of its inverter. The patched layout passes DRC and LVS against the patched schematic, and `signoff sim signoff/bedro.toml osc --corner tt` on a patched copy gives clk_edges = 0, where it gives 3 without the patch.
