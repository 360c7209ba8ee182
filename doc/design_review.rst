Design review
=============

The plan went through a design review before any circuit existed (R1 to R12), and a second
reading of the plan and the specification found five more cases (C1 to C5). A review of the
first whole circuit (L1 to L10) and a reading of the revised plan (V1 to V5) followed. Each row
below is a case that held for the plan: the failing case, how serious it is, what was done, and
the bench or run that covers it, with its status.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - VDD at 1.98 V sits across every 1.8 V device.
     - high
     - ``vddi``, a loop-free native follower, feeds every 1.8 V device; POR and clock input are
       thick oxide.
     - ``vddi`` bench at three VDD values, every corner; ``stress``
   * - R2
     - At 1 MOhm VOUT reaches 7 to 12 V across MIMs rated for 5 V.
     - high
     - Upper stages, C_OUT and the sampler use series MIM stacks.
     - ``stress`` prints ``vmim_v``
   * - R3
     - Gates start at 0 V DC and the cold start stalls.
     - high
     - A start-up device per stage; the gate junction to the DCIN well also lifts the gate, so
       the planted fault that removes the device is not caught by the cold-start row.
     - ``coldstart``; fault listed as a miss
   * - R4
     - No gate tunnelling in the models, so the bias divider has no lower leg and its level
       depends on gmin.
     - high
     - The start-up device is the lower leg; a diode from mid back to DCOUT keeps the gate's
       resistance near 0.5 GOhm so neither gmin nor integration error sets it.
     - ``onestage`` gmin test
   * - R5
     - A divided VOUT leaves about 1 mV at a comparator with 15 mV offset.
     - high
     - Sample the change of VOUT; auto-zeroed preamplifier; offset bound 2 mV referred to
       dVOUT.
     - ``comparator`` (30 samples), ``search_step``
   * - R6
     - The search starts before the bias settles.
     - high
     - Counted wait of 16384 clocks; benches preset every node and say when they shorten the
       wait.
     - ``startup``
   * - R7
     - Light load or unsettled bias lifts the swing past the device rating.
     - high
     - Rectifier sized for about 300 Ohm; stress scan over cold start, bias fractions and every
       code.
     - ``stress``, both loads
   * - R8
     - A well tied to the conduction-time source forward-biases a junction each cycle.
     - medium
     - Each well at the terminal that is its device's source while blocking.
     - ``onestage`` junction current
   * - R9
     - Rows named benches that did not exist.
     - low
     - Rows read ``startup``.
     - ``signoff run``
   * - R10
     - Search logic power near its budget.
     - medium
     - Gated clocks, ripple counter, logic on VDDI.
     - ``power`` (analog share); flow not built
   * - R11
     - CI time passes its aim.
     - medium
     - Presets found on the RF path alone; one whole-circuit search per corner.
     - README bench times
   * - R12
     - The bank's on-branch loss takes the pad-and-bank budget.
     - medium
     - Switches sized for on-branch Q near 45; off plates held at VDDI/2.
     - ``make codes`` records efficiency at codes 0 and 15
   * - C1
     - After done the sampler node Y floats and follows VOUT far above 1.8 V on a load step or
       an RF return.
     - high
     - The logic keeps RST_S and AZ high in reset, in the wait and after done (RTL bench checks
       it); the sampler has a thick-oxide clamp at Y for when VDD is absent.
     - sampler stress deck; the whole-circuit load step after done is not built yet (listed)
   * - C2
     - With a low-Q match adjacent codes differ by less than the comparator offset, and RFIN
       capacitance had no budget.
     - medium
     - LSB of about 60 fF; the transistor sweep in ``search_step`` prints VOUT at every code, so
       the adjacent-code change can be held against the offset.
     - ``search_step``
   * - C3
     - The search-step row passes with a stuck or inverted comparator, since the first move is
       an undecided trial.
     - high
     - Only moves after the trial are counted; a second run starts three codes above the best
       and must move back toward it.
     - ``search_step`` (``step_codes``, ``reverse_codes``)
   * - C4
     - Stress is tested only at nominal inductance; at L_ext + 20 % the swing grows by about 9 %.
     - high
     - Stress at L_ext + 20 % as a project row at both loads.
     - not built yet (listed)
   * - C5
     - At 1 MOhm VOUT does not settle within the 2 us hold, so the search can stop two codes
       off.
     - medium
     - The search model must run at both loads as a project row, and the LSB is sized so that
       settling lag plus offset costs at most one code at 1 MOhm.
     - not built yet: comes with the model (listed)
   * - L1
     - A bias node's net current read from a tie or from C dV/dt is the integrator's charge
       error (about 1 nA at reltol 1e-4), not the circuit's picoamps.
     - high
     - The net current is the sum of the node's device currents over whole RF cycles
       (``id`` signed by ``vds``, ``ibd``, ``ibs``); ngspice reports ``id`` unsigned, so the
       sign comes from ``vds`` (notes: bias-current-sign).
     - ``onestage``, the operating-point search and the ``startup`` window; tests/test_bias.py
       against the simulator's own source currents. Built.
   * - L2
     - mid is a second slow node and was left free.
     - high
     - g and mid are settled together in ``onestage`` (two Newton unknowns, every variant) and
       both are checked in the chain.
     - ``onestage`` (bias_gap_s2_v, bias_gap_s3_v), ``startup``. Built.
   * - L3
     - The comparator's bias chain swings far below ground at power-up.
     - high
     - A compact bias reference with its start-up shown.
     - ``stress`` power_up. Open: the circuit repair comes next (listed under device_stress).
   * - L4
     - The schematics carry no wire loads.
     - medium
     - Estimated wire and bottom-plate loads in the schematics.
     - Open: not built yet (listed).
   * - L5
     - Series MIM stacks float.
     - high
     - A DC path for every inner node from the same stage's hold taps.
     - Open: not built yet; the presets still split each stack evenly (listed).
   * - L6
     - Bench logic drives at VDD.
     - medium
     - Bench logic levels at VDDI.
     - Open: not built yet (listed under device_stress).
   * - L7
     - The match's peak is too flat for the comparator.
     - high
     - Budget the curvature a over five codes against offset, creep and unsettled VOUT.
     - ``search_step`` prints ``curvature_mv`` and ``hold_creep_mv``; the budget row comes with
       the corners (listed).
   * - L8
     - Stress only at nominal inductance.
     - high
     - ``stress`` at L_ext + 20 %, both loads, as a project row.
     - Open: not built yet (listed).
   * - L9
     - CI slow enough to stop landing; benches started pools of their own.
     - high
     - No pool inside any bench; the operating point on the RF path at reltol 1e-4; the
       comparator's mismatch samples at a 10 ns step limit; the search deck held at trtol 20
       (ngspice lowered it to 1 for the logic's bridges, four times the cost; notes:
       search-deck-trtol); each bench's CPU time recorded.
     - README bench times, from the .ci/run. Status in signoff/pending (ci_budget).
   * - L10
     - The 1 MOhm operating point was never found, so light-load stress went untested.
     - high
     - The search fails when unconverged; 1 MOhm is sought by continuation from 100 kOhm
       through 200 and 450 kOhm. Three recorded attempts reach 170 kOhm at most: the bias
       nodes' resistance doubles about every 1.3 times the load, toward 100 GOhm at 1 MOhm,
       so the point needs a circuit change (notes: chain-operating-point).
     - ``stress`` at 1 MOhm. Open (listed under mim_stress).
   * - V1
     - The CI budget did not add up.
     - high
     - Budget in CPU-minutes (at most 200 in all, 30 for the longest); the startup search from
       reset at every corner.
     - README bench times, from signoff's logs.
   * - V2
     - Transistor search decisions can sit inside the simulator's creep.
     - high
     - ``search_step`` holds the settled code-8 point for 2 us in the search's own numerics and
       prints VOUT's change against the curvature (``creep_over_curvature``, to stay under 1/3),
       and the change that the point's own last drift would give, for comparison.
     - ``search_step``; the tt decision of the earlier search in docs/notes/search-decision-creep.
   * - V3
     - A DC path for a stacked gate MIM can pull the gate off its balance.
     - high
     - Paths from the hold taps only; the stacked variants settled in ``onestage``.
     - ``onestage`` settles every variant (built); the paths are not built yet (listed).
   * - V4
     - Per-stage Newton steps in the chain converge only at the chain's loop gain.
     - high
     - VOUT and the bias nodes moved together (the ladder carries the gates); a search that
       stops short fails. Plain per-stage Newton steps, full in-chain Jacobians and
       Levenberg-Marquardt did not converge (notes: chain-operating-point); the search relaxes
       each stage toward the one-stage balance at its own step with a correction from the
       chain's currents, steps VOUT on the secant of its drift, re-centres the balance where
       the chain has moved from it, and the window continues the rounds on the whole circuit.
     - ``startup``, ``stress``, ``search_step``. Built.
   * - V5
     - The search budget used a figure (neighbouring codes' difference) that can be zero.
     - medium
     - The curvature a over five codes.
     - ``search_step`` ``curvature_mv``. Built; the budget row comes with the corners.
