#!/bin/sh
# ----------------------------------------------------------------------------
# cpu_time.sh             CPU time of the calling ngspice process
# ----------------------------------------------------------------------------
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu_time.sh: no ngspice process above this shell" >&2; exit 1; }
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15) / hz}' /proc/$pid/stat
