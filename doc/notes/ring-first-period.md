# ring_osc: first whole clock period after 2 us at ss, 0 C

## Failure
With the TSPC divider and the one-stage clock buffer, the startup bench at ss, 0 C gives
startup_ring = 91.6%, but the first whole CLK period (three alternating crossings of CLK/VDD through
90% and 10%) ends at 2.016 us, after the 2 us of the specification. The figure passes only because the
chain starts from CLK's unbiased rest level, about 22% of the rail, and the swing is taken from there.
The earlier ring ended its first whole period at 1.966 us.

The table below gives the crossings of each attempt (rise through 90%, fall through 10%).

| attempt | CLK crossings after IB flows | startup_ring | fclk at ff, 70 C |
|---|---|---|---|
| earlier ring (109 devices) | f 1.748, r 1.870, f 1.966 us | 100% | 3.24 MHz |
| CT4 from a4 to VDD, starvers 0.75/1.8 um | r 1.798, f 1.890, r 2.016 us | 91.6% | 2.67 MHz |
| CT4 from a4 to VSS | f 1.55 (buffer only), r 1.87, f 2.02 us | 0% | not run |
| CT3 and CT4 from a3 and a4 to VSS, starvers 0.62/1.5 um | r 1.780, f 1.924, r 2.104 us | 91.6% | not run |
| CT4 from a4 to VDD, starvers 0.62/1.5 um | r 1.790, f 1.870, r 1.972 us | 100% | 4.43 MHz |

## Cause
The ring starts moving at about 1.75 us in every attempt, when the reference current arrives on a rail
of about 0.85 V, so two half periods must fit in the remaining 0.25 us. At that rail this ring is slower
than the earlier one relative to its settled 1.2 V frequency (1.02 MHz at 0.8 V against 1.40 MHz at 1.2 V,
where the earlier ring gave 1.08 and 1.41 MHz). A tilt capacitor on a slow ring node adds about 3 fF and
slows the first periods further. Shorter starvers bring the period inside 2 us but take the clock to
4.43 MHz at ff, 70 C, 1.8 V, over the 4 MHz limit.

## Fix
The ring keeps its first-cut stages, tilt devices and clock buffer, and takes only the TSPC divider and
the static NOR phases from this redraw: 69 devices instead of 109 (60 in the redraw). The startup bench
at ss, 0 C then gives a first whole CLK period ending at 1.960 us (crossings at 1.720, 1.866 and
1.960 us), startup_time 1.969 us and startup_ring 100% (`signoff sim`, startup, ss_cold, schematic), and
the ring bench gives 1.97, 1.41 and 3.25 MHz at tt, ss_cold and ff_hot, as before the redraw.
