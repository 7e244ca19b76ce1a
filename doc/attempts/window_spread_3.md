# Window spread at ss, attempt 3 of 3

Row: window_spread.

Tried: VSIG clamped by a PMOS from a second replica.

Result: the clamp took about half of I_LOAD in the pixel reset and left the photodiode 31 mV low.

The runs and figures are in Design failures, Column state and references.
