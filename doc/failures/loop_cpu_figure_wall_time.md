# The loop's CPU figure was wall time

## 1. Symptom

The loop bench's loop_cpu_s rose from about 210 s on a quiet machine to 330 to 380 s with other runs sharing it. In one 12-cycle design run it read 165 s while the whole `signoff sim` call, ngspice included, used 140 s of CPU.

## 2. Cause

ngspice's "Total analysis time", which the post script reads, is wall-clock time. So is the "Total elapsed time" of `rusage totalcputime`. Neither counts CPU, so both include the time the run waits for a core.

## 3. Fix

CPU time is read from the operating system (user plus system time of the ngspice process), for example through a wrapper that writes it into each run folder. The analysis time is kept only as a wall time.
