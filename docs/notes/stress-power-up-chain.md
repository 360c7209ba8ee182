# Stress: 16.4 V across the comparator's bias chain at a 1 ns rail step

The stress bench's cold state started every node, the control rail included, at 0 V with `uic`,
while the rail's source already stood at VDD. The rail then rose through its 100 Ohm in about a
nanosecond, and the first node of the comparator's bias chain (36 p-channel devices of L = 20 um
in series, gates at VSS) swung to -15.2 V at 17 ns, 16.4 V below VDDI; the second node reached
-8.4 V at 100 ns (run of the cold state alone, tt, 100 kOhm, 0.2 us, saving VDDI, cb1 and cb2).

Reading: the chain's inner nodes carry only junction and overlap capacitance, while each
device's channel charge (about 70 fF of gate) is handed to its source and drain at once by the
quasi-static charge model; when the rail steps, a node with no fast path to a supply is pulled
far below ground. A channel cannot form faster than its carriers arrive, so the swing is taken as
an artefact of the model at an unphysical rail edge; no non-quasi-static run was made to confirm
it.

The bench no longer applies a rail step. It now has two states in place of one:
- power_up: the rail's source ramps from 0 V to VDD over 1 us, every node starts at 0 V, the RF
  already on, so the initial state agrees with every source;
- cold: the control rail at its operating point with the RF at zero (the rectifier and VOUT at
  0 V), then the RF from zero.
With the 1 us ramp (tt, 100 kOhm) the chain still swings: 8.0 V between VDDI and the third
node (cb3), every other state at most 1.84 V (the cold state 1.80 V). At 1 us the channel
charge to be supplied (about 70 fF times 1.8 V a device) still needs some hundred nanoamps
against the chain's 15 nA, so the same model behaviour applies; whether silicon would show it
is not known from any run here. The device_stress row stays open: the chain needs a path that
supplies its nodes at power-up, or far less gate area (fewer, shorter devices at the same
current), and a rerun.
