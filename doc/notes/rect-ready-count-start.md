# Rectifier bias: ready count tripped before the ring ran

This design was built and run but is not in the product, and its source is not kept: its charge-up
missed bat_settle at every corner (10.25, 20.1 and 19.8 us at tt, ss, 0 C and ff, 70 C), and its RDY
(5.61, 8.89 and 3.10 us) would have moved the demod pulse and the system lead-in later by several
microseconds of carrier, over CI's time. The landed ring and bias run at CLK/4 with REF's bypass on POR_N.

## Failure
The first batstart run of the ready count gave RDY 42 ns into the run, so the boost and the charge-up
clock ended at once. The batteries were then charged by the plain CLK/4 bias and the last one reached
90% after 18.7 us at tt (`signoff sim`, batstart, schematic).

## Cause
The bench starts from an operating point with the rail at its value, so POR_N is already high and the
count is never reset. In that operating point the ring sits at its balanced mid-rail state and PH1 and
PH2 are both part-way on, so MCE and MCX together short VT to VSS as soon as the transient begins. In
the product the POR holds POR_N low while the rail comes up, MCR holds VT at the rail, and the ring is
running by the time the reset ends.

## Fix
The batstart bench presets the POR's delay capacitor empty (`.ic` on its node D), so POR_N holds the
count in reset for the POR's own delay (0.74 us at tt) while the ring starts, as after power-up. A
start from all nodes at zero (`uic`) was tried first: the rail step kicked the batteries through the
start-up kick capacitors (the stage-6 pMOS battery at -0.8 V after 10 ns) and the pMOS bus sat 0.1 V
under the rail for 8 us, so that start measured the kick, not the charge-up, and was dropped.
