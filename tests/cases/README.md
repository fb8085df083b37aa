# Test cases

These inputs were made for the project's tests. rc_pulse.txt and rc_pulse.log were written by ngspice 45 from rc_pulse.sp, a kit-free RC deck, with `ngspice -b rc_pulse.sp > rc_pulse.log` in this folder.
