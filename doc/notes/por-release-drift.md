# Power-on reset: release outside the window at ff 70 C

## Failure
por_release (bench por, half-rail crossing of POR_N after the rail passes 0.2 V):

| corner | 10 us ramp | 1 ms ramp |
|---|---|---|
| tt, 27 C | 1.077 V | 0.804 V |
| ss, 0 C | 1.147 V | 0.886 V |
| ff, 70 C | 0.974 V | 0.692 V |

The ff 70 C release on the 1 ms ramp is under 0.8 V, and POR_N never re-asserts on the falling rail
(v_reassert_v prints 0).

## Cause
The release is one high-Vt pMOS threshold with no PTAT term, about -2.5 mV/K, and the hold is set by
the same exponential current, so a 10 us ramp releases 0.27 V higher than a 1 ms ramp. The spread
from ss 0 C on 10 us to ff 70 C on 1 ms is 0.46 V against a 0.35 V window. Once released, nothing
discharges the hold capacitor when the rail falls.

## Fix
Not fixed in this cut. The detector needs a temperature-compensated threshold (a PTAT term against the
thresholds) with a sharp comparison, a hold delay independent of the threshold current, and a
low-rail discharge of the hold capacitor.
