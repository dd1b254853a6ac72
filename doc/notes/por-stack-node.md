# Power-on reset: re-assert stack node driven outside the rails

## Failure
The limit bench (whole IP at +5 dBm, every node at zero) printed a largest terminal-pair voltage of
8.5 V at tt, 5.98 V at ss, 0 C and 11.4 V at ff, 70 C, source to body of MLP1 in the re-assert
detector. On the por block alone, with the rail ramped from zero to 1.95 V in 1 us, the same
detector put its node N1 at 3.6 V while the rail was at 1.23 V and P1 at -0.42 V (tt).

## Cause
Each half of the low-Vt re-assert stack, and its copy, was two W 0.42 um, L 20 um devices in series,
because the kit's models stop at L 20.2 um. The node between them carries only a small junction and
the overlap of one channel edge, about 1 fF, against about 70 fF of gate on each device, and the
models split the channel charge 40/60 between drain and source. While the shared gate rose through
weak inversion the middle nodes moved smoothly by volts over a few hundred nanoseconds, which takes
only nanoamperes on 1 fF. A pMOS middle node can go below VSS, and an nMOS one above VDD, with its
junction reverse-biased, so nothing clamps them. The split of the channel charge is the likely
source of that current; it was not separated from other model terms. On the whole IP the faster
start and the rail's RF ripple drove P1 further.

## Fix
Each pair is now one L 20 um device (MLP, MLN and the copy MLM), so the stack has no inner node. The
stack and its copy carry about twice the current, 50 nA at 1.2 V, tt, and the re-assert level moves
by 15 mV at tt, -36 mV at ss, 0 C and +36 mV at ff, 70 C (por bench, 1 ms ramp). It removes
three MOSFETs, and the block now draws 93 nA once released on the iq bench (tt, 1.2 V), against
69 nA before.

The table below gives the largest terminal-pair voltage of any POR device on the same 1 us ramp to
1.95 V (rail 1.9499 V behind 100 ohm), with trapezoidal integration at the 55 ps step of the RF
benches.

| corner | before | after | worst pair after |
|---|---|---|---|
| tt, 27 C | 3.60 V (2 ns step) | 1.9510 V | QB 1.1 mV under VSS (MQP gate to source) |
| ss, 0 C | not run | 1.9531 V | POR_N 3.2 mV over the rail (MPO2 drain to body) |
| ff, 70 C | not run | 1.9499 V | the rail |

The figures are for the final sizes of the mismatch and re-assert notes. What is left over the rail
is feedthrough at the release edge, a few millivolts, and no attempt was made to remove it. On the
limit bench the clamped rail stays at or below 1.86 V. With the single-device stack alone and a 2 ns
step, the trapezoidal rule rang on HO for about 0.1 us after MNG turned on and read up to 2.011 V at
ss, 0 C, while gear integration at the same step read 1.9574 V, so that part is numerical.
