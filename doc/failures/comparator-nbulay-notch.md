# bedro_comparator: NBL.b notch in the vdd N-well

## Failure

The first DRC of the drawn comparator reported one NBL.b violation ("Min. nBuLay space or notch (same net) is 1.5 um") near the right end of the vdd N-well, even though no nBuLay had been drawn there apart from the layer that the ntap1 PCell draws under its own tie.

## Cause

The kit's deck makes its own nBuLay from every N-well wider than about 3 um (the well shrunk by 1.495 um and grown by 0.495 um, so 1 um inside the well's edge) and merges it with the drawn nBuLay. Row D's last transistor is 0.27 um wide, and the pmos PCell pads its own N-well around the 0.3 um contact area, so that well stuck out 15 nm past the rectangle drawn for the row's well. The derived nBuLay took that 15 nm jog with it, and the jog faced the top edge of the tie's nBuLay only 1.05 um away, which the deck counts as a notch.

## Fix

Each well rectangle is now drawn with the tie's own well edges on the sides where the tie ends, and clear of every PCell's well everywhere else, so the derived nBuLay has straight edges. The same check found Via2 landing pads of 0.29 um x 0.29 um on Metal2 under M2.d (0.144 um2). They are now 0.30 um x 0.50 um, and a Metal2 track shorter than 0.70 um is drawn at 0.70 um.
