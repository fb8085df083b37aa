# Bias bench DC analyses ran with the supply at 0 V

## 1. Symptom

The first run of benches/bias.sp printed a vmid output resistance of 58 kohm, about twice the hand value, and an ib_cp of essentially zero (under 1e-24 uA) at -40, 27 and 125 C. The transient figures of the same run were correct.

## 2. Cause

The `op` and `tf` analyses after the transient take each independent source at its DC value. The supplies, en and the other stimuli were PWL sources with no DC value, so ngspice used 0 V for all of them and analysed a circuit with no supply.

## 3. Fix

Every PWL source in the bench now carries a DC value equal to its settled level (`dc {vdd}` for the supplies and en). The transient still starts from the PWL value at time zero, so the supply ramp is unchanged. The bench now prints 27.3 kohm at vmid at tt and the expected ib_cp over temperature.

Note that the currents through the zero-volt sense sources alternate by about 15% from step to step under trapezoidal integration in the transient. This is integration ringing, not circuit behaviour, and the bench therefore reports window averages of those currents.
