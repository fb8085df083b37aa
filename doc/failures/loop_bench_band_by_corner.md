# Loop bench could not choose the start band by corner

## 1. Symptom

The loop deck chose the core's model with an `.if (vdd > 1.85)` block, so that ff would start in band 1 and tt and ss in band 0, as the band search keeps them. Every run stopped before the transient, with ngspice reporting undefined parameters of the kit's models (crdlm2, rrdl, cp1f and others).

## 2. Cause

Any `.if` block in a deck that also reads the kit's model files breaks ngspice 45's parameter substitution in those files. A deck of the kit's header, `.if (1)` and one cap_mim_m3_1 fails the same way. The band cannot be passed another way, because sim_args is a list of strings and takes no parameter, inside or outside the quotes.

## 3. Fix

The deck writes its start band into start_band.txt in the run folder from a `.csparam` before the analysis (`echo $&start_band > start_band.txt`), and the co-simulation wrapper reads it when sim_args carries `+band_from_file`. ngspice's own `echo` with redirection is used, because the output of a `shell` command does not reach the file, and the file's name is fixed because ngspice reads an = inside a sim_args string as a parameter expression. The ff loop run now starts in band 1 and locked (0.04 ps), and a testbench case reads the band from such a file.
