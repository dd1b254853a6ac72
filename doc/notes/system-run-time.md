# System: whole-preamble run stopped by its time limit

## Failure
The system bench over the whole Gen2 preamble (57.6 us of RF: 4 us of CW, then delimiter, data-0,
RTcal and TRcal, 2 us after) was run once at tt (signoff sim system, tt, schematic). ngspice had not
finished when the bench's 90-minute limit stopped it, after 5372 s of user CPU, so it gave no figure.

## Cause
A copy of the deck cut to 9.15 us (same start and step, shorter symbols) took 984 s of user CPU at tt
and gave no frame error (with the earlier 2 um by 2 um MR), about 108 s per microsecond of RF. At that rate the whole deck needs about
104 CPU-min, with the machine shared by other runs. The step is already the RF step of the RF source
include (1/20 of a period); the cost per microsecond is set by the front end's RF-rate path.

## Fix
The bench's limit is 150 minutes, so that the run can finish at today's cost. This is over the budget
of no single run above 35 minutes, and stays open until the cost per microsecond of RF is at least
halved (fewer MOSFETs on the RF-rate path). The whole-preamble figures (frame_errors, vrail_min_v,
the delays and vrail_return_mv) are not measured yet.
