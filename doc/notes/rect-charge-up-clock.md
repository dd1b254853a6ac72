# Rectifier bias: charge-up clock, ready count and start-up load

This design was built and run but is not in the product, and its source is not kept: its charge-up
missed bat_settle at every corner (10.25, 20.1 and 19.8 us at tt, ss, 0 C and ff, 70 C), and its RDY
(5.61, 8.89 and 3.10 us) would have moved the demod pulse and the system lead-in later by several
microseconds of carrier, over CI's time. The landed ring and bias run at CLK/4 with REF's bypass on POR_N.

## Design
RDY comes from a switched-capacitor count in rect_bias. POR_N resets VT to the rail, and each PH2
shares the 14 fF capacitor CST (emptied on PH1) with the 80 fF on VT, so VT falls by about 0.84 of
itself a transfer, as a battery closes its gap. The inverter on VT trips after about seven transfers,
and MCH then holds VT low until POR_N falls. RDY ends the bias boost, which runs from power-up, and
ends REF's bypass in the envelope detector. SLOW (POR_N low or RDY high, a NAND in rect_bias) stops
the charge-up clock: while SLOW is low, the divider's second flop is clocked by CLK itself (ring_osc's
mux on AM), so PH1 and PH2 come at CLK/2, and MBS leaves half of the ring's consumer diode out, so
CLK runs at twice its rate.

## Failure 1: charge-up at CLK/2 alone
With the ring at its normal rate, the charge-up transfers came 1.02 us apart at tt and the last
battery reached 90% after 8.23 us, against 8.70 us with CLK/4 throughout (`signoff sim`, a scratch
copy of batstart writing the batteries, tt, schematic).

A transfer closes 41% of a battery's gap, not the 60% of the flying capacitor against the battery
alone, because the start-up kick capacitors CKN and CKP add 0.42 and 0.46 pF to the 0.4 and 0.8 pF
batteries. The flying capacitors do reach the bus in each PH1 (within 1 mV at tt), so the number of
transfers, about five, and their rate set the charge-up. The bus targets themselves creep by about
10% over the first 10 us, and the stage nodes drift as the switches approach threshold (N1 fell
from 0.60 to 0.42 V between 4.5 and 7.6 us in one run). A pMOS battery follows 37% of its stage
node's drift through CKP, so the stage-1 pMOS battery lost 10 to 18 mV/us between transfers. The
ring was therefore run at twice its current while charging.

## Failure 2: the start-up rail
With the charge-up clock and a boost of m 40 from power-up, the startup bench at ss, 0 C reached
1.0 V at 2.028 us, over the 2.0 us row (1.969 us before). The faster ring, the phases at CLK/2 and
the larger boost all load the weak rail while it rises. SLOW now keeps the charge-up clock off under
reset, and the boost copies stay at m 20.

## Attempts
The table gives each attempt (batstart at tt and startup at ss, 0 C, `signoff sim`, schematic).

| # | bias while charging                                            | RDY     | last battery at 90% | start-up to 1.0 V |
|---|----------------------------------------------------------------|---------|---------------------|-------------------|
| 0 | CLK/4 throughout, timer boost m 20 (landed before)             |         | 8.70 us             | 1.969 us          |
| 1 | CLK/2 until RDY, boost m 20                                    | 6.68 us | 8.23 us             |                   |
| 2 | CLK/2 until RDY, boost m 40                                    | 6.06 us | 7.74 us             |                   |
| 3 | ring at twice its current and CLK/2 from power-up, m 40        | 4.54 us | 6.31 us             | 2.028 us          |
| 4 | as 3, ring at three times its current                          | 3.77 us | 8.05 us             |                   |
| 5 | as 4, RDY after ten transfers                                  | 5.30 us | 7.05 us             |                   |
| 6 | as 3, MB1S 0.8 um (ring_osc rate note)                         | 4.54 us | 8.44 us             |                   |
| 7 | as 3, m 20, ring at its normal rate under reset                | 4.46 us | 10.96 us            | 2.005 us          |
| 8 | as 7, m 40                                                     |         |                     | 2.027 us          |
| 9 | charge-up clock only after POR_N, boost m 40 from power-up     | 5.08 us | 6.74 us             |                   |
| 10 | charge-up clock and boost m 40 only after POR_N               | 5.19 us | 15.1 us             | 1.991 us          |
| 11 | charge-up clock only after POR_N, boost m 20 from power-up    | 5.61 us | 10.25 us            | 1.996 us          |

Attempt 11 is in the schematic. In it eleven of the twelve batteries are at 90% by 5.45 us at tt and
the stage-3 pMOS battery by 10.25 us.

## Corners
The table gives attempt 11 at the three corners (batstart, `signoff sim`, schematic).

| corner          | POR_N release | RDY     | last battery at 90% | last battery   |
|-----------------|---------------|---------|---------------------|----------------|
| tt, 1.5 V       | 0.74 us       | 5.61 us | 10.25 us            | stage-3 pMOS   |
| ss, 0 C, 1.2 V  | 1.04 us       | 8.89 us | 20.1 us             | stage-4 nMOS   |
| ff, 70 C, 1.8 V | 0.52 us       | 3.10 us | 19.8 us             | pMOS, stages 1 to 4 |

At ss, 0 C the middle stages' batteries gain about 8% of their gap a transfer, not 41%, because their
refresh transmission gates are barely on at a 1.2 V rail (design review C2), and they settle to
different voltages (0.33 to 0.47 V for the nMOS batteries). At ff, 70 C the batteries settle to
spread values (0.46 to 0.56 V nMOS, 0.22 to 0.38 V pMOS), and the last four cross 90% together at
19.8 us. A faster clock cannot mend either.

## Still open
bat_settle is missed. The last battery is always a pMOS battery, whose final value moves from run to
run (0.25 to 0.35 V at tt) with the stage nodes' history, and which creeps with its stage node for
10 to 15 us at CLK/4 after RDY. The fix is the architecture's "no rail coupling" item: with CKP gone
once the clock runs, a battery no longer follows its stage node. The boost that helps the batteries
also loads the start-up rail, so it cannot simply be made larger.
