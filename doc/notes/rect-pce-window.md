# pce bench: no whole bias-clock period at ss, 0 C

## Failure
In a clean-clone CI run after the ring's divider was redrawn, both -5 dBm pce points at ss_cold ended
with "no whole clock period after 1e-6 s", so pce_m5dbm had no figure there.

## Cause
The deck averages over whole PH1 periods after 1 us, and PH1 runs at CLK/4, 2.8 us a period at
ss, 0 C. From the deck's operating point PH1 rose at 0.45 us and 3.2 us, and the next rise fell just
after the run's end at 6 us. The earlier divider started in another state, so its rises happened to
fit, and the window had no margin at the slowest corner.

## Fix
The deck runs 7 us of RF. The ss_cold points then give one whole period (22.5% and 20.3% at 860 and
960 MHz, CI run); the batteries are printed over the last 0.4 us. Two whole periods at every corner, as
revision 3 of the architecture asks, need about 9.5 us, which waits for the deck from the physical
start (pending pce_start).
