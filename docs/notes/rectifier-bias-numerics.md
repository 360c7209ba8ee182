# Rectifier: a gate bias set by the simulator's charge error

With the bias devices as pure leakage paths (thick-oxide M3, or thin M3 with M4 alone on mid),
the gate node's resistance to its stage output came out between 0.4 and 3 GOhm and its time
constant between 0.15 and 1 ms. The one-stage bench then found settled gates that moved by 60
to 100 mV between reltol 1e-5 with 5 ps steps and reltol 1e-6 with 3 ps steps (tt, 0.56 to 0.7 V
peak), and a 100 us run of one stage showed every variant's gate rising at the same 0.4 mV/us
whatever its bias devices were (20 ps steps). Tighter steps shrank that rise 4-fold, so it was
the integration's charge error on the RF currents, some tens of pA, and not the circuit.

The fix is in the circuit: M6, a diode from mid back to DCOUT, returns the charge that M3 clips
from the gate's RF peaks, so mid stays within one diode drop of DCOUT and the gate's clip
current is some nA. The gate's time constant falls to 35 to 130 us, and the settled gap moves by
5 to 8 mV between the two numerics (one-stage runs at 0.75 and 0.85 V peak, 0.45 V a stage, tt).
M1 and M2 were widened from 15 to 25 um to keep their current with the gate about 90 mV below
DCOUT.
