# Power-on reset: release detector output falls again at a high rail

## Failure
With the stack scaled for a 0.81 V threshold, the detector output fell back to 7 to 8% of the rail
above 1.5 V at tt and ff, 70 C, so a fast ramp to 1.8 V could pass the window before the latch set and
then never release.

## Cause
Above threshold the two-device stack is closer to its turn-on than the single high-Vt pMOS, so in
strong inversion its current grows faster and the 1:1 copy overtakes the full-slope branch again.

## Fix
MPC, a high-Vt pMOS with its gate on the stack node, copies the stack's pMOS current into the output.
Its higher threshold keeps it nearly off in weak inversion, so the static threshold moves by about
10 mV. In strong inversion it carries more than the 1:1 copy, and the output stays above 90% of the
rail up to 1.95 V at every corner.
