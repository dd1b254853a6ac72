# POR: reset hold under 1 us after a rail step

## Failure
The architecture asks the reset to be held at least 1 us once the rail is up. The porhold bench
steps the rail to the corner's value in 10 ns and times POR_N's release from the rail at 90%. It gave
0.747 us at tt, 1.077 us at ss, 0 C and 0.525 us at ff, 70 C (`signoff sim`, schematic), so the row
por_hold is missed at tt and ff_hot.

## Cause
The hold is the charge of the 1.5 pF accumulation capacitor through the 0.69 MOhm resistor into the
output Schmitt trigger, a time constant of about 1.0 us at typical values. The trigger trips near
half the rail, which an RC charge reaches after about 0.7 time constants, so the hold sits under 1 us
wherever the resistor, the capacitor and the trip share are not all on their slow side. The shares
of those three in the spread from 0.525 to 1.077 us were not separated. The 10 us ramp of por_release adds the hold times the
ramp rate to the release level, and at ss, 0 C on a 1.8 V rail that already takes the release to
1.205 V (crossed-release note).

## Fix
None yet. A longer RC lengthens the hold at every corner, but it also raises the release on a fast
ramp and slows the start-up at ss_cold, where the hold is already longest and the rail reaches 1.0 V
at 1.983 us against 2.0 us. A timer started by the detector was tried (crossed-release note, runs 4
to 9); it drew its charge from the rising rail and pushed the start-up to 2.110 us. A hold that is
nearly the same at every corner, for example a current-charged capacitor with a threshold that does
not scale with the rail, is the next attempt.
