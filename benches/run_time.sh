#!/bin/sh
# CPU and wall time of the calling ngspice run, printed as figures at the end of a deck.
# ngspice runs this through sh -c, so the run is the nearest ngspice above this shell.
pid=$PPID
for step in 1 2 3 4; do
    [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat 2>/dev/null) || exit 1
done
[ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ] || { echo "run_time: no ngspice above this shell"; exit 1; }
awk -v up="$(cut -d' ' -f1 /proc/uptime)" -v hz="$(getconf CLK_TCK)" \
    '{printf "cpu_s = %.2f\nwall_s = %.2f\n", ($14 + $15) / hz, up - $22 / hz}' "/proc/$pid/stat"
