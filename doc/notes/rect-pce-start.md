# pce bench: batteries started off target

The first closed-loop run at -5 dBm printed pMOS batteries of 0.48 to 0.55 V
against a 0.31 V replica, and 14% PCE. The deck set the battery nodes but not
the flying-capacitor plates TP and BN, so the operating point left some flying
capacitors charged to nearly the whole rail. The first PH2 phase dumped that
onto the batteries. The followers only push one way, so the overcharged
batteries could drain only through the 5 nA follower bias.

The deck now starts each flying capacitor as PH1 leaves it (TN at VBN, BN at
VSS, TP at VDD, BP at VBP). The same run then gave batteries within 15 mV of
their replicas and 22% PCE.
