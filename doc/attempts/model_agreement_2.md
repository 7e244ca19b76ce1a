# Model agreement at ff, attempt 2 of 3

Row: model_agreement.

Tried: the model's equations converted the row again in the transistors' own windows, after its own row.

Result: -1 LSB at tt, +2 LSB at ss and -3 LSB at ff (CI run, with the ramp buffer's 90u/2u output sink).

The runs and figures are in Design failures, Model.
