# Window spread at ss, attempt 1 of 3

Row: window_spread.

Tried: VSIG precharged to VDD in each ramp reset.

Result: the dark far columns past their crossing held the row line 53 mV above the ramp, and it fell to 0.04 V at release.

The runs and figures are in Design failures, Column state and references.
