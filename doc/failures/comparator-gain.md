# bedro_comparator open-loop gain

With single 10 um NMOS devices for M3 to M6, the sizing script predicted Avo = 38.6 dB, short of the 40 dB target. The cause is the low Early voltage of the sg13_lv NMOS, about 4 V at L = 10 um and gm/ID 17 with VDS = 0.6 V, while the PMOS reaches 64 V at the same length. Since L cannot exceed 10 um, each of M3 to M6 was built as two 10 um devices in series, which raises VA6 to about 7 V. The prediction is then 42.9 dB and the schematic gives 43.9 dB at tt and 42.6 dB at ff_hot.
