# Demodulator: small ENV to REF offset at CW with a strong carrier at ff, 70 C

## Failure
After MR was made smaller (the note on the reference droop), the demodulator bench at ff, 70 C,
-3 dBm and a 1.8 V rail still met both delays (fall 0.144 us, rise 0.335 us, no bit error), but ENV
stood only 17 mV above REF just before the pulse. The other runs of the same bench gave 72 mV (tt,
-10.7 dBm), 44 mV (ff, 70 C, -10.7 dBm, larger MR), 97 mV (ss, 0 C, -10.7 dBm) and 107 mV (ss, 0 C,
-3 dBm). An offset of 17 mV does not cover the comparator's hysteresis plus five sigma of its offset.

## Cause
In these runs RDY is tied to POR_N, so REF leaves its bypass about 1 us after the rail, while the
rectifier batteries are still charging and the carrier at the RF pin is still falling. REF can follow
E2 down only at its leak rate, 4.8 mV/us at ff, 70 C, and with a strong carrier ENV falls faster, so
REF is left above E2 and the offset shrinks.

## Fix
REF's bypass now ends only when RDY is high as well, so REF is released on the settled, biased carrier
once rect_array drives RDY. That wiring is not in these runs, so the fix is not confirmed yet: the
demodulator bench at ff, 70 C and -3 dBm must be rerun with the real RDY, and the printed offset_mv
compared with the comparator's hysteresis plus five sigma.
