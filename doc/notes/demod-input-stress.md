# Demodulator: input follower over 1.95 V at +5 dBm

## Failure
The limit bench (whole IP at +5 dBm, 915 MHz, 200 kOhm, from all nodes at zero, `signoff sim`,
schematic) reads 2.11 V across drain and gate of the envelope detector's input follower XM1 at
ss_cold, with the rail clamped at 1.86 V. At ff_hot the same device is the worst pair at 1.80 V, with
the rail at 1.56 V. The POR's stack nodes, which read 5.98 to 11.4 V before, are gone from the list.

## Cause
XM1's gate follows the carrier through its coupling capacitor, and its drain sits on the rail. At
+5 dBm the RF peak at the input is about 1.07 V, so the gate swings about 0.25 V below VSS while the
drain stays at the clamped rail.

## Fix
Not made yet. The row device_stress runs in CI and stands in the pending list with this figure. A
smaller coupling ratio at the gate, or a cascode on the drain, would keep the pair under 1.95 V; either
moves the detector's step at sensitivity, which the demod rows must then confirm.
