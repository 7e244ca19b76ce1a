# Window spread at ss, attempt 2 of 3

Row: window_spread.

Tried: VSIG precharged by about twice I_LOAD.

Result: the 128 loads leaving triode together kicked VBP by 10 mV, and the crossing moved with where the window opened.

The runs and figures are in Design failures, Column state and references.
