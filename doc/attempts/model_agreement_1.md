# Model agreement at ff, attempt 1 of 3

Row: model_agreement.

Tried: the model converted its row in its own 16-code windows, and the transistors in the scout's 64-code windows.

Result: -1 LSB at tt, +3 LSB at ss and -6 LSB at ff (CI run), because the two windows opened 23 to 30 codes apart on an untrimmed ramp.

The runs and figures are in Design failures, Model.
