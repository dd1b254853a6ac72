# Rectifier: bias batteries too soft for the switch gates

With 0.2 pF batteries the rectifier converted 21% at the sensitivity point
(1.2 V rail, 0.33 V peak at RF, tt) where the same array with ideal batteries
converted 30%. The switch gates were not held. The pMOS switch (24/0.35 um)
has about 80 fF of gate capacitance to X, so on a 0.2 pF battery its gate
followed about a quarter of the RF swing of X, and the nMOS gate about a
tenth. The gate-source drive at the conduction peak shrank by the same share.

The batteries are now 0.4 pF (nMOS, about 13 times the MN gate) and 0.8 pF
(pMOS, about 10 times the MP gate). With the 0.8 pF battery the same run
converted 32% (16.5 uA out of the 1.2 V rail at 0.33 V peak). The flying
capacitors grew with them to 1.5 times their battery, which keeps the charge-up
near 2.5 bias-clock periods.
