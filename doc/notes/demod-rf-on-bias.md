# Demodulator: RF on the bias stack moved ENV

## Failure
With the carrier on, VB crept up by about 50 mV over 1.5 us after reset at ss 0 C, and ENV and REF
with it, so the reference left reset unsettled.

## Cause
The gate resistor carried about 2 uA of RF into VB, which had only 18 fF to ground; the diode stack
rectified the ripple.

## Fix
RG is split into two 100 kOhm halves with 18 fF to VSS at the midpoint, so the RF at VB is a few
millivolts and the stack no longer shifts.
