# Corrector swallows the reference at ss, -40 C and 1.71 V

## 1. Symptom

In the corrector bench at ss devices, 1.71 V and -40 C (res and cap high, schematic netlists), no run gave a duty figure, at 40 and 80 MHz and 40, 50 and 60% input, with the line's driver both before and after its filtered load gate. With a 40% input at 80 MHz, the corrector's first stage passed no reference pulse during the preset, and after the release phi0 rose only once in about 18 reference cycles (at 225 and 451 ns). The controls swung between about 0 and 0.75 V in a slow relaxation cycle and never settled. The corrector_rails bench at the same condition gave no figure either.

## 2. Cause

During the preset both controls sat at 0.147 V, far below the balance point of the stages. The source side of the corrector's pump had run out of headroom. Its PMOS cascodes (M14, M15, pfet_01v8_lvt) have their gates at the pump's vref, 0.80 V at this condition, and a threshold of 0.72 V, so their sources sat at 1.51 V. That left about 0.2 V for the source mirror M8 and its switch, and M8 ran in triode with 0.10 V across it and gave only 8.2 uA. The common-mode feedback was at its limit (pcm at 0.47 V), so the controls fell until the sink, starved in turn, matched that current. At the locked ss corner the same parts run at 125 C, where the thresholds are lower and the source has room.

## 3. Fix

None yet; the circuit is unchanged. The source's cascode gate (or vref) needs room for the mirror and switch at 1.71 V and -40 C with ss devices, and the preset must leave the controls inside the stages' working range at that condition.
