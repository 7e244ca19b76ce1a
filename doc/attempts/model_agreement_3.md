# Model agreement at ff, attempt 3 of 3

Row: model_agreement.

Tried: a leak term in the model, dV_PD/dt = r0 - k (V_PD - 0.5 V), fitted on each sweep copy's drift on a held line at V_START.

Result: 0 LSB at tt, +7 LSB at ss and +8 LSB at ff (signoff sim runs of model_match), worse at ss and ff, because a reading on a held line is not the leak along the ramp. It was removed.

The runs and figures are in Design failures, Open.
