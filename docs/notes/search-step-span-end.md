# search_step lost its figure at ss_cold and ff_hot

In the .ci/run of 24498a9 (schematic) the row search_step, met at every corner in the .ci/run of
bc42964, was met at tt only:

- ss_cold: the RF path's sweep put the best code at 1 (2 before), so the search that should
  start three codes below it starts at code 0, one below. Its trial step goes up to the best
  (1), and the creep (+29.08 mV a hold) carries the first decided step on past it (0, 1, 2), so
  the step counts -1.
- ff_hot: the operating point three codes below the best (code 0, continued from the code-8
  point) was not found in its 16 rounds: VOUT wandered from 4.53 to 4.65 V and back while every
  stage's gate stood 8 to 15 mV from its balance, all on the same side, so the bench stopped
  before either search and the rows that read it (search_step, search_reverse, search_creep,
  search_budget) have no figure there. The same point failed in the .ci/run of fd14b3f, with
  40 ps steps on the RF path, and was found in 12 rounds or fewer in the runs between.

Cause: both sit at the bottom of the bank's span, where the RF input's estimated loads put the
best code (notes: rfin-loads-match, match-study). Between the two runs the bank's holds became
thick oxide, which took about 12 fF off its code-0 end (bank AC at tt) and so would move the best
up, not down, and every stage gained the light-load bleed (40 fF a stage from DCOUT to DCIN, 40
devices on the RF path); what moved ss_cold's best down and ff_hot's code-0 point out of reach is
not yet known. A run of search_step at ff_hot on the same commit with the bleed taken out of
the stage (signoff sim, schematic; the one-stage runs still starting from an operating point, as
the bleed's change made them) did not find the code-0 point in 16 rounds either (VOUT 4.56 V,
stage 6's gate +14.05 mV): so not the bleed's devices; the thick-oxide holds and the one-stage
runs' new start remain to be told apart.

Fix: none in the product yet; search_step is listed. The centred match (notes: match-study)
puts the best at 7, 6 and 7, so that three below is code 3 or 4 at every corner, and with it the
search from three below moved 1 at tt and ff_hot (signoff sim on fb9b32b).
