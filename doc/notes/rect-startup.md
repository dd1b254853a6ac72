# Rectifier: rail too slow from all nodes at zero

## Failure
On the startup bench (-10.7 dBm, all nodes at zero, 2 pF on the rail, tt) the first-cut array
brought the rail to 0.53 V at 1 us and 0.80 V at 2.5 us, against 1.0 V by 2.0 us.

## Cause
Short runs of the whole IP from zero, with a 0 V source in each block's supply, showed two causes.

The unbiased pump is weak. With empty batteries every switch is diode-connected, and the RF pin
swings only 0.48 V peak, about one threshold. The array delivered about 1.5 uA between 0.1 and 0.8 V
of rail. Alone on 2 pF it reached 0.80 V at 1 us. The stored charge is not what limits it: storage
capacitors of 0.25 pF in place of 1 pF gave 0.83 V at 1 us. The switch bias is: with the batteries
set to 0.2 V (nMOS) and 0.12 V (pMOS) at t = 0, the array alone reached 1.0 V at 0.5 us.

The limiter loads the rising rail. Its 1 pF feed-forward capacitor holds the shunt gate at about
half the rail while the rail rises, and the 1 MOhm gate resistor discharges it with a time constant
of about 3 us. At a 0.75 to 0.85 V rail the 1500 um shunt then draws 3 to 4 uA, which is most of
what the array delivers there. The rail stalls where the shunt current equals the array current and
then follows the slow discharge of the shunt gate. The other blocks drew 0.8 pC in the first 2 us
with the first-cut array (limiter capacitor removed), most of it in the envelope detector.

The deep n-well diodes were not run separately. Their junctions add an estimated 0.1 pF to the rail.

## Fix
Each stage gets two start-up kick capacitors: CKN (0.43 pF) from NG to VDD and CKP (0.47 pF) from PG
to VSS. While the stage nodes rise from zero they divide a share of the rail onto each battery, so
the switches are biased before the clock runs. They have no DC path, and once the clock runs the
switched-capacitor refresh sets the batteries as before. The storage capacitor CS is 0.46 pF in
place of 1 pF. PCE at -5 dBm, 960 MHz, tt went from 19.1% to 19.6% with both changes.

The table below gives the rail on the startup bench deck at tt (array changes in scratch copies).

| array                            | limiter              | rail at 1 us | t_1v0_us |
|----------------------------------|----------------------|--------------|----------|
| first cut                        | as drawn             | 0.53 V       | none by 2.5 us |
| first cut                        | feed-forward removed | 0.55 V       | none by 2 us |
| kicks 0.23 and 0.29 pF           | as drawn             | 0.74 V       | none by 2 us |
| kicks 0.23 and 0.29 pF           | feed-forward removed | 0.82 V       | 1.28     |
| kicks 0.43 and 0.47 pF, CS 0.46 pF | as drawn           | 0.82 V       | 1.82     |
| kicks 0.43 and 0.47 pF, CS 0.46 pF | feed-forward removed | 1.06 V     | 0.92     |

With the final array (including the bias boost of the battery-tail note) the startup bench gave
1.79 us and a full ring swing at tt through signoff.

## Still open
At ss, 0 C the rail reached 1.0 V at 2.30 us and the ring had not finished a period by 2.0 us. The
array itself is slower there (0.35 V at 1 us). The limiter's feed-forward capacitor costs about
0.9 us at tt, and it is not part of this block.
