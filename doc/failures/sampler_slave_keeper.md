# Slave keeper held the sampler at mid-rail

## 1. Symptom

In the first run of the sampler bench, every sampler that started with q = 1 failed to switch. After the falling clock edge the master node m stood at 1.25 V and the slave node s at 0.65 V (tt), and q stayed high for the whole half period. Samplers that started with q = 0 worked.

## 2. Cause

The slave was a transmission gate from m, with an always-on weak inverter (W=0.42, L=1) holding s. To pull s up, the master's clocked feedback (two PMOS of W=0.84 in series) had to win through the PMOS half of the gate against the NMOS of the keeper. The two paths were of about equal strength, so they settled at a divider. Pulling s down worked because the NMOS paths are the stronger ones.

## 3. Fix

The keeper is now a clocked inverter (M19 to M22) that conducts only while clk is high, so nothing opposes the master while the slave is transparent. The cell grew from 20 to 22 transistors. Every storage node is driven in both clock phases, and a run at ss, 1.71 V, 125 C with 25 ns clock phases kept m, mx, s and q at the rails.
