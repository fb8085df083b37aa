# Corrector stage moved the duty by only 7.5%

## 1. Symptom

The first dcc_stage had lvt control devices of W=2 and W=1 at L=0.5, each with an always-on W=0.42 L=4 bypass device in parallel, and only the next gate as load. In an open-loop sweep at 40 MHz with a 40% input, vctrlp from 0.4 to 1.4 V and vctrln from 1.4 to 0.4 V moved the output duty only from 36.7% to 44.2%. Without the bypass devices the sweep reached 0.1% to 94.6%, but almost all of the change sat within 0.2 V of each end and the duty stayed between 36% and 45% over the middle 0.6 V.

## 2. Cause

A bypass device carries about 10 uA, so on the 10 fF of an output node it bounds the slowest edge near 1 ns, which is a fraction of the 2.5 ns shift that a 40% input needs at 40 MHz. Without it the edge time is set by a control device alone, and on so small a node the delay is negligible until that device is nearly off.

## 3. Fix

The bypass devices were removed and each output carries a 117 fF MIM capacitor, driven by lvt control devices of W=16 (PMOS) and W=8 (NMOS) at L=1. The edges then take nanoseconds over the whole middle of the control range, and the duty moves by about 11% for 0.2 V of differential control at 40 MHz. The larger node also lowers the thermal jitter of a slow edge. A stage at a rail still passes no pulse, but the pump then sees a constant level and drives the controls back, as the rail runs of benches/corrector_rails.sp show.
