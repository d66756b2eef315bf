Design notes
============

1. Sense amplifier hysteresis
-----------------------------

The first sense amplifier showed 17 mV of offset with no mismatch at all
(``sa_offset`` at typical, nominal models). The StrongARM latch nodes drove
the SR latch directly, so their load depended on the state held in the SR
latch, and a rising ramp saw a different trip point from a falling one. Each
latch node now drives exactly one inverter, and a NOR latch follows. The
nominal offset fell to 2 mV, which is the step of the ramp.

2. Sense amplifier offset with mismatch
---------------------------------------

With a 4 um by 0.26 um input pair the offset was 69 mV at three sigma
(``sa_offset``, typical, 30 seeds). The input pair grew to 8 um by 0.5 um and
the latch devices to 2 um by 0.26 um, which gave 25.3 mV after the fix above.
This is met at typical only, and the corners have not been run by hand.
