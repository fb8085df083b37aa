# Corrector swallows the reference at ss, -40 C and 1.71 V

## 1. Symptom

In the corrector bench at ss devices, 1.71 V and -40 C (res and cap high, schematic netlists), no run gave a duty figure, at 40 and 80 MHz and 40, 50 and 60% input, with the line's driver both before and after its filtered load gate. With a 40% input at 80 MHz, the corrector's first stage passed no reference pulse during the preset, and after the release phi0 rose only once in about 18 reference cycles (at 225 and 451 ns). The controls swung between about 0 and 0.75 V in a slow relaxation cycle and never settled. The corrector_rails bench at the same condition gave no figure either.

## 2. Cause

During the preset both controls sat at 0.147 V, far below the balance point of the stages. The source side of the corrector's pump had run out of headroom. Its PMOS cascodes (M14, M15, pfet_01v8_lvt) have their gates at the pump's vref, 0.80 V at this condition, and a threshold of 0.72 V, so their sources sat at 1.51 V. That left about 0.2 V for the source mirror M8 and its switch, and M8 ran in triode with 0.10 V across it and gave only 8.2 uA. The common-mode feedback was at its limit (pcm at 0.47 V), so the controls fell until the sink, starved in turn, matched that current. At the locked ss corner the same parts run at 125 C, where the thresholds are lower and the source has room.

## 3. Fix

The source now has room for its mirror and switch (failure note "Corrector stopped passing the reference with the bias block's largest current"), and the corrector bench takes its bias from the bias block, which gives 6.9 uA here. In the preset the controls sit at 0.71 V against vref at 0.80 V, and M8 has 88 mV of margin. Five of the corrector bench's six cases now settle at 49.86 to 50.20%, but the 40% input at 80 MHz still loses 22 of the 39 reference edges after the release, and corrector_rails gives no figure in two of its four cases (design runs F_cor_a and F_rails_a, schematic).

What remains is the stages' own range at this condition. With both controls held at fixed levels on a 0.1 V grid from 0.5 to 1.1 V, the two stages passed a 40% pulse at 80 MHz only at vctrlp = 0.8 V with vctrln at 0.7 or 0.8 V (84.5 and 33.5% out), where at tt and at (c1) they pass it over most of 0.7 to 1.0 V on both controls (design runs, schematic). The stages' lvt devices near their cold thresholds (0.72 V for the PMOS) leave almost no level at 1.71 V where both the pull-up and the pull-down are strong enough, so the loop's gain there is steep and it falls into a limit cycle. The stage is not mended yet.
