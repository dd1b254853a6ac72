#!/bin/sh
# ----------------------------------------------------------------------------
# ngspice_cpu.sh  user CPU of the calling ngspice run
# ----------------------------------------------------------------------------
# Called from a deck's control block by 'shell'; walks up to the ngspice
# process and writes its user time in seconds to ngspice.cpu in the run folder.

pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v hz="$(getconf CLK_TCK)" '{ printf "%.2f\n", $14 / hz }' /proc/$pid/stat > ngspice.cpu
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "ngspice_cpu: no ngspice process above $$" >&2
exit 1
