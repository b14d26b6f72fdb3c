# Tone amplitude leaked the 1 kHz tone into the 20 kHz reading

The first response run printed 16.4 dB of rejection, although an AC run of the same circuit gave 25 dB.
`measure.tone` took its window as a number of periods of the tone being measured, so the 20 kHz reading
used 0.1 ms, which holds a fifth of a 1 kHz period. The 1 kHz tone and the DC level leaked into it and the
input seemed 10 % smaller at 20 kHz than it was.

Fix: the window is given in seconds, as whole periods of the lowest tone, and `tone` refuses a window that
does not hold a whole number of periods of the frequency asked for. A test now covers a window of broken
periods, and the rejection test uses both tones together.
