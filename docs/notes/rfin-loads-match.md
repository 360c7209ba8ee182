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

## Not enough: the whole circuit's search ends at code 0

Without the fixed MIM, the whole circuit's search from reset at tt (startup, schematic, search
numerics at trtol 7) walked 8, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0 and ended at code 0 after 22.1 us,
every decision "better". The operating point at code 0 settled VOUT near 4.70 V (its bias nodes
still 8.0 mV from balance after twelve rounds), against 4.46 V at code 8. So the best VOUT lies
at code 0 or below it, not at code 7 as the AC analysis with a 250 Ohm stand-in put it: the small
signal analysis at a DC point does not hold the rectifier's large-signal input capacitance with
the new loads. In the stress bench's code sweep (0.25 us from the code-8 presets, tt) the widest
RF swing was at code 4, against code 7 in the same sweep before the loads; the two disagree, and
the search's hold creep (listed as search_creep) may have pushed its late steps down.

Not fixed here. The bank's span and L_ext have to be centred again on the loaded RF input with
the whole circuit's own sweep (search_step) at every corner, which comes with the corners and the
search budget; the rows that this moves stand in signoff/pending with their figures.

## Why L_ext and the span cannot move the best code up

A second look, by analysis of a run already made: the fundamental phasors of the port's voltage
and current over the last whole cycles of the code-8 point's last round (search_step, tt, the
.ci/run of 32f7856, schematic, 0.24 us of RF path), with L_ext (Q 8), the bond wire and its
resistance taken off, give the admittance into RFIN that the pad, the bank at code 8 and the
loaded rectifier make together: 2.09 mS (478 Ohm) in parallel with 1.64 pF, at 0.78 V peak.
Holding that admittance and moving only the shunt capacitance, the power into it is largest
305 fF below code 8, five LSBs of 60 fF: code 3, where the sweep also put it, with 5.7 % more
power than at code 8 (2.8 % of VOUT). The sweep's VOUTs between codes are about a third of
these steady ratios (code 3 against 8: +1.0 % in 0.2 us against +2.8 % settled), as a sweep
of short runs makes them.

L_ext moves the best capacitance by only about 40 fF a nH near 14.5 nH (a 478 Ohm load asks for
about 22 nH and 1.05 pF for a full match): 12 nH puts it 202 fF below code 8 (code 4.6) and
costs 7 % of the power at the best; 8 nH puts it at code 6.5 and costs 22 %. A smaller LSB
moves the best code up but divides the curvature a by the square of the ratio. The code-0 end
of the span (about 1.16 pF: the pad's 150 fF, the RF bus and feed, 91 fF, the stages' bottom
plates on RF, 187 fF, the off branches and the rectifier's own input) lies only 180 fF below
the best. So the span is not centred by L_ext or the LSB without losing efficiency or the
search's resolution; it takes less fixed capacitance on RFIN (the rectifier's input, drawn) or
a rectifier that loads the match at a lower resistance. Until then the search walks down five
codes from the mid-scale reset code 8 (the specification's start), within its sixteen steps.
