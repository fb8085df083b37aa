# Testbench read dll_ctrl outputs before they settled

## 1. Symptom

The first run of tests/rtl/tb_dll_ctrl.sv failed two cases while the RTL was correct. The override from 1.8 T with a step of 0.02 T reported a release at 1.064 T, 0.061 T past the 9/8 T passing point and outside the allowed three steps. The timeout case reported the timeout 63 cycles after the override started instead of 64.

## 2. Cause

The waiting loops read ovr in the same time step as the rising clock edge, with `@(posedge clk)` and no delay after it. dll_ctrl updates its outputs with nonblocking assignments, so the loop saw the value from before the edge. Each loop therefore ended one cycle late. In the override case the line model took one more detector step after the release before the delay was read. In the timeout case the count started one cycle after ovr had risen.

## 3. Fix

The testbench reads outputs through a task `tick`, which waits for the rising edge and then 1 ns, so every nonblocking update has taken effect. The checks themselves were not changed. After the fix the override from 1.8 T releases at 1.091 T and the timeout follows 64 cycles after ovr rises, as the RTL intends. Planted changes to the RTL (a timeout at 63 cycles, a lock count of 63, a two-decode filter, the over release on phi7, swapped forces, a missing rail check, falling-edge flops) each fail at least one case.
