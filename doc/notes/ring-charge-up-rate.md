# ring_osc: settled clock slower after the consumer diode was split

This design was built and run but is not in the product, and its source is not kept: its charge-up
missed bat_settle at every corner (10.25, 20.1 and 19.8 us at tt, ss, 0 C and ff, 70 C), and its RDY
(5.61, 8.89 and 3.10 us) would have moved the demod pulse and the system lead-in later by several
microseconds of carrier, over CI's time. The landed ring and bias run at CLK/4 with REF's bypass on POR_N.

## Failure
To run the ring faster while the batteries charge, the 2 um consumer diode MB1 was split into two
1 um halves, one of them (MB1S) switched in by MBS once RDY is high. With both halves on, the settled
clock fell from 3.25 to 2.79 MHz at ff, 70 C, 1.8 V and from 1.41 to 1.29 MHz at ss, 0 C, 1.2 V
(ring bench, `signoff sim`, schematic), although the diode's width was unchanged.

## Cause
Not fully traced. The two narrow halves carry the same current at a smaller gate voltage than the one
2 um device, as a narrow-width shift of the lvt pMOS threshold would do, so the starvers mirror less
current. Shrinking MB1S to 0.8 um brought back only a third of the loss (2.88 MHz at ff, 70 C, 1.80 MHz
at tt), and the slower settled clock then delayed the charge-up's last transfers (batstart at tt
8.44 us against 6.31 us), so MB1S stays at 1 um.

## Fix
None. The clock stays inside the 1.2 to 4 MHz row at every corner and the ring draws less. The
crossed corner at ss, 0 C, 1.8 V, already under 1.2 MHz, loses about the same 8%.

The table gives the ring bench's figures with RDY high from 6 us.

| corner                 | CLK, settled | gap, settled | gap, charge-up | ring current |
|------------------------|--------------|--------------|----------------|--------------|
| ss, 0 C, 1.2 V         | 1.29 MHz     | 770 ns       | 198 ns         | 0.171 uA     |
| ss, 0 C, 0.8 V         | 1.02 MHz     | 753 ns       | 205 ns         | 0.097 uA     |
| ff, 70 C, 1.8 V        | 2.79 MHz     | 358 ns       | 97.6 ns        | 1.28 uA      |
| ff, 70 C, 0.8 V        | 5.07 MHz     | 186 ns       | 56.6 ns        | 0.436 uA     |

A first ring bench, with RDY rising at 12 us and the ring at three times its current while charging,
read the clock over a window that held 4 us of the charge-up rate and gave 4.04 MHz at ff, 70 C. RDY
now rises at 6 us, before the settled half that ring_fclk and ring_phase_gap are read in, and the
charge-up gap is read between 2 us and RDY.

These runs drove the mux from an RDY input through a local inverter. The input is now SLOW, made in
rect_bias, driven by the same bench source, with the inverter and every device of the same size.
