# ring_osc: starvers dumped charge into the ring

## Failure
With starving devices of W 4 um and L 2 um the ring ran at about 20 MHz, its nodes swung only from
0.1 V to 0.9 V at a 1.2 V rail, and the block drew 2.4 uA.

## Cause
While an input device is off, its starver charges the internal node between them to the rail. The
drain of a 4 um starver holds more charge than the ring node, so when the input device turns on the node
jumps most of the way at once. The stage delay was set by charge sharing, not by the starving current.

## Fix
The starvers are now minimum width (0.42 um), with L setting the current (0.58 um pMOS, 1.4 um nMOS), so
their drain charge is small against the ring node. At 1.2 V, tt the ring runs at 2.6 MHz and the whole
block draws 0.42 uA.
