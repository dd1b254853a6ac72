# Limiter: feed-forward capacitor loads the rail at start-up

## Failure
From all nodes at zero at -10.7 dBm the rail reached 1.0 V on 2 pF at 2.38 us at ss, 0 C, against
2.0 us. A run of the whole front end with a sense source in each block's supply showed the limiter's
shunt drawing 3 to 4 uA while the rail rose through 0.8 V.

## Cause
The 1 pF feed-forward capacitor from VDD to the shunt gate forms a divider with the gate capacitance
of the 1500 um shunt (about 1.8 pF). A rail that rises by 1 V in about a microsecond puts about a third
of its rise on the gate, and the 1 MOhm gate resistor takes about 3 us to remove it, so the shunt
conducts long before the knee.

## Fix
The feed-forward capacitor is 0.2 pF (10 um by 10 um). On the same cells, startup at ss, 0 C moved
from 2.38 us to 2.03 us. The clamp at +5 dBm, ss, 0 C moved from 1.855 V to 1.863 V (bench limit), and
the loop phase margin from 78 to 83 degrees to 86 to 92 degrees (bench limloop, every corner, 10 uA to
2 mA).
