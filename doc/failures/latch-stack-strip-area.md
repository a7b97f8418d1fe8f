# bedro_latch: inner strip of the pull-down stacks below the Metal1 minimum area

The first GDS of bedro_latch failed the kit's DRC with two M1.d errors, one on the shared strip of each input pull-down stack (Mrdown1 and Mrdown2, Msdown1 and Msdown2). The strip between the two abutted 0.15u/0.13u devices carries no wire, and the PCell's Metal1 there, 0.16 um by 0.26 um, had been drawn 0.3 um longer below the active, which gave 0.0896 um2 against 0.09 um2. The strip is now drawn 0.35 um longer (0.098 um2), and DRC is clean.
