# Rectifier: batteries take 17 us to charge

From empty batteries on a forced 1.2 V rail with ideal bias clocks at
500 kHz (tt), the last of the twelve batteries reaches 90% of its settled
voltage after 17 us, where about 5 us was planned. The nMOS batteries get to
90% in 9 to 12 us and the pMOS batteries in 15 to 17 us.

The first PH1 phase charges the flying capacitors most of the way, because the
follower then has a large gate drive. The last tenth is slow. Within 50 mV of
its target a follower biased at 5 nA delivers only about 20 nA, while it
feeds 3.6 pF of flying capacitors on its bus. A stronger PH1 switch (MB1 at
1/0.5 um) changed nothing, which confirms that the bus, not the switch, sets
the tail.

This is not fixed yet. The planned fix is a start-up boost of the two follower
biases to about 150 nA, switched off after a fixed count of bias-clock periods
or by a comparator on the replica bus, and counted in the start-up budget.
