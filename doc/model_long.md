# Long records of the channel model

Written by model/long.py (`make long`, on commit 3a5d649) from the parameter files that the model bench
measured on the extracted core at each corner. Both records are of the model, at trim code 4. The INL sweep runs 64 amplitudes from
0 to 40 fC, one per frame, with the model's noise off, and reads each step 2 us after the hit against
the best-fit line. The noise record runs 1,000 frames with no charge and the noise on (seed 1),
and takes the rms of the step between the sequencer's two samples. The dynamic range is full scale
(400 mV) over that rms.

| corner | gain, mV/fC | INL, % FS | INL row (at most 1 % FS) | frame noise, mV rms | frame ENC, e- rms | dynamic range, dB |
|---|---|---|---|---|---|---|
| typical | 10.089 | 0.000 | met | 0.465 | 288 | 58.7 |
| slow | 9.283 | 0.004 | met | 0.374 | 252 | 60.6 |
| fast | 10.988 | 0.000 | met | 0.566 | 321 | 57.0 |
