# Missing-pulse stimulus stopped the pump bench at 40 MHz

## 1. Symptom

The first gap case of the pump bench, with ref held high for four periods at 40 MHz, aborted at 114 ns with "Timestep too small" on the clock buffer's inner node, and the vctl change of that case read as a failed measure.

## 2. Cause

The gap was made by a behavioural source that multiplied the clock wave by a gap window. Inside the window its output no longer depended on the wave, but the wave's 60 ps edges still fell inside it, and the solver could not settle the product at one of them.

## 3. Fix

Each clock now passes through a piecewise-linear source in series whose ramps sit on the same instants as the edges it removes and have the opposite slope. The sum holds its level exactly through the gap and no behavioural source is left in the stimulus.
