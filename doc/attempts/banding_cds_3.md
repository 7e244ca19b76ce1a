# Banding of the dark CDS at ff, attempt 3 of 3

Row: banding_cds.

Tried: the ramp buffer's load cascoded and its output stage raised by half.

Result: the line's offset under the far columns' current fell from 0.28 to 0.08 mV at ff, and the rest comes from the row driver's rr level, which depends on the row's light.

The runs and figures are in Design failures, Ramp buffer and Open.
