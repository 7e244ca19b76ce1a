# Banding of the dark CDS at ff, attempt 1 of 3

Row: banding_cds.

Tried: VREF's replica moved from the ramp bus to the sense node, which carries no row current.

Result: 2.64 LSB to 0.54 LSB at tt.

The runs and figures are in Design failures, Column state and references.
