Design review
=============

The one review table of the project. The plan went through a design review before any circuit
existed (R1 to R12), and a second reading of the plan and the specification found five more
cases (C1 to C5). A review of the first whole circuit (L1 to L10) and a reading of the revised
plan (V1 to V5) followed, then a review of the settled whole circuit (S1 to S7) and a reading of
that revision (T1 to T5); F1 is a fault found in a bench's own measurement. Each row is a case
that held for the plan: the failing case, how serious it is, what was done, the bench or run
that answers it, and where it stands. Figures are
from the schematic (no block is drawn yet) and name the run that made them; "listed" means the
item stands in signoff/pending with its figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 18 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
     - status
   * - R1
     - VDD at 1.98 V sits across every 1.8 V device.
     - high
     - ``vddi``, a loop-free native follower, feeds every 1.8 V device; POR and clock input are
       thick oxide; the benches' logic sources stand at VDDI's level (L6).
     - ``vddi`` bench at three VDD values, every corner (rows vddi_low, vddi_high,
       vddi_current); ``stress``
     - built: VDDI 1.44 to 1.81 V over the three corners (``vddi``, .ci/run of 7b130ad)
   * - R2
     - At 1 MOhm VOUT reaches 7 to 12 V across MIMs rated for 5 V.
     - high
     - Upper stages, C_OUT and the sampler use series MIM stacks, each inner node with a DC path
       (L5).
     - ``stress`` prints ``vmim_v`` at both loads
     - met at 100 kOhm; 1 MOhm not reached (listed under mim_stress, see L10)
   * - R3
     - Gates start at 0 V DC and the cold start stalls.
     - high
     - A start-up device per stage; the gate's junction to the DCIN well also lifts the gate.
     - ``coldstart`` (``t_1v_us``); the planted fault that removes the device
     - met: 0.65, 0.91 and 0.46 us at tt, ss_cold and ff_hot (.ci/run of 32f7856); the fault is
       a listed miss, since the cold start does not depend on the device
   * - R4
     - No gate tunnelling in the models, so the bias divider has no lower leg and its level
       depends on gmin.
     - high
     - The start-up device is the lower leg; a diode from mid back to DCOUT keeps the gate's
       resistance near 0.5 GOhm so neither gmin nor integration error sets it.
     - ``onestage``: fails when the settled gap moves by more than 10 mV between gmin 1e-12 and
       1e-15
     - built: 2.7 mV, time constant 0.56 ms at tt
   * - R5
     - A divided VOUT leaves about 1 mV at a comparator with 15 mV offset.
     - high
     - Sample the change of VOUT; auto-zeroed preamplifier; offset bound 2 mV referred to dVOUT.
     - ``comparator`` (30 mismatch samples), ``search_step``
     - met: offset -1.34 to +1.44 mV (``comparator``, .ci/run of 32f7856)
   * - R6
     - The search starts before the bias settles.
     - high
     - Counted wait of 16384 clocks; benches preset every node settled and say when they shorten
       the wait.
     - ``startup``
     - built; the window at the final code settled at tt, ss_cold and ff_hot (.ci/run of
       80fb120: efficiency 21.69, 20.35 and 21.30 %); the search ends at code 0 at tt and
       ss_cold, at the bottom of the span (listed under match_centre)
   * - R7
     - Light load or unsettled bias lifts the swing past the device rating.
     - high
     - Rectifier sized for about 300 Ohm; stress over power-up, cold start, bias fractions, every
       code, the widest code held, a load step and an RF fade after done, and L_ext + 20 %.
     - ``stress``, both loads (rows device_stress, mim_stress, stress_inductance,
       mim_stress_inductance)
     - see L3, L8 and L10
   * - R8
     - A well tied to the conduction-time source forward-biases a junction each cycle.
     - medium
     - Each well at the terminal that is its device's source while blocking; the bias devices in
       M2's well.
     - ``onestage`` prints the junction current into the deep n-well
     - built
   * - R9
     - Rows named benches that did not exist.
     - low
     - Rows read ``startup``.
     - ``signoff run``
     - done
   * - R10
     - Search logic power near its budget.
     - medium
     - Gated clocks, ripple counter, logic on VDDI.
     - ``power`` (analog share); the routed netlist's share
     - open: the flow is not built (listed under search_power)
   * - R11
     - CI time passes its aim.
     - medium
     - Presets found on the RF path alone; one whole-circuit search per corner; every bench
       capped by its minutes.
     - README bench times, from the .ci/run
     - open (listed under ci_budget), see L9 and V1
   * - R12
     - The bank's on-branch loss takes the pad-and-bank budget.
     - medium
     - Switches sized for an on-branch Q near 45; off plates held at VDDI/2.
     - ``stress`` (bank switches), ``startup``
     - built
   * - C1
     - After done the sampler node Y floats and follows VOUT far above 1.8 V on a load step or
       an RF return.
     - high
     - The logic keeps RST_S and AZ high in reset, in the wait and after done (the RTL bench
       checks it); a thick-oxide clamp at Y for when VDDI is absent; the whole circuit's load
       step and RF fade after done in ``stress``.
     - ``sampler_stress`` (row sampler_node); ``stress`` states load_step and rf_fade
     - built: at tt, 100 kOhm the load step read 1.767 V and the RF fade 1.727 V at worst on a
       1.8 V device (``stress``, schematic); 1 MOhm not reached (see L10)
   * - C2
     - With a low-Q match adjacent codes differ by less than the comparator offset, and RFIN
       capacitance had no budget.
     - medium
     - LSB of about 60 fF; RFIN's estimated wire loads in the schematic (L4); the curvature over
       five codes held against the offset (V5).
     - ``search_step`` (``curvature_mv``)
     - open: the budget row comes with the corners (L7)
   * - C3
     - The search-step row passes with a stuck or inverted comparator, since the first move is
       an undecided trial.
     - high
     - Only moves after the trial are counted, from the code history after the reset's release;
       a second run starts three codes above the best and must move back toward it.
     - ``search_step`` (``step_codes``, ``reverse_codes``; tests/test_search_step.py)
     - built; met at tt and ss_cold, ff_hot listed (.ci/run of 7b130ad)
   * - C4
     - Stress is tested only at nominal inductance; at L_ext + 20 % the swing grows by about 9 %.
     - high
     - ``stress`` at L_ext + 20 % as a project row at both loads.
     - ``stress`` (rows stress_inductance, mim_stress_inductance)
     - built: 1.874 V and 1.93 V at tt, 100 kOhm (``stress``, schematic); 1 MOhm not reached
       (see L10; listed)
   * - C5
     - At 1 MOhm VOUT does not settle within the 2 us hold, so the search can stop two codes
       off.
     - medium
     - The search model runs at both loads as a project row; the LSB sized so that settling lag
       plus offset costs at most one code at 1 MOhm.
     - ``search_model`` at both loads
     - not built: comes with the model (listed as search_model_loads)
   * - L1
     - A bias node's net current read from a tie or from C dV/dt is the integrator's charge
       error (about 1 nA at reltol 1e-4), not the circuit's picoamps.
     - high
     - The net current is the sum of the node's device currents over whole RF cycles (``id``
       signed by ``vds``, ``ibd``, ``ibs``); ngspice reports ``id`` unsigned (notes:
       bias-current-sign).
     - ``onestage``, the operating-point search, the ``startup`` window; tests/test_bias.py
     - built
   * - L2
     - mid is a second slow node and was left free.
     - high
     - g and mid settled together in ``onestage`` (two Newton unknowns, every variant) and both
       checked in the chain.
     - ``onestage`` (bias_gap_s2_v, bias_gap_s3_v), ``startup``
     - built
   * - L3
     - The comparator's bias chain swings far below ground at power-up.
     - high
     - A compact bias reference with a start-up path, its start-up shown at every corner.
     - ``stress`` power_up; ``comparator_bias`` (1 us, 100 us and 10 ms VDDI ramps, steps to
       1.44 and 1.81 V)
     - built: a self-biased reference with its own start-up (notes: comparator-bias); its rows
       met at tt, ss_cold and ff_hot (``comparator_bias``, hand runs under signoff before the
       .ci/run); power_up at tt read 1.825 V, against 8.02 V with the chain (``stress``, tt,
       100 kOhm, schematic)
   * - L4
     - The schematics carry no wire loads.
     - medium
     - Estimated wire and bottom-plate loads in the schematics, each with its basis; they go when
       the block is drawn.
     - every RF bench
     - built (notes: wire-loads); the loads moved the best code below the bank's span, which is
       not centred again yet (notes: rfin-loads-match; listed)
   * - L5
     - Series MIM stacks float.
     - high
     - A DC path for every inner node, fed from the same stage's hold-stack taps (never ending on
       g or node 1); C_OUT's inner nodes from a diode chain as the sampler's.
     - ``onestage`` (stacked variants), ``stress`` ``vmim_v``
     - built (notes: stack-dc-paths, output-stack-dc-path): every added node's implied shift at
       most 3.9 mV and every MIM under 4.8 V at VOUT 12 V at tt, ss_cold and ff_hot
       (``onestage``); ``vmim_v`` 2.40 V at tt, 100 kOhm (``stress``, the load step); 1 MOhm not
       reached (see L10)
   * - L6
     - Bench logic drives at VDD.
     - medium
     - The benches' logic sources follow the top's VDDI node (bench sources and the logic's
       d_cosim bridge alike).
     - ``stress``, ``startup``, ``search_step``
     - built
   * - L7
     - The match's peak is too flat for the comparator.
     - high
     - Budget the curvature a over five codes against offset, creep and unsettled VOUT.
     - ``search_step`` prints ``curvature_mv`` (as its searches see it) and each search's creep
     - open: the budget row comes with the corners (listed under search_budget; the creep under
       search_creep, see S3)
   * - L8
     - Stress only at nominal inductance.
     - high
     - ``stress`` at L_ext + 20 %, both loads, as a project row.
     - ``stress`` (``vpeak_lhigh_v``, ``vmim_lhigh_v``)
     - built; see C4
   * - L9
     - CI slow enough to stop landing; benches started pools of their own.
     - high
     - No pool inside any bench; the operating point on the RF path at reltol 1e-4; the
       comparator's mismatch samples at a 10 ns step limit; the search deck held at trtol 20
       (notes: search-deck-trtol); each bench's CPU time recorded.
     - README bench times, from the .ci/run
     - open (listed under ci_budget)
   * - L10
     - The 1 MOhm operating point was never found, so light-load stress went untested.
     - high
     - The search fails when unconverged; 1 MOhm sought by continuation from 100 kOhm. Three
       recorded attempts reach 170 kOhm at most: the bias nodes' resistance doubles about every
       1.3 times the load (notes: chain-operating-point), so the point needs a circuit change.
     - ``stress`` at 1 MOhm
     - open (listed under mim_stress and device_stress)
   * - V1
     - The CI budget did not add up.
     - high
     - Budget in CPU-minutes (at most 200 in all, 30 for the longest); the startup search from
       reset at tt, from code 3 (near search_step's sweep best) at ss_cold and ff_hot;
       search_step's searches stop 0.5 us after the first decided move.
     - README bench times, from signoff's logs
     - open (listed under ci_budget)
   * - V2
     - Transistor search decisions can sit inside the simulator's creep.
     - high
     - ``search_step`` reads VOUT's creep from each search's own wait at its start code and
       prints it against the curvature the searches see (to stay under 1/3; row search_creep).
     - ``search_step`` (``creep_over_curvature``)
     - open (listed under search_creep, see S3): 1.62, 6.51 and 0.70 a at tt, ss_cold and
       ff_hot from the separate hold of the .ci/run of 80fb120
   * - V3
     - A DC path for a stacked gate MIM can pull the gate off its balance.
     - high
     - Paths from the hold taps only; the stacked variants settled in ``onestage``.
     - ``onestage`` on each variant
     - built; see L5
   * - V4
     - Per-stage Newton steps in the chain converge only at the chain's loop gain.
     - high
     - VOUT and the bias nodes moved together; each stage relaxed toward its one-stage balance
       with a correction from the chain's currents; VOUT stepped on the secant of its drift; the
       balance re-centred; the window continues the rounds on the whole circuit; a search that
       stops short fails; the gates' mean Newton step is added to every stage's correction
       where it has stalled over three rounds, the shared correction for the common mode
       (notes: chain-operating-point).
     - ``startup``, ``stress``, ``search_step``; tests/test_operate_moves.py
     - built; settled at every corner at 100 kOhm in the .ci/run of 80fb120 (ss_cold from a
       start near its point); open at 200 kOhm, where the gates' error travels down the chain a
       stage a round (notes: chain-operating-point)
   * - V5
     - The search budget used a figure (neighbouring codes' difference) that can be zero.
     - medium
     - The curvature a over five codes.
     - ``search_step`` ``curvature_mv``
     - built; the budget row comes with the corners
   * - S1
     - CI sits at its hard limit: 117 of 120 minutes and about 594 CPU-minutes of bench runs in
       the .ci/run of 80fb120.
     - high
     - The whole circuit only where a row needs it: stress's states after the cold start on the
       RF path with the rail, its decaps, the code drivers and the rest's rail current as a sink
       (the sampler too where VOUT moves); search_step's sweep around the best instead of all
       sixteen codes and no separate hold (the creep from each search's own wait); no 1 MOhm
       continuation in CI (stress says so and exits 1 there). The whole circuit was profiled
       (notes: whole-circuit-cost): its cost follows the device count, about 54 % of an
       iteration outside the RF path, the comparator a quarter; no kit-cell swap gains more than
       2 % without changing a block, and trtol is the one numerical lever left.
     - README bench times, from the .ci/run's run folders
     - open (listed under ci_budget, three attempts): about 535 minutes of run folders and 90
       minutes of wall time in the .ci/run of 24498a9 (the stage's bleed and the offset rows at
       the extremes added to it), 477 and 88 in that of bc42964 (344 and 62 in that of 48ea070, which
       stopped two runs early, 594 and 117 in that of 80fb120), part of it a slower machine
       (coldstart, unchanged, 25 % longer); the longest run startup at tt, 74.5 minutes. Numerics
       tried: trtol 14 in the searches (moved their trial step by 4 mV), 40 ps on the RF path
       (lost search_step's code-0 point at ff_hot); not taken
   * - S2
     - The match is not centred and reflection cannot reach -10 dB at today's L_ext and input.
     - high
     - An RFIN capacitance budget and reflection by L_ext: the phasor study (jiarect/match.py,
       docs/match_study.py; notes: match-study) chose L_ext 16.5 nH, a 55 fF pad, the RF bus
       between two rows of stages, half the single stages' bottom plates and a 33 fF step.
     - ``search_step`` sweep, ``startup`` ``s11_db``; the study's tables
     - open (listed under reflection and match_centre): the centred match (commit fb9b32b) swept
       best codes 7 / 6 / 7 and its search from reset at tt ended at code 11 with -13.88 dB and
       22.44 % (signoff sim, schematic), but at ss_cold its larger step leaves the bias nodes'
       point search below the runs' resolution (mid at 4.7 to 5.4 GOhm), so it is not in the
       product yet; as built the sweep's bests are 3, 1 and 3 and search_step is listed at
       ss_cold and ff_hot (.ci/run of 24498a9)
   * - S3
     - The hold creep is larger than the search's signal, and the search follows it.
     - high
     - The creep is read from each search's own wait and the curvature from its trial step
       (search_creep, a project row at every corner). Four attempts (notes: search-hold-creep):
       numerics (none holds every corner); the RF path's rail at the whole circuit's own VDDI
       with the bank's plates left to the operating point and the comparator's latch preset
       (the code-0 point at tt went from +27.5 to +1.2 mV a hold with the logic as sources,
       ss_cold's code-8 point from -8.8 to -2.2 mV, but the search decks themselves then crept
       +13 to +26 mV a hold and search_step's search from code 0 at ss_cold ended on its trial
       step, so it was taken out again); last rounds on the whole circuit (halved tt's creep, not
       ss_cold's; taken out for their cost); the search deck's start state (the logic's lines
       held at their reset state through the operating point, which had the bank at code 0 and
       VREF 130 mV low, and the latch preset in every preset whole-circuit deck: kept, creep
       unchanged, +13.78 against +14.18 mV a hold from code 8 at tt). The creep follows how the
       drivers' inputs are fed (1 kOhm or a kit buf_1) at reltol 1e-4 and a quarter as much at
       1e-5: the chain's bias balance lies below the solver's resolution in the search's
       numerics.
     - ``search_step`` (``creep_over_curvature``); ``startup`` (``creep_start_mv``)
     - open (listed under search_creep): from three below / above +31.45 / +12.71 mV a hold at
       tt and +29.08 / +17.01 mV at ss_cold, no figure at ff_hot (.ci/run of 24498a9), against
       a sweep curvature of 1.48, 2.04 and 1.01 mV; the searches saw a negative a from below,
       so the ratio has no value; on the centred match +11.7 to +26.1 mV against 0.40 to
       0.62 mV (signoff sim on fb9b32b)
   * - S4
     - The search budget binds the LSB.
     - high
     - LSB, comparator offset and span chosen together (notes: match-study: a near 0.4 to
       0.6 mV at the centred match's 33 fF step); search_budget a project row at every corner,
       2a against the offset, the creep and the trial step's tail.
     - ``search_step``, ``comparator``
     - built, open (listed under search_budget): -33.6 mV at tt and -26.5 mV at ff_hot on the
       centred match (signoff sim of fb9b32b), bound by the creep and the offset
   * - S5
     - The stress margin is held by the bank's off-plate hold device, not by the rectifier.
     - high
     - The bank's four hold devices thick oxide (notes: bank-hold-stress); ``stress`` prints
       each block's worst pair beside the overall one.
     - ``stress`` (``vpeak_rect_v``, ``vpeak_bank_v``, ``vpeak_rest_v``)
     - met at every corner at 100 kOhm: 1.785 / 1.695 / 1.829 V overall, the bank's worst
       1.722 / 1.576 / 1.829 V (at ff_hot a bit inverter on VDDI), the rectifier's 1.335 / 1.406 /
       1.269 V (.ci/run of 24498a9), against 1.929 V on XH2 before
   * - S6
     - The light-load bias outlasts the wait.
     - high
     - A light-load bleed from mid to DCIN in every stage (four thick nfets in series, gates
       at DCOUT; notes: light-load-bias); onestage at the 1 MOhm step at every corner; the wait
       from its worst settling time.
     - ``onestage`` at both steps (rows light_bias_stable, bias_settle_wait); ``stress`` at
       1 MOhm
     - built on one stage: at the 1 MOhm step stable at every corner, gate / mid 51 / 102, 214 /
       436 and 14 / 28 MOhm, five tau 0.11, 0.53 and 0.03 ms (tt, ss_cold, ff_hot); at 100 kOhm
       five tau 5.41 ms at ss_cold, inside a fifth of the wait now 65,536 clocks (onestage,
       .ci/run of cbdb003); the whole circuit's 1 MOhm point open (listed under mim_stress and
       device_stress)
   * - S7
     - The comparator's offset is judged at tt only and is larger at the corners.
     - medium
     - The offset at ss_cold and ff_hot a project row (comparator_offset_corners, +/-2 mV)
       and the 1.0 mV target a row at every corner (comparator_offset_target).
     - ``comparator`` at three corners
     - open (listed under both rows): mean +/- 3 sigma -2.50 to +2.60 mV at ss_cold and -2.33
       to +2.58 mV at ff_hot (signoff sim of 127d1c1); the circuit's repair is not in yet
   * - T1
     - The reflection target was set at the best C, not where the search may end.
     - medium
     - -12 dB within half an LSB of the best C, -10 dB 1.5 LSB below it.
     - ``startup`` ``s11_db``; the phasor study's note
     - open (listed under reflection and match_centre): by the study's algebra -11.1 to -11.8 dB
       within half a step of the best C at tt on the centred match, -10.45 dB 1.5 steps below;
       its search's end above the best read -13.88 dB (signoff sim of fb9b32b)
   * - T2
     - No repair of the match held reflection, stress and the search budget together at ff_hot.
     - high
     - The bank's hold mended first; the offset target 1.0 mV at 3 sigma.
     - ``stress`` ff_hot; ``comparator``; search_budget
     - the bank's hold mended (see S5); the offset target a row (see S7); open (listed under
       match_centre and search_budget)
   * - T3
     - The RFIN budget cannot close at the LSB the search needs.
     - high
     - An allowance for each part of RFIN; LSB and offset chosen together.
     - the RFIN budget note; ``search_step``
     - an allowance for each part of RFIN in the study's note; open (listed under match_centre):
       the centred match's step is 33 fF, a near 0.4 to 0.6 mV
   * - T4
     - 200 CPU-minutes could not hold at the whole circuit's cost as the benches were laid out.
     - high
     - Whole-circuit microseconds budgeted a bench (README); the whole circuit only where a row
       needs it; the creep from the search's own wait; the whole circuit profiled (see S1).
     - README bench times; .ci/run time
     - open (listed under ci_budget): the benches' whole-circuit microseconds in the README's
       bench times; about 535 minutes of run folders in the .ci/run of 24498a9 (see S1)
   * - T5
     - Deferring the light load would change the stage after it is drawn.
     - high
     - The bias path and the light-load swing decided before the layout from onestage at
       the 1 MOhm step (the bleed, see S6); the stage's own pairs there at most 1.34 V, so no
       output limiter; the wait set from onestage's worst settling time.
     - ``onestage`` at both steps
     - built on one stage (see S6): wait 65,536 clocks; the whole circuit's 1 MOhm runs open
       (listed under mim_stress)
   * - F1
     - Bias-node resistances came from the settle's path-updated Jacobian, up to a third off.
     - medium
     - Jacobian measured about the settled point (notes: bias-resistance-jacobian).
     - ``onestage``, row bias_res_fresh
     - met at every corner, 0 to 0.0001 (.ci/run of 9ecdfe5); search bound now 9 mV
