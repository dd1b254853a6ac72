# Rectifier: minimum-length pMOS replica sits near zero

A diode-connected `pfet_01v8_lvt` of 0.42/0.35 um carries 5 nA at a source-gate
voltage of only 0.10 V at tt and 6 mV at ff, 70 C. Narrow low-threshold pMOS
devices at their minimum length are nearly on at zero bias, so a replica of the
switch's own length gave a pMOS battery far below the 0.3 V at which the array
converts best.

The pMOS replica is now 0.42/1 um, which gives 0.31 V at tt, 0.48 V at ss, 0 C
and 0.11 V at ff, 70 C at 5 nA. The nMOS replica is eight 0.42/0.15 um
`nfet_01v8_lvt` in series, which keeps the switch's own channel length and gives
0.51 V at tt (0.62 V at ss, 0 C and 0.38 V at ff, 70 C).
