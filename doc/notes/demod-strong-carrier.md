# Demodulator: no rising edge at ff, 70 C, -3 dBm

## Failure
In the whole-IP demodulator bench at ff, 70 C, a 1.8 V rail and -3 dBm, DOUT fell on the pulse and
never rose again (four bit errors). The same bench passed at -10.7 dBm and at the other corners.

## Cause
The carrier at the RF pin is not constant while the front end settles. It steps down by 5 to 10% at
edges of the bias clock as the rectifier batteries charge, and after a 2 us pulse it comes back 4 to 7%
lower than before. At ff and -3 dBm the RF peak fell from 0.75 V to 0.61 V between the release of the
reference (1.1 us) and the end of the pulse, so ENV fell by about 0.1 V. The fixed 60 mV offset between
ENV and REF was used up before the pulse, and after it ENV stayed 17 mV under REF. The common mode was
not the problem: ENV sat near 0.9 V on a 1.8 V rail, well inside the comparator's input range.

## Fix
The offset follower has its own coupling capacitor (CC2, 37 fF) with 4.5 fF to VSS at its gate, so
it sees less of the carrier than the envelope follower and the offset grows with the carrier: about
44 mV with no carrier plus about 13% of the envelope swing. At -10.7 dBm the offset at CW stays under
a third of the 80% step, and at -3 dBm it covers the carrier droop. The notes on bias settling, the
release delay, the bypass well and the follower offset describe the other changes of this pass.
