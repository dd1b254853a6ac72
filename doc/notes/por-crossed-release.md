# Power-on reset: late release at ss, 0 C on a fast ramp to 1.8 V

## Failure
At the crossed corner ss, 0 C, 1.8 V the reset released at 1.213 V on the 10 us ramp of the por
bench, over the 1.15 V limit. At the locked corner ss, 0 C the rail ramps to 1.2 V, so the 10 us
ramp rises at 0.12 V/us. Here it rises at 0.18 V/us.

## Cause
The release on a ramp is the static threshold, plus the detector's lag, plus the hold multiplied by
the ramp rate. At ss, 0 C the static threshold is about 0.86 V, the lag about 0.1 V, and the RC hold
about 1.26 us, which adds about 0.23 V at 0.18 V/us. The reset must be held at least 1 us, which
alone adds 0.18 V on this ramp, and the hold is already 0.80 us from a step at ff, 70 C, so the
hold cannot be shortened at ss, 0 C without falling under 1 us elsewhere. The 1 ms release at ff,
70 C keeps the static threshold from moving down.

## Runs
Each change below was made for the locked corners, and each was run at this corner as well.

| # | change | release, ss, 0 C, 1.8 V, 10 us ramp |
|---|---|---|
| 1 | as landed | 1.213 V |
| 2 | stack nMOS MNA and copy MNM as single W 6.72 um, L 1 um devices (mismatch note) | 1.188 V |
| 3 | as 2 with MPB at L 3.9 um, which centres the locked corners | 1.205 V |

Run 3 is the schematic, so this case is not mended, and no change aimed at this case alone was
tried. Mending it needs a hold whose length
spreads less over process and temperature than the RC into a Schmitt trigger does, so that it can
sit near 1 us at every corner.
