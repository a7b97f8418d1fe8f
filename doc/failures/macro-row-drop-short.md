# bedro: latch output dropped onto a clock pin of the logic row

## Failure

The first macro with the latch wired to the logic row failed LVS. The q net of the layout was
unmatched and reached 33 NMOS and 32 PMOS gates, more than the clock inputs of the logic row.

## Cause

The latch's rst_n output went straight down on Metal2 from its pin to the rst_n track over the
logic row. Its x fell on the Metal2 stub of xcount_1's CLK pin (0.005 um apart), so rst_n and q were
shorted where the stub climbed to the q track. The drop of the latch's clock output passed 0.44 um
from xready's RESET_B stub, clear only because the two did not overlap in height.

## Fix

The three latch outputs that feed the row (clk to q, rst_n, en to run) now leave the latch on
Metal3, jog under it, and drop on Metal2 at x positions typed in `DROP_X`, inside flip-flops where
the row has no pin within 1 um. LVS then matched the macro.
