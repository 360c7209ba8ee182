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

## Later attempts (tt, code 8, 100 kOhm; each a dev run of the window alone)

2. Every gate and VOUT tied in the RF path (gate through 200 kOhm to a source, VOUT through
   10 kOhm), sources moved by per-gate secant steps from runs with all gates raised together.
   COARSE numerics: after three rounds the ties still carried 45 to 280 pA; the window from the
   tied means gave VOUT drift 0.06 % and implied shifts of 120 to 350 mV over its last 0.25 us.
3. The same with the ties referred to each gate's own stage input and a Newton step on a full
   Jacobian (one run per gate moved alone, WINDOW numerics). The tie currents did not fall:
   0.1 to 1.6 nA after the first round, up to 12 nA after the second, and a gate's own slope
   changed sign between rounds. A tied run of 0.8 us is too short for the stage nodes to settle
   after the presets move, so its tie currents measure the transient, not the gates' balance.
4. Starting each run where the operating point's inductor current matches the RF's (RFIN preset,
   the source's phase chosen) made the second round's tie currents larger still (to 46 nA).

None converged, so the startup bench keeps one-stage presets and judges its window as before:
the window is now 1.6 us at WINDOW numerics (tight Newton tolerances, 20 ps) and the check reads
its last 0.8 us. The row main_typical stays open; the next step is a preset method that lets the
chain's stage nodes settle under the ties (runs of several microseconds, or ties on the stage
nodes too) before the gates are moved.
