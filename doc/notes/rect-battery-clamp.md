# Rectifier: pMOS batteries climbing past their replica at ff, 70 C

## Failure
At ff_hot the pMOS batteries (VOUT - PG) climbed from their 0.14 V replica to above 0.3 V while the
carrier was on, and the rail and the PCE fell with them. The pce deck of the time started the
batteries at the corner's replica voltages and averaged from 1 us to 7 us, before the climb showed.
With the deck that judges the last two whole PH1 periods, starting each battery at its replica
(rows pce_settled_m5dbm and pce_settled_sens), the landed circuit at ff_hot, -10.7 dBm, 200 kOhm
ended a 14 us run at 1.10 V with the rail falling 46.9 mV/us and the pMOS batteries at 0.33 V; at
-5 dBm, 960 MHz it read 12.8% and fell 11.5 mV/us (`signoff sim`, default tolerance).

## Cause
Three faults added up.
- Each bus follower pulled one way only: the pMOS bus could raise a battery through its follower but
  lower it only through the 5 nA follower bias, so a battery that passed the bus level kept it.
- At ff, 70 C the followers leaked past their 5 nA bias. With no load the pMOS bus sat 0.24 V above
  its replica and the nMOS bus 0.14 V above (DC run of rect_bias, 20 nA into IB_REC), and their
  short channels (0.35 and 0.15 um) added a DIBL offset that the replica diodes, at a third of
  their drain voltage, did not share.
- The default reltol of 1e-3 added a false charge of a few nA to every pMOS battery under the carrier
  (battery tolerance note), which read as a climb at every corner.

At ss, 0 C the feed was dead as well: a battery started at its replica on a forced 1.2 V rail lost
charge across each PH2 (least step -0.74 mV, livefeed), because MB1 and the standard-Vt transmission
gates of the middle stages barely conduct there.

## Fix
- Across every battery a diode-connected device of its switch's type in the switch's own well: MCN,
  standard-Vt nMOS 0.42/0.15 um from NG to VIN, and MCP, low-Vt pMOS 0.42/1 um from VOUT to PG. A
  battery above its level now discharges through its own clamp, which carries 5 nA at the level and
  ten times that 0.09 V above it. This is the topology of the reference tag's rectifier ("A passive
  UHF RFID tag chip with a dual-resolution temperature sensor in a 0.18 um standard CMOS process",
  section 3.2).
- The nMOS replica is one MCN device (the eight 0.42/0.15 low-Vt devices in series are gone), so the
  bus follows the clamps over process and temperature.
- The refresh gates at mid-rail are low-Vt (MB3N, MB4N, MB4P, MB7N, MB7P, MB8P), MB3P is standard-Vt,
  MB1 is 1 um wide in its own p-well on VBN and MB6 sits in its own n-well on VBP, so the feed is live
  at ss, 0 C on a 1.2 V rail.
- The followers run at 20 nA (four units), MNF and its replica at L 0.5 um and MPF and its replica
  at L 1 um. MNF has 12 units, so that at the clamps' load the nMOS bus sits about 15 mV above the
  replica and each nMOS battery settles at it. The boost copies take the new lengths.
- The kick capacitors grew by a quarter (533 and 587 fF), which brought the start-up at ss, 0 C from
  2.006 us to 1.829 us on these cells.
- The pce deck runs at reltol 1e-4 for 12 us, with the start-up timer of the bias run out.

## Level
The battery levels were chosen by a sweep of the six-stage array with ideal batteries (the switches,
pump and storage capacitors of rect_cell, a DC source in place of each battery, the L-match and
source of the benches; 4 us, averages over the last microsecond; ngspice on scratch decks). The best
levels, and the PCE at -5 dBm, 960 MHz into 20 kOhm and the rail at -10.7 dBm into 200 kOhm with
1.4 uA (tt), 1.2 uA (ss_cold) or 2.5 uA (ff_hot) of other load there:

| corner  | best nMOS level | best pMOS level | PCE   | rail    | PCE 0.05 V under / over the nMOS level |
|---------|-----------------|-----------------|-------|---------|----------------------------------------|
| tt      | 0.50 V          | 0.30 V          | 21.6% | 1.93 V  | 20.8% / 20.9%                          |
| ss_cold | 0.55 to 0.60 V  | 0.45 V          | 22.3% | 2.04 V  | 21.4% / 22.2%                          |
| ff_hot  | 0.40 to 0.45 V  | 0.10 to 0.15 V  | 20.0% | 1.70 V  | 19.9% / 18.1%                          |

The replica devices land on those levels at 5 nA (DC sweep of one diode-connected device, body on
source): the standard-Vt nMOS 0.42/0.15 um at 0.487, 0.590 and 0.375 V and the low-Vt pMOS 0.42/1 um
at 0.307, 0.479 and 0.112 V at tt, ss_cold and ff_hot, where a whole switch finger sits at 0.295,
0.383 and 0.182 V (nMOS) and 0.076, 0.225 and 0.003 V (pMOS). So the clamps are those devices.

## Attempts
Each row is the pce deck from the replica start unless named otherwise (`signoff sim`, schematic).

| # | change | tolerance | ff_hot, -10.7 dBm | ff_hot, -5 dBm, 960 MHz | tt, -10.7 dBm |
|---|--------|-----------|-------------------|--------------------------|---------------|
| 0 | landed circuit | 1e-3 | 1.10 V, falling 46.9 mV/us | 12.8%, falling 11.5 mV/us | 1.47 V, falling 17.5 mV/us |
| 1 | clamps on the landed bias | 1e-3 | 1.33 V, 0.2 mV/us, batteries 1.0 mV/us (14 us) | 16.5%, rail -2.2 mV/us (14 us) | pMOS batteries climbing to 0.39 V |
| 2 | 1 and low-Vt gates, MB1 and MB6 wells, flying caps 0.25 and 0.3 pF | 1e-3 | 1.33 V, batteries 1.6 mV/us (16 us) | 16.0%, rail -10 mV/us | pMOS batteries at 0.41 V |
| 3 | 2 with the first flying caps, followers at 20 nA with long channels | 1e-3 | 1.33 V, batteries 0.96 mV/us | 16.4%, rail -1.9 mV/us | 13.6%, pMOS batteries climbing 3.7 mV/us |
| 4 | 3 at reltol 1e-4, boost removed, MNF 12 units (12 us) | 1e-4 | 1.354 V, batteries 1.6 mV/us | 17.4%, batteries 0.33 mV/us | 1.539 V, batteries 1.8 mV/us |

Attempt 4 met every PCE and output row, but from a 1.2 V rail with every battery empty (system)
the pMOS batteries charged so slowly without the boost (bat_settle 18.8 us at tt) that the envelope
drifted under REF during the frame at tt: 3 frame errors where the landed circuit had none. Holding
capacitors on the follower gates and a stronger pMOS follower (80 nA) charged faster (13.7 us) but
slowed the start-up at ss, 0 C to 2.004 us. The boost of the landed bias was put back with the new
lengths, which gave 0 frame errors at tt and bat_settle of 10.2, 10.8 and 11.3 us, and 2.006 us of
start-up at ss, 0 C, mended by the larger kick capacitors.
