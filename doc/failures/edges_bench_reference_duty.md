# Edges bench read a period error that the corrector removes

## 1. Symptom

The first edges run at tt and 80 MHz gave a period error of 101 ps peak to peak, most of it in the period from phi9 to phi1, and an output duty of 69%.

## 2. Cause

The bench fed the line a 50% reference with no corrector in front of it. The line's driver already stretched the high time of phi0 to 51.7%, and the high time then grew by about 11 ps in every stage, so the rise of phi9 came 100 ps early against its fall, on which the line is locked. A run with the reference trimmed to give 49.6% at tap 0 showed the opposite drift, about 6.5 ps a stage, so the growth depends on the duty that enters the line and crosses zero near 50.4%.

## 3. Fix

In the loop the corrector holds phi0 at 50%, so the bench now does the same: each search run reads the high time of phi0 and trims the high time of the reference by the error, until phi0 is within 3 ps of half a period. The period error at tt and 80 MHz fell to 57 ps. The residual drift along the line belongs to the delay line and is reported with the bench's figures.
