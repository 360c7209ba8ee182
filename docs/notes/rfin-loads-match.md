# The RF input's new loads moved the best match by two codes

Putting in the estimated wire loads (the RF bus, the bank's feed) and the stacked stages' bottom
plates and DC paths added capacitance on RFIN. The whole circuit's operating-point search at
tt, code 8, 100 kOhm, then settled VOUT near 4.2 V instead of 4.61 V and did not converge in 15
rounds: VOUT's drift grew from +0.5 to +9.8 mV/us while the gates stood 20 to 47 mV from their
balance (startup, tt, schematic; the run was stopped).

Cause: the best code had moved down. An AC analysis of the RF path at 915 MHz (hand deck: the
bench's source, L_ext with its Q, bond wire and pad, the bank at each code and the rectifier at a
DC point with VOUT at 4.6 V, its large-signal input conductance stood in for by 250 Ohm; tt) puts
the lowest reflection at code 7 before the loads, where the whole circuit's sweep had found the
best VOUT, and at code 5 with them: about 120 fF more on RFIN. Code 8 was then three codes from
the best, the stages ran at a smaller step and swing, and their bias nodes' resistance to their
outputs rose from about 0.23 to 0.37 to 0.64 GOhm, which the search's per-round corrections did
not follow.

Fix: the bank's fixed MIM (8.5 um, about 150 fF) is gone. The same AC analysis puts the best
match at code 7 again. The estimated loads stay until the blocks are drawn.
