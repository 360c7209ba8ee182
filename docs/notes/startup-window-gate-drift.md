# Startup: gates preset from one stage drift in the whole circuit

A trial of the startup bench's final window at tt, code 8 (fine numerics, 1 us, every gate preset
from one settled stage at 0.682 V peak and 0.510 V a stage, VOUT 5.104 V) failed its settling
check: the gates' drifts times the one-stage time constant (0.57 ms) implied shifts from 50 V at
stage 1 to 680 V at stage 10. Those numbers only say that the gates were far from their settled
points, where the clip current is exponential and the time constant no guide; the first
correction, which moved every gate by its implied shift, left no operating point.

Each correction is now capped at 30 mV a gate. The cause is not fixed: the stages in the chain
do not sit at the uniform step and common swing that the one-stage preset assumes (the deep
n-well at VOUT, the stacked coupling MIMs and the real step of each stage differ), so the next
step is to preset every gate from its own stage's output in the chain's run, and to settle the
top stages, whose drift was largest, on their own.
