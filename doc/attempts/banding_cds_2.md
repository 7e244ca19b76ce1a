# Banding of the dark CDS at ff, attempt 2 of 3

Row: banding_cds.

Tried: the ramp buffer's bias doubled.

Result: its load step fell from 0.80 to 0.45 LSB at tt, and the banding at ff stayed at -1.17 LSB.

The runs and figures are in Design failures, Column state and references.
