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

Run 3 is the schematic. The runs below start the hold before the release threshold, so that a fast
ramp does not add it to the release level. They are not landed.

| # | change | release, ss, 0 C, 1.8 V, 10 us ramp |
|---|---|---|
| 4 | hold capacitor from D to VDD, discharged through RD once LO is high, Schmitt trips on a falling D | 1.303 V |
| 5 | as 4, Schmitt pull-ups W 2 um, pull-downs W 0.42 um | 1.225 V |
| 6 | as 5, Schmitt feedback pMOS at L 4 um | 1.190 V |
| 7 | D charged from VDD through RD, emptied by an inverter of LO, latch set by HO alone, POR_N the NOR of latch and Schmitt | 1.020 V |
| 8 | as 7, RD at L 1100 um (1.0 MOhm) and MCD at L 14.5 um (2.2 pF), MON3 at W 1 um | 1.020 V |
| 9 | as 8, RD at L 1520 um (1.38 MOhm) and MCD at L 5 um (0.75 pF), the landed RC at half the charge | not run |

In runs 4 to 6 the capacitor to VDD lets D follow the rail, so D stays about the ramp rate times RC
above its step response, and at ss, 0 C the falling trip of the Schmitt sits near the rail less a pMOS
threshold (about 0.3 V at a 1.2 V rail). Run 7 takes the hold out of the release on a ramp. The timer
has run out by the time the release detector trips, and only a ramp much faster than 10 us leaves the
hold to end the reset.

Run 8 gives the figures below on the por bench and on a rail step (`signoff sim`, schematic, scratch
copies of the por bench with inner nodes saved). The hold is the time from the rail passing 0.7 V to
POR_N rising, on a 10 ns step to the corner's rail. On the same step the landed cells hold 0.75 us at
tt, 1.08 us at ss, 0 C, 0.53 us at ff, 70 C and 0.77 us at ss, 0 C, 1.8 V, so they do not hold 1 us from
a step to 1.5 or 1.8 V.

| corner | 10 us ramp | 1 ms ramp | hold from a step | re-assert, 1 ms ramp |
|---|---|---|---|---|
| tt, 27 C | 0.955 V | 0.850 V | 1.52 us | 0.649 V |
| ss, 0 C | 0.997 V | 0.872 V | 2.09 us | 0.482 V |
| ff, 70 C | 0.906 V | 0.840 V | 1.08 us | 0.647 V |
| ss, 0 C, 1.8 V | 1.020 V | 0.878 V | 1.57 us | not run |
| fs, 27 C, 1.2 V | 0.905 V | 0.809 V | not run | 0.688 V |

The release levels and holds were run before MON3 was widened, the re-assert levels after. The
re-assert levels are the rail where POR_N falls through half the rail, read at a 0.1 us time step,
so they do not fall on the 2 us grid of the por bench. The landed cells give 0.563 V at ss, 0 C and 0.694 V at fs
on the same deck. After a dip to 0.2 V and back in 0.1 us, run 8 held the reset 1.78 us at ss, 0 C and
1.01 us at ff, 70 C, against 0.13 and 0.59 us for the landed cells, because the inverter of LO empties
D whenever LO falls. It keeps 36 MOSFETs (MON4 and MOP4 out, the inverter in).

Run 8 fails the start-up. On the startup bench at ss, 0 C (whole IP, -10.7 dBm, 2 pF) the rail reached
1.0 V at 2.110 us against 1.969 us, and the first whole CLK period ended at 2.086 us, so startup_time
and startup_ring both missed (tt 1.004 us and 100%). The timer draws its charge, RD current for about
the hold, while the rail climbs from about 0.3 to 1.0 V. That is about 1.3 pC against the 2 pC that
the 2 pF load takes to 1.0 V. The landed timer draws its charge only after the release detector trips,
near 0.95 V. Run 9 halves the charge at the landed RC and still reached 1.0 V at 2.052 us, with the
first whole CLK period ending at 2.038 us. Any RC timer that runs from the rail during the ramp draws
about the hold times the rail over RD, so it needs a resistor of several megaohms to fit the start-up
margin of about 30 ns at ss, 0 C.

This case is not mended. A hold that sits near 1 us at every corner, or a timer with a much larger
resistor or a smaller charge, is still what it needs.
