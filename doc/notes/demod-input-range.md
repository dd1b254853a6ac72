# Demodulator: envelope below the comparator input range

## Failure
In the first bias the no-carrier ENV was 0.1 V and REF at CW 0.13 to 0.25 V. The comparator (nMOS
input pair) had no tail current and DOUT sat at a mid level, drawing several microamperes through the
output inverter.

## Cause
The wide diode under the gate-bias replica set ENV too low for a low-Vt nMOS pair, which needs about
0.4 V of common mode.

## Fix
The lower replica diode is 1 um wide, which puts the no-carrier ENV near 0.39 V and REF at CW near
0.5 V at every corner. The price is the 0.8 V rail: the gate bias needs about 0.85 V at ss 0 C,
so the demodulator does not work from a 0.8 V rail.
