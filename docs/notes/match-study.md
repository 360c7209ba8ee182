# The match decided: L_ext, the RF input's budget and the bank's step

The span was not centred on the loaded RF input and the reflection could not reach -10 dB: the
whole circuit's search from reset at tt ended at code 0 with -7.56 dB, the RF path's sweep put
the best code at 3 (tt, ff_hot) and 2 (ss_cold), and the phasor algebra gives -9.6 dB even at
the best shunt C with L_ext 14.5 nH and a 478 Ohm input (notes: rfin-loads-match).

## What was run

- The admittance into RFIN at code 8, from the fundamental phasors of RFIN's voltage and the
  source current over the last 50 cycles of the code-8 operating point's last round: hand runs
  of the RF path (search_step's point search, 100 kOhm, schematic, the RF path as on main
  127d1c1: L_ext 14.5 nH, pad 150 fF, 66 fF bank unit), one at each corner under signoff's
  environment for that corner; the same after the change, from `signoff sim` of search_step at
  each corner on commit fb9b32b (ss_cold with the guesses of 8bd8255).
- The bank alone at 915 MHz: AC at its DC point for every code (hand decks, the kit cells on
  VDDI at 1.66, 1.44 and 1.81 V, tt / ss_cold / ff_hot), before and after the change.
- The algebra: jiarect/match.py (tests in tests/test_match.py); the tables below are printed by
  docs/match_study.py, their generator, from the figures of those runs typed in there.
- On the change: search_step at every corner and startup at tt (`signoff sim`, fb9b32b,
  schematic); a first try at 17 nH with a 70 fF pad and the stages unchanged (commit 042c1b6)
  with search_step and startup at tt and search_step at ss_cold.

## Cause

The best shunt C conjugates the source side's susceptance whatever the input's conductance:
1.34 pF at 14.5 nH. The fixed part on RFIN (everything but the bank) is about 1.05 pF at every
corner (table 1), so with the old bank's 90 fF at code 0 the best sat near code 3. At that C the
reflection depends on the input conductance against the source side's; at 478 Ohm the source
side's 5.2 mS is too large, so the reflection stays at -9.6 dB.

## The change

- L_ext 16.5 nH. The source side's conductance falls to 4.4 mS: -11.9 dB at the best C against
  -9.6 dB, with 4 % more power into the input (table 2). The reflection keeps improving above
  the best C (the loss of L_ext), so where the search ends above the best it is lower still. The
  best C falls to 1.25 pF, 85 fF less, so the fixed part has to fall with it. A lower input
  resistance (380 Ohm at 14.5 nH, -11.6 dB) was not taken: it needs wider devices in every
  stage, whose capacitance the budget has no room for.
- The RF input's budget, each part with its allowance (tt, nominal):

  | part | before | allowance | how |
  |---|---|---|---|
  | pad | 150 fF | 55 fF | 50 x 50 um of metal5 with nothing drawn under it (about 32 fF with its edge) and a pair of small ESD diodes, in place of a standard I/O pad's |
  | RF bus and stubs | 81.3 fF | 50 fF | two rows of five stages with an 8 um x 200 um metal5 bus between them (45.3 fF), not one row with a 12 um x 400 um bus |
  | bank feed | 10.2 fF | 10.2 fF | unchanged |
  | bank at code 0 (off branches, holds) | 90 fF | 55 fF | the smaller step below (53.5 fF at tt) |
  | bottom plates of the stages' RF MIMs | 190 fF | 171 fF | stages 1 to 4's CF1 and CF2 each an m3_1 under an m3_2 in parallel, half the metal3 plate; the stacked stages' plates unchanged (a plate turned to n1 or g comes back on RFIN at about 0.8 of its value through CF1 or CF2) |
  | the stages' own input | about 620 fF | about 620 fF | unchanged: node 1's and g's devices and the M1 p-wells through CF1 and CF2 |

- The bank's step to about 33 fF at tt (38 at ss_cold, 29 at ff_hot; 36 fF unit, switches
  scaled with it), so that the best lies near code 7 at every corner (table 3).

Tables printed by docs/match_study.py:

**Table 1: the loaded RF input at code 8 before the change, and its fixed part**
| corner | R | C | fixed part (C less the bank's) | RFIN peak |
|---|---|---|---|---|
| tt | 480.7 Ohm | 1640.5 fF | 1047.6 fF | 0.782 V |
| ss_cold | 524.4 Ohm | 1723.3 fF | 1059.3 fF | 0.786 V |
| ff_hot | 414.8 Ohm | 1576.7 fF | 1050.1 fF | 0.757 V |

**Table 2: options at tt, the input held at the step the algebra sets (LSB for a at ff_hot of 0.60 mV)**
| R_in | L_ext | C_best | LSB | S11 best | -0.5 LSB | +0.5 LSB | -1.5 LSB | power vs 14.5 nH, 478 Ohm |
|---|---|---|---|---|---|---|---|---|
| 478 Ohm | 14.5 nH | 1335 fF | 46.5 fF | -9.60 dB | -9.32 dB | -9.87 dB | -8.77 dB | 1.000 |
| 478 Ohm | 16 nH | 1273 fF | 42.8 fF | -11.01 dB | -10.63 dB | -11.40 dB | -9.90 dB | 1.032 |
| 478 Ohm | 17 nH | 1233 fF | 40.7 fF | -11.95 dB | -11.48 dB | -12.43 dB | -10.61 dB | 1.049 |
| 478 Ohm | 18 nH | 1194 fF | 38.8 fF | -12.82 dB | -12.26 dB | -13.40 dB | -11.24 dB | 1.063 |
| 478 Ohm | 20 nH | 1121 fF | 35.7 fF | -14.08 dB | -13.36 dB | -14.85 dB | -12.10 dB | 1.080 |
| 380 Ohm | 14.5 nH | 1335 fF | 46.5 fF | -11.58 dB | -11.21 dB | -11.96 dB | -10.48 dB | 1.091 |
| 380 Ohm | 16 nH | 1273 fF | 42.8 fF | -13.11 dB | -12.59 dB | -13.65 dB | -11.62 dB | 1.112 |
| 380 Ohm | 17 nH | 1233 fF | 40.7 fF | -13.94 dB | -13.33 dB | -14.60 dB | -12.22 dB | 1.121 |
| 380 Ohm | 18 nH | 1194 fF | 38.8 fF | -14.50 dB | -13.82 dB | -15.24 dB | -12.61 dB | 1.127 |
| 380 Ohm | 20 nH | 1121 fF | 35.7 fF | -14.50 dB | -13.84 dB | -15.20 dB | -12.66 dB | 1.128 |

**Table 3: the best code after the change (L_ext 16.5 nH, fixed part less 150 fF)**
| corner | C_best | bank at the best | best code | step near it | S11 at the best, +/-0.5 and -1.5 step | curvature a: after / before (mean step) | a expected |
|---|---|---|---|---|---|---|---|
| tt | 1253 fF | 356 fF | 9.0 | 33.7 fF | -11.44 / -11.10 / -11.78 / -10.45 dB | 0.38 | 0.56 mV |
| ss_cold | 1253 fF | 344 fF | 7.5 | 39.2 fF | -10.70 / -10.35 / -11.06 / -9.67 dB | 0.38 | 0.56 mV |
| ff_hot | 1253 fF | 353 fF | 10.4 | 26.9 fF | -12.76 / -12.43 / -13.10 / -11.80 dB | 0.38 | 0.37 mV |

**Table 3b: measured after the change, at code 8 and by the RF path's sweep**
| corner | R | C | reflection at code 8 | best code by the algebra | sweep's best code | sweep's curvature |
|---|---|---|---|---|---|---|
| tt | 457.0 Ohm | 1242.2 fF | -11.68 dB | 8.3 | 7 | 0.509 mV |
| ss_cold | 491.1 Ohm | 1292.1 fF | -12.07 dB | 7.0 | 6 | 0.616 mV |
| ff_hot | 405.6 Ohm | 1205.7 fF | -11.84 dB | 9.7 | 7 | 0.401 mV |

**Table 4: the best code at tt over L_ext +/-20 % and a +/-10 % spread of the fixed part**
| L_ext | C_best | S11 at the best | fixed -10 % | nominal | fixed +10 % |
|---|---|---|---|---|---|
| 13.2 nH | 1389 fF | -8.73 dB | 15.2 | 12.4 | 9.7 |
| 16.5 nH | 1253 fF | -11.88 dB | 11.1 | 8.3 | 5.7 |
| 19.8 nH | 1128 fF | -14.22 dB | 7.4 | 4.7 | 1.9 |

## What it gave (signoff sim on fb9b32b, schematic)

- search_step's sweep: best code 7 at tt, 6 at ss_cold, 7 at ff_hot (6 to 9 at every corner),
  against 3, 2 and 3 before; the algebra puts the best 1.3 (tt) to 2.7 (ff_hot) codes higher than
  the sweep, whose VOUTs over five codes differ by under 2 mV. The first try at 17 nH and a 70 fF
  pad swept 5 at tt and 4 at ss_cold; its startup at tt walked 8, 9, 10 and back to 9 and read
  VOUT 4.755 V, 22.61 % and -14.42 dB.
- startup at tt: the search from reset walked 8, 9, 10, 11, 12 and back to 11 (10.1 us of the
  whole circuit, against 22.1 us to code 0 before), and the window at code 11 read VOUT 4.737 V,
  efficiency 22.44 % and reflection -13.88 dB (-7.56 dB before). The search still follows the
  hold creep (+26 mV a hold from code 8, against a curvature of about 0.5 mV), so it ends four
  codes above the sweep's best: see search_creep.
- The curvature fell with the step squared to 0.51 / 0.62 / 0.40 mV (the sweep's, tt / ss_cold /
  ff_hot), near the algebra's expectation (table 3), and the search budget is far from met while
  the creep is some +12 to +26 mV a hold.
- Not taken into the product: at ss_cold the code-8 point was not found in 20 rounds from the
  first guess and was found in the 19th from a nearer one, and the point three codes below it
  did not settle either: the better match raises every stage's step at ss_cold (VOUT 4.70 V
  against 4.00 V at code 8), and the divider's middle node mid then stands at 4.7 to 5.4 GOhm
  from its stage output, where 7 mV is 1.5 pA, the current that runs at reltol 1e-4 do not
  resolve. The settled window's 10 mV is 2.1 pA there. The bias path has to stay conductive at
  the larger step before the match can move: the same change the light load asks for.

## What is not met

- The reflection target of -12 dB within half a step of the best C: the algebra at the measured
  tt input reads -11.1 to -11.8 dB there (table 3); the search's end above the best read
  -13.88 dB.
- Table 4: over L_ext +/-20 % alone the algebra's best stays inside codes 4.7 to 12.4; with a
  +/-10 % spread of the fixed part as well, the extremes reach 1.9 and 15.2 by the algebra, which
  sits 1.3 codes above the sweep at tt (0.6 and 13.9 taken so), so the two extreme combinations
  leave codes 1 to 14 by up to about half a code: a step of 35 fF or more would hold them, with
  the fixed part about 20 fF lower.
- The tables are the algebra's, on one input measured at code 8: the large swing's capacitance
  moves with the match, so the whole circuit's sweep decides.
