# Demodulator: reference held above a carrier that came back weaker

## Failure
System bench at tt: DOUT followed the delimiter's fall and then stayed low (five frame errors).
A stand-alone run of envdet and hcomp (ideal 1.1 V rail, carrier through 1 kOhm, RF peak
stepped as the rectifier's load makes it move: 0.55 V falling to 0.42 V by 4 us, the delimiter, the
carrier back at 0.38 V) showed the same: REF stood at 0.619 V at the end of the delimiter, ENV came
back at 0.616 V, and DOUT rose only 2 us later, when the carrier had grown again.

## Cause
The reference resistor MR is an nMOS whose gate sits one diode drop (MBD) above E2. When E2 rises
its gate drive grows with E2 - REF and REF follows quickly; when E2 falls below REF its gate drive
is fixed and it carries only its 1/16 share of the diode current, about 1.8 nA. REF was a peak
detector that leaked 1.8 mV/us, not the 20 us average of the plan. A carrier that comes back a
few per cent weaker after a delimiter (the rail is recharging the 330 pF and the rectifier takes
more current) leaves ENV under REF.

## Fix
MR is 2 um by 2 um, 1/4 of MBD: REF still follows a rise of E2 quickly, and leaks down at about 6.6
mV/us at tt (stand-alone run above), so it loses about 85 mV over a 12.5 us delimiter, less than the
ENV to REF offset plus the distance to ENV's low level, and follows a carrier that weakens after
start-up or after a delimiter. In the same stand-alone run DOUT rose 0.25 us after the midpoint of
the edge where the carrier came back at 0.38 V, and followed the data-0 pulse (fall 0.2 us, rise 0.2
us).
