# Combiner paths differed with the stack position of their input

## 1. Symptom

The first combiner (NAND2, then three NAND3, an inverter and an output NAND3) gave delays from a phase rise to the output rise of 214 to 302 ps at tt, depending on the pulse. The output periods at an ideal 80 MHz drive spread by 120 ps.

## 2. Cause

When the input at the top of a NAND3 stack falls, the output charges alone. When the input at the bottom falls, the output must also charge the two internal stack nodes through the transistors that stay on. At the junction areas of the netlist this added 20 ps a position at each NAND3 level: 62, 83 and 101 ps in the first level and 58, 78 and 96 ps in the output gate. Widening the PMOS of the lower positions balanced the rising edges to 15 ps, but the falling edges still spread by 57 ps.

## 3. Fix

Each NAND3 now has three series stacks in parallel, one for each rotation of its inputs, with one third of the NMOS width in each. Every input then sits once at every position, so the three inputs of a gate are equivalent and all nine pulses see the same delay, rising and falling (0.0 ps spread in the nominal netlist). The cost is 24 more NMOS. The PMOS widths of the two NAND3 levels set the combiner's rise and fall delays within 4 ps at tt and 17 ps at ss.
