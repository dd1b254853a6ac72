# pce bench: typical battery start at the fast corner

## Failure
At ff, 70 C, -5 dBm, 960 MHz the pce bench printed 13.0% with the rail falling by 16 mV/us. The pMOS
batteries read 0.32 to 0.34 V against a 0.13 V replica.

## Cause
The deck started every battery at the typical replica voltages (0.50 and 0.30 V). At ff, 70 C the
pMOS replica is 0.13 V, so every pMOS switch started 0.17 V past its threshold and conducted both
ways. The pMOS bus can only pull its batteries down quickly. Upwards it has the 5 nA follower bias,
which needs far longer than the 6 us run, so the error stayed for the whole window.

## Fix
The deck starts the batteries at the corner's replica voltages (0.40 and 0.14 V at ff, 0.57 and
0.44 V at ss). The deck knows the corner only by its rail. The same point then gave 17.4%. The pMOS
batteries still rose to 0.22 to 0.24 V during the run, above their 0.14 V replica, which a pMOS bus
that pulls both ways would stop.

## Figures
The table below gives the pce bench at the points run after the start-up changes. The tt point
comes from a scratch run of the same deck before the bias boost was added (the boost is off in this
bench). The ss runs used the typical battery start. At ss the window holds a single bias-clock period.

| corner  | input                        | battery start | pce_pct | vout_v | drift_mv_us |
|---------|------------------------------|---------------|---------|--------|-------------|
| tt      | -5 dBm, 960 MHz, 20 kOhm     | typical       | 19.6    | 1.11   | -0.8        |
| ss_cold | -5 dBm, 860 MHz, 20 kOhm     | typical       | 18.9    | 1.09   | +13.5       |
| ss_cold | -5 dBm, 960 MHz, 20 kOhm     | typical       | 18.3    | 1.08   | +6.9        |
| ss_cold | -10.7 dBm, 915 MHz, 200 kOhm | typical       | 16.1    | 1.66   | +5.9        |
| ff_hot  | -5 dBm, 960 MHz, 20 kOhm     | typical       | 13.0    | 0.91   | -16.0       |
| ff_hot  | -5 dBm, 960 MHz, 20 kOhm     | corner        | 17.4    | 1.05   | -9.1        |
| ff_hot  | -10.7 dBm, 915 MHz, 200 kOhm | corner        | 10.7    | 1.35   | -1.4        |

At ss, 0 C and a 1.0 V rail the VBN follower runs out of headroom: in a DC run of the bias block
VBN sat 34 mV below its replica (0.537 against 0.571 V). It did not cost the -5 dBm rows at ss.
