# bedro: latch q output reached next to its clock output

## Failure

DRC reported M3.b (0.21 um) at the latch.

## Cause

Each latch output was reached at its label. The label of q sits 0.22 um in x from the label of the
clock output on the Metal2 line above it. The Metal3 line of q rises to the timing cell and that
of the clock output goes down to the logic row, so the two 0.2 um lines ran 0.02 um apart between
the two Metal2 lines.

## Fix

q is reached 0.78 um further along its own Metal2 line (`LATCH_ACCESS` in `layout/bedro.py`), 1.0 um
from the clock output's line.
