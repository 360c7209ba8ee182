# Rectifier: cold start without the start-up device

The plan gave every stage a diode-connected device M5 from node 1 to the gate, to lift the gate
within RF cycles at cold start. With M5 removed (the planted fault in tests/faults), the
whole circuit still reached 1.0 V in 0.579 us against 0.580 us with it (coldstart, tt,
schematic), and the gates at 2 us differed by less than 10 mV. The bias devices sit in the
p-well at DCIN, so the n+ diffusions of M3 and M5 at the gate form a junction to DCIN that
conducts on each RF trough while the gate is below DCIN, and that junction lifts the gate at
cold start as M5 would.

M5 stays, as the divider's lower leg once settled. The fault is kept as a listed miss: the cold
start row cannot catch the slip in this design.
