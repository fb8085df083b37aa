#!/bin/sh
# ----------------------------------------------------------------------------
# cpu_time.sh             CPU time of the calling ngspice process
# ----------------------------------------------------------------------------
# An argument names the figure (cpu_s by default), so a deck can print the
# time at the end of each part.
name=${1:-cpu_s}
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu_time.sh: no ngspice process above this shell" >&2; exit 1; }
awk -v hz="$(getconf CLK_TCK)" -v name="$name" '{printf "%s = %.1f\n", name, ($14 + $15) / hz}' /proc/$pid/stat
