# Bias-node current: the sign of ngspice's `id`

A self-biased gate is settled when the conduction currents of the devices on it add up to zero
over whole RF cycles. The first sum of those currents read the bias divider's clip device M3
wrongly, because ngspice's BSIM4 reports `id` in the device's conducting direction: with the
source above the drain, `id` stays positive. M3 swaps drain and source every RF cycle (it clips
the gate's peaks toward mid and leaks back from mid between them), so a plain average of `id`
adds the clipped charge with the wrong sign.

Seen in a DC run of one nfet_01v8_lvt (W 4 um, L 0.35 um, tt) with the drain at 0.3 V, the
source at 0.6 V and the gate at 0.9 V: `id` read +0.977 uA while the drain's source delivered
-0.977 uA; with the gate at 0.2 V, `id` read +1.1 fA against -1.1 fA at the terminal.

Fix: the channel current into the drain terminal is `id` times the sign of `vds` (which ngspice
gives as the terminal value). The junction currents `ibd` and `ibs` are terminal-true (positive
from bulk into drain or source). `cbd` and `cbs` are capacitances, not currents. The test
tests/test_bias.py checks the sum against the sources' own currents in both modes.
