# Pump offset grew with the spread of the two controls

## 1. Symptom

With the controls held at fixed voltages, the first dcc_pump balanced at 49.54% duty for vctrlp = 0.98 V and vctrln = 0.78 V, and at 50.31% with the two swapped (80 MHz, tt). The offset grew in proportion to vctrlp - vctrln, which in the loop is up to 0.3 V.

## 2. Cause

One source and one sink are steered between the two controls so that their mismatch cancels. Their switches first connected straight to vctrlp and vctrln, and the common node of each pair followed whichever control it was switched to. At every edge that node moved by vctrlp - vctrln, taking its charge from one control and giving it to the other. A cascode between the current source and the shared switch node made this worse, because it added capacitance to the moving node.

## 3. Fix

Each control now has its own cascode between its switch and the control (lvt, gate at vref). The switched nodes sit at the cascode source voltage whichever side conducts, so no charge passes between the controls, and the current source sees a fixed drain voltage in both phases. The offset for a 0.2 V spread fell to under 0.1%.
