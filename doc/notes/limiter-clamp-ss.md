# Limiter: clamp above 1.95 V at ss 0 C

## Failure
With a 500 um shunt the rail settled at 2.025 V at ss 0 C with 2 mA fed into it (bench limloop).

## Cause
At ss 0 C the 500 um shunt needs about 0.75 V of gate drive for 2 mA, on top of the high-Vt sense
diode.

## Fix
The shunt is 1500 um (150 fingers). The rail is 1.947 V at 1.6 mA at ss 0 C, and the knee at ff 70 C
stays above 1.25 V (0.68 uA at 1.25 V).
