# The replica loop oscillated at ff

## 1. Symptom

A vctl step of 100 mV at ff left the stage low level ringing at about 35 MHz with 70 mV peak to peak, with no sign of decay after 60 ns.

## 2. Cause

The first replica amplifier was a five-transistor OTA with its dominant pole at the OTA output, followed by an NMOS source follower into vbp. Every load gate hangs on vbp (about 7 pF), so the follower pole (gm / C) fell near 10 MHz, inside the loop bandwidth, and the loop gain rises at ff where the loads run closer to saturation.

## 3. Fix

A symmetrical OTA (current mirrors of four) now drives vbp directly, so vbp is the dominant pole. The input device is small (W/L 4/0.5) to keep the pole at the replica output node high. The same step now settles without ringing at tt, ss and ff.
