# L-match tuning

The match is one series inductor (Q 30 at 915 MHz, off-core) and one shunt
capacitance at RF, tuned once at 915 MHz and tt. Its values are in
`bench/lmatch.inc` and every bench uses them unchanged.

## 1. Input resistance of the rectifier

The rectifier alone was driven from an ideal sine on a fixed rail, with ideal
bias clocks and a 20 nA IB_REC sink. The input resistance R_p is the peak
voltage squared over twice the average input power, and C_in the quadrature
part of the fundamental current.

| run                          | rail   | peak    | output  | R_p      | C_in   | rectifier efficiency |
|------------------------------|--------|---------|---------|----------|--------|----------------------|
| first cut, 0.2 pF batteries  | 1.0 V  | 0.47 V  | 55 uA   | 412 Ohm  | 332 fF | 20.5%                |
| first cut, 0.2 pF batteries  | 1.2 V  | 0.33 V  | 10.4 uA | 928 Ohm  | 198 fF | 21.3%                |
| first cut, 0.2 pF batteries  | 1.2 V  | 0.29 V  | 4.1 uA  | 1271 Ohm | 182 fF | 15.0%                |
| final array                  | 1.2 V  | 0.28 V  | 9.1 uA  | 1333 Ohm | 181 fF | 36.9%                |
| final array                  | 1.19 V | 0.42 V  | 38 uA   | 522 Ohm  | 270 fF | 26.9%                |

The first cut gave R_p of about 0.41 kOhm at the -5 dBm point (1.0 V into
20 kOhm) and about 1.05 kOhm at sensitivity (7.7 uA at 1.2 V). The match was
designed for their geometric mean, 0.66 kOhm. For the final array the
interpolated values are about 0.40 kOhm at -5 dBm (61 uA at 1.19 V) and
about 1.4 kOhm at sensitivity, with a geometric mean of about 0.75 kOhm.

## 2. Values

For 0.66 kOhm from 50 Ohm, with the inductor's own loss, the loaded Q is 3.3.
The series inductor is 32 nH (6.1 Ohm of loss at 915 MHz) and the total shunt
capacitance at RF about 0.87 pF. The rectifier's C_in (about 0.2 to 0.27 pF),
the envelope detector's coupling (50 fF), the RF wire load (20 fF) and the pad
(0.1 pF) are part of it. C_p with pad and detector coupling is therefore about
0.45 pF, inside the 0.9 pF allowed.

## 3. Runs and choice

The closed-loop runs used the scratch front end (rectifier array, ideal bias
clocks, 20 nA IB_REC, 1.7 uA of block current, no limiter) with the deck of
the pce bench, at tt.

| shunt C | row        | input             | PCE    | rail    | drift        |
|---------|------------|-------------------|--------|---------|--------------|
| 0.45 pF | pce_m5dbm  | -5 dBm, 860 MHz   | 22.3%  | 1.19 V  | +1.8 mV/us   |
| 0.45 pF | pce_m5dbm  | -5 dBm, 960 MHz   | 18.5%  | 1.08 V  | -0.3 mV/us   |
| 0.45 pF | vout_sens  | -10.7 dBm, 915 MHz| 27.9%  | 2.18 V  | +139 mV/us   |
| 0.41 pF | pce_m5dbm  | -5 dBm, 860 MHz   | 21.2%  | 1.16 V  | +1.7 mV/us   |
| 0.41 pF | pce_m5dbm  | -5 dBm, 960 MHz   | 19.1%  | 1.10 V  | -0.4 mV/us   |
| 0.41 pF | vout_sens  | -10.7 dBm, 915 MHz| 19.9%  | 1.84 V  | +67 mV/us    |
| 0.41 pF | vout_m13dbm| -13 dBm, 915 MHz  | 16.9%  | 1.30 V  | +20 mV/us    |

At sensitivity the rail was still rising past 1.8 V with no limiter (the runs
start from 1.3 V), so vout_sens has far more margin than pce_m5dbm. The smaller margin is pce_m5dbm at 960 MHz. Lowering
the shunt capacitor to 0.41 pF moved the match up in frequency and raised that
figure from 18.5% to 19.1%, so 0.41 pF was chosen. A lower design resistance
would shift more margin from vout_sens to pce_m5dbm and has not been tried.
