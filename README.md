# jiarect

jiarect is a 915 MHz RF energy-harvesting front end in SKY130 for a batteryless industrial
sensor tag. It turns 0 dBm of available RF from a 50 Ohm source into a multi-volt rail VOUT
through an L-match with a self-tuning 4-bit capacitor bank and a ten-stage self-biased-gate
Dickson rectifier. At start-up a hill-climbing search in SystemVerilog picks the bank code by
comparing a sample of VOUT's change; the match is then left at the best code.

## Block diagram

```
 50 Ohm, 0 dBm -- L_ext (Q 8) -- bond, pad --RFIN--+-- match_bank <-- D[3:0] <-- kit buffers <-- code[3:0]
                                                 +-- sbg_rectifier (10 x sbg_stage) --VOUT--+-- C_OUT 20 pF, load
                                                                                             +-- dvout_sampler --Y, VREF--> comparator --CMP--> jiarect_search
 VDD 1.62..1.98 V --+-- vddi --> VDDI (1.44..1.81 V) for every 1.8 V device                                      |
                    +-- por ----------------------------------- RSTN -------------------------> rst_n            done
 CKI 1 MHz --------- cki_buffer (thick oxide) ----------------- CK ---------------------------> clk
                                           RST_S, AZ, STB <-- kit buffers <-- phases of jiarect_search
```

| block | file | what it is |
|---|---|---|
| `sbg_stage` | cells/sbg_stage.spice | one Dickson stage: clamp M2, pump M1 with its gate AC-coupled to RF and DC-biased from the stage output through back-to-back diode-connected devices; single or stacked coupling MIMs, each stacked inner node with a DC path from the stage's hold-stack taps |
| `sbg_rectifier` | cells/sbg_rectifier.spice | ten stages, deep n-well at VOUT, the RF bus's estimated load |
| `match_bank` | cells/match_bank.spice | shunt arm of the L-match: four binary-weighted switched MIMs |
| `output_hold` | cells/output_hold.spice | C_OUT, 20 pF as three MIMs in series, and a diode chain that sets their split |
| `dvout_sampler` | cells/dvout_sampler.spice | series MIM stack from VOUT to Y, reset to VREF |
| `comparator` | cells/comparator.spice | auto-zeroed preamplifier on a self-biased current reference with its own start-up, StrongARM latch, SR latch |
| `vddi` | cells/vddi.spice | loop-free native follower for the internal 1.8 V rail |
| `por` | cells/por.spice | thick-oxide power-on reset |
| `cki_buffer` | cells/cki_buffer.spice | thick-oxide clock input stage |
| `jiarect_analog` | cells/jiarect_analog.spice | the analog top: the blocks above, decaps, kit-cell drivers |
| `jiarect_search` | rtl/jiarect_search.sv | start-up search of the bank code |

## Results

All figures are from the schematic with estimated wire and bottom-plate loads (no block is drawn
yet), simulated in ngspice 45 on the sky130A models, in the .ci/run of commit 9ecdfe5 on a clean
clone (8 cores, 2026-12-26), unless the row names another run. "op" figures are the whole
circuit's settled operating point at code 8 as the benches' own search finds it on the RF path
(jiarect/operate.py); they are printed in the benches' logs, not as rows.

The whole circuit settles and prints its efficiency at every corner. At tt its own search runs
from reset (code 8); at ss_cold and ff_hot it starts at code 3, near the best of search_step's
sweep, to keep CI's time (`startup` says so and prints start_code). The RF input's estimated
loads put the best code at the bottom of the bank's span: the RF path's sweep puts it at code 3,
2 and 3, the search from reset at tt ends at code 0 (reflection -7.46 dB), and at ss_cold the
operating point three codes below the best (code 0) was not found in its 16 rounds, so
search_step gives no figure there (listed). A centred match was built and run but is not in the
product yet (see "How it works" and notes: match-study; listed as match_centre). The bank's
holds are now thick oxide, so its worst pair at ff_hot is 1.829 V, no longer 1.929 V, and every
stage carries a light-load bleed (onestage at the 1 MOhm step below).

| quantity | tt | ss_cold | ff_hot | run | limit |
|---|---|---|---|---|---|
| VOUT at 0 dBm, 100 kOhm, code 8 (op) | 4.402 V | 4.055 V | 4.518 V | search_step, op8 | 3.162 V |
| whole circuit's own search (wait shortened to 2 clocks) | from reset, code 8: 8, 9, 8, 7, ..., 1, 0: done at 0 after 22.1 us | from code 3: 3, 4, 3, 2, 1, 0: done at 0 after 12.1 us | from code 3: 3, 4, 5, 6, 5: done at 5 after 8.1 us | startup | |
| window at the final code: runs, VOUT drift, worst bias node | 1; -0.0099 %; stage 9 mid, -24.5 pA x 371 MOhm = -9.1 mV | 1; -0.0053 %; stage 1 g, 5.15 pA x 1250 MOhm = 6.4 mV | 1; -0.0085 %; stage 1 g, 189 pA x 37 MOhm = 7.1 mV | startup | 0.5 %, 10 mV |
| VOUT at 0 dBm, 100 kOhm, calibrated code | 4.645 V at code 0 | 4.531 V at code 0 | 4.625 V at code 5 | startup | 3.162 V at tt |
| efficiency | 21.58 % | 20.53 % | 21.39 % | startup | 10 % (20 % stretch at tt) |
| input reflection | -7.46 dB | -7.04 dB | -11.91 dB | startup | -10 dB at tt |
| best code of the RF path's sweep around it, swept codes, curvature of the swept codes within two of the best | 3, 9, 1.406 mV | 2, 10, 2.199 mV | 3, 9, 0.985 mV | search_step | |
| VOUT's creep over one hold in a search's own wait: search_step from three below / three above; startup from its start code | +32.20 / +12.41 mV; +9.21 mV from code 8 | no figure; +17.72 mV from code 3 | +29.01 / +23.32 mV; +21.84 mV from code 3 | search_step, startup | a/3 (search_creep) |
| curvature a as the searches see it (their trial step against the creep), from below / from above | -2.28 / 1.09 mV | no figure | -0.44 / 1.40 mV | search_step | > 0 |
| codes moved toward the best after the trial step, from three below / three above | 1 / 1: 0, 1, 2; 6, 7, 6 | no figure: the code-0 point not found | 1 / -1: 0, 1, 2; 6, 7, 8 | search_step | 1 / 1 |
| search budget, 2a - (offset + creep + tail) | -56.92 mV | no figure | -39.00 mV | search_step | 0 (search_budget) |
| gate gap DCOUT - gate, 0.74 V peak, 0.465 V step | 113.0 mV | 123.2 mV | 109.2 mV | onestage | shown |
| gap change, gmin 1e-12 to 1e-15 | 0.1 mV | 4.9 mV | 3.0 mV | onestage | 10 mV |
| gate and mid resistance to the stage output; five tau | 325 / 348 MOhm; 0.74 ms | 2.16 / 3.14 GOhm; 5.41 ms | 30 / 34 MOhm; 0.06 ms | onestage | wait / 5 (13.1 ms) |
| at the 1 MOhm step (0.87 V peak): step, gate and mid resistance, five tau, stable | 0.755 V; 51 / 102 MOhm; 0.11 ms; yes | 0.746 V; 214 / 436 MOhm; 0.53 ms; yes | 0.763 V; 14 / 28 MOhm; 0.03 ms; yes | onestage | wait / 5; stable |
| the resistances reported against those of the Jacobian measured again about the settled point, largest relative difference | 0.0000 | 0.0000 | 0.0001 | onestage | 0.1 (bias_res_fresh) |
| the stage's own largest pair, 100 kOhm / 1 MOhm step | 1.168 / 1.257 V | 1.176 / 1.339 V | 1.150 / 1.269 V | onestage | 1.95 V |
| stacked stages: largest added-node shift, stage 8 / stage 10 | 0.86 / 0.95 mV | 0.29 / 0.36 mV | -3.61 / -3.88 mV | onestage | 10 mV |
| largest DC across one stage MIM at VOUT 12 V | 4.80 V | 4.80 V | 4.80 V | onestage | 5.0 V |
| cold start to VOUT = 1.0 V, code 8 | 0.64 us | 0.90 us | 0.46 us | coldstart | 2 us |
| the cold start with M5 left out (planted fault) | not caught: the row still passes | | | faults | must fail |
| largest terminal pair, 1.8 V devices, 100 kOhm, every state (power_up, load step, RF fade included) | 1.785 V | 1.695 V | 1.829 V | stress | 1.95 V |
| the same by block: rectifier / bank / the rest | 1.352 / 1.722 / 1.785 V | 1.397 / 1.574 / 1.695 V | 1.265 / 1.829 / 1.829 V | stress | |
| the same at L_ext + 20 % | 1.724 V | 1.568 V | 1.830 V | stress | 1.95 V |
| largest voltage across a MIM, 100 kOhm / at L_ext + 20 % | 2.403 / 1.971 V | 2.382 / 1.846 V | 2.348 / 1.980 V | stress | 5.0 V |
| 1 MOhm operating point of the whole circuit | not attempted | not attempted | not attempted | stress | settled |
| comparator bias: load current a side over VDDI and ramps | 24.7 to 28.5 nA | 23.3 to 27.2 nA | 23.2 to 27.3 nA | comparator_bias | 15 to 45 nA |
| comparator bias: within 10 % after a 1 us VDDI ramp; largest pair | 5.08 us; 1.81 V | 6.06 us; 1.81 V | 5.31 us; 1.90 V | comparator_bias | 10 us; 1.95 V |
| comparator and sampler offset, 30 samples, mean +/- 3 sigma | -1.34 to +1.44 mV | -2.50 to +2.60 mV | -2.33 to +2.58 mV | comparator | +/-2 mV (tt); the project's +/-2 mV at the extremes and +/-1.0 mV target |
| sampler node Y, VOUT 4.5 to 9 V with RST_S high | | 1.39 V (worst) | | sampler_stress | 1.95 V |
| VDDI over VDD 1.62 to 1.98 V, highest; quiescent current | 1.813 V; | 1.442 V lowest; | 71.4 nA (worst) | vddi | 1.30 to 1.90 V; 200 nA |
| reset release after VDD passes 1.5 V | | 3.62 us (worst) | | por | 10 us |

Blank cells were not run or print no figure there. Every row still open, with its reason, is in
signoff/pending. Before the RF input's loads (.ci/run of 7b130ad) the search ended at code 7 at
every corner, with VOUT 4.617, 4.402 and 4.638 V, efficiency 21.3, 19.4 and 21.5 % and reflection
-9.99 dB at tt.

The settled gate bias against the stage's step at each corner is in docs/gate_bias.png, and the
cold start of every stage output and gate in docs/coldstart.png; both are drawn by docs/plots.py
from the runs named in their titles (before the loads).

## How it works

Each rectifier stage is a clamp M2 from the previous stage's output to node 1 and a pump M1 from
node 1 to the stage's output, both low-threshold NMOS in isolated p-wells inside a deep n-well at
VOUT. M1's gate is coupled to RFIN by CF2 and biased from the stage's own output through the
back-to-back diode-connected devices M4 and M3; M3 clips the gate's RF peaks toward the divider's
middle node mid, and M6 returns that charge to the output, so the gate settles below the output
by a gap that grows with the stage's step (about 0.12 V at the typical operating point, 0.46 V
step and 0.74 V peak swing) with a time constant near 0.5 ms. M5, from node 1, is the divider's
lower leg. So the gate follows the output closely at low power and holds back at high power,
before the pump conducts in reverse.
At light load a bleed of four thick-oxide devices in series from mid to DCIN, their gates at
DCOUT, opens with the stage's step (about a decade per 0.1 V): it sinks 0.1 to 2 nA at the 1 MOhm
step, so the loop through M5, g, M3 and mid keeps conducting and g settles through 16 to 130 MOhm,
and it takes under a twentieth of the loop's current at 100 kOhm (notes: the self-biased gate at
light load).

Stages 5 to 10 put two or three MIMs in series wherever a capacitor's DC can pass 5 V at the
light load. Every inner node of those stacks has a DC path: each hold stack is split by a chain of
diode-connected thick-oxide devices, four a segment in one n-well, and each inner node of a
coupling stack is fed from the hold tap at the same fraction of DCOUT through a symmetric
pseudo-resistor (two diode-connected thick devices back to back), so nothing draws current from g
or node 1 (docs/notes/stack-dc-paths.md). C_OUT (output_hold) and the sampler's stack have the
same kind of chain. The comparator's preamplifier runs on a self-biased current reference (a 1:8
p-channel pair against two long thick-oxide devices) with a start-up path that lets go once the
reference conducts (docs/notes/comparator-bias.md). The schematics carry estimated wire and
bottom-plate loads, each with its basis beside it, until the blocks are drawn
(docs/notes/wire-loads.md).

The bank's four bits are MIMs from RFIN to a plate that an NMOS switch ties to VSS; an off
plate carries nearly the whole RF swing, and a weak thick-oxide device from a node near VDDI/2,
its gate on the bit's inverter, sets the plate's DC level so that the switch's junctions stay
reverse-biased (a thin-oxide one took VDDI/2 plus the swing's peak across its gate and held the
whole circuit's worst pair; notes: bank-hold-stress). The search logic waits 65,536 clocks
(65.5 ms) after reset before its first step: five settling times of the slowest bias node that
onestage measures at either load (ss_cold at 100 kOhm, five tau 5.4 ms), and onestage's row
bias_settle_wait holds the logic's own WAIT_CYCLES to it.

The match is studied by phasor algebra on the loaded RF input's measured admittance
(jiarect/match.py; tables by docs/match_study.py in docs/notes/match-study.md): the best shunt C
cancels the source side's susceptance whatever the rectifier's conductance, and the reflection
there depends on that conductance against the source side's. As built, with L_ext 14.5 nH and a
150 fF pad, the best lies near code 3 and the reflection cannot reach -10 dB. A centred match
(L_ext 16.5 nH, a 55 fF pad, the RF bus between two rows of stages, a 33 fF step) was built and
run: search_step's sweep put the best at codes 7, 6 and 7 and the search from reset at tt ended
at code 11 with -13.88 dB and 22.4 % (signoff sim of commit fb9b32b), but at ss_cold its larger
step put the bias nodes' operating-point search below what the runs resolve, so it waits for a
bias path that is more conductive there (listed as match_centre).

The benches never wait for milliseconds of bias settling. A bias node is settled when the
currents of the devices on it add up to zero over whole RF cycles: for every MOS terminal on the
node the channel current (ngspice's `id` times the sign of `vds`) and the junction currents
(`ibd`, `ibs`) of the model instance, averaged over 100 cycles (jiarect/bias.py). A tie current
or C dV/dt would read the integrator's charge error instead, about 1 nA at reltol 1e-4 on a node
held by picoamps. The `onestage` bench holds one stage's g and mid at trial voltages through
200 kOhm and 1 MOhm ties and moves both by Newton steps until their device currents vanish. The
Jacobian of the two currents, measured by central differences of 10 mV about the settled point
(the Newton steps' own matrix, updated along the path, is not used for it), gives each node's
resistance to its stage output, the balance's stability and, with the nodes' capacitances from
a small step of each tie source, their time constant. The bench measures that Jacobian once more
from the settled record, and the row bias_res_fresh holds the resistances reported against it
within a tenth.
It also takes the stage to the light load (0.87 V peak, the step where its own current meets its
share of ten stages into 1 MOhm) and judges the balance there from the eigenvalues of the two
nodes' Jacobian over their capacitances; a missing or unstable balance fails the run. Every one-
stage run starts from an operating point with g, mid and node 1 held, which the bleed's inner
nodes need.

The whole circuit's operating point at a code and load is found on the RF path alone in rounds of
0.4 us runs (jiarect/operate.py): VOUT takes half a Newton step on its drift in the first round
and, from the second, a damped step on the secant of drift against VOUT over the last two rounds
(which holds the bias nodes' answer as well); every stage's g and mid move toward the one-stage
balance at the step and swing that the stage ran at, plus a per-stage correction that each
round's device currents add to, and the ten gates' mean Newton step added to every stage's
correction where that mean has stalled (the same sign over three rounds, each 0.75 to 1.05 of the
one before: the chain moves VOUT and every output with a common move of the gates); where the
chain's swing or step has moved more than 3 % or 8 % from the balance's centre, the stages are
settled again there. The search fails unless VOUT's
step falls under 0.3 % and every bias node's implied shift under 9 mV; it never returns an
unsettled point. Why the plain Newton steps did not converge in the chain, and what each later
attempt changed, is in docs/notes/chain-operating-point.md.

The `stress` bench runs the whole circuit only for the rail's power-up and the cold start. Its
other states run on the RF path with the rail block on VDD, its decaps and the bank's code
drivers, with a DC sink on VDDI for what the blocks left out draw from it (measured at each
corner from two operating points, so that VDDI stands where the whole circuit holds it), and the
sampler where VOUT moves. Every whole-circuit deck that starts from presets (stress's states, the
searches, the windows) starts the comparator's SR latch from a defined state, which the operating
point otherwise holds half-way with VDDI 100 mV low (docs/notes/stress-rail-latch.md). The same
rail in the operating-point search's own deck was tried and taken out again
(docs/notes/search-hold-creep.md).

The search decks run the logic in d_cosim, whose outputs stand low at the operating point and
take the reset state only at the logic's 1 ns power-up pulse; the bench holds every line at the
reset state of the start code through the operating point by 1 Ohm switches that open at 3 ns,
so that the bank starts at its code and the sampler's Y at VREF. VOUT still creeps over the
searches' waits by some +9 to +31 mV a hold, against a curvature of 1 to 2 mV. At the searches'
reltol of 1e-4 VOUT moves by several millivolts a microsecond with nothing but how the drivers'
inputs are fed (1 kOhm or a kit buffer), and that difference falls to a quarter at reltol 1e-5:
much of the creep is the solver's error on the chain's picoampere bias balance (hand runs at tt,
docs/notes/search-hold-creep.md; listed as search_creep).

`search_step` finds the best code from a sweep of the RF path around the reset code's point,
walked toward the larger VOUT until the best has two swept codes on each side (nine or ten codes
in the .ci/run of 9ecdfe5, not sixteen). Each of its two searches then reads, from its own record, VOUT's
creep over one hold at the start code (twice the change over the second half of the 2 us wait,
since the first part carries the presets' own dip) and VOUT's change over the trial step's hold.
The curvature as the search sees it follows from VOUT = V0 - a (code - best)^2: the trial step
from the start code c moves VOUT by -a (2 (c - best) + 1), 5a from three below and -7a from
three above, on top of the creep. `creep_over_curvature` is the larger creep over the smaller a,
the row search_creep.
`search_budget_mv` is 2a - (offset + creep + tail), with a the smaller of the two, the creep the
larger in size, the tail the larger in size of what each trial step still brought over the second
half of its hold beyond the creep (scaled to a hold), and the offset the worst corner's mean
+/- 3 sigma of the comparator's 30 samples, typed into the bench from that run: the row
search_budget.

A figure is printed only from a settled window of the whole circuit. The window passes when VOUT
drifts less than 0.5 % over its last 220 RF cycles and, on every bias node of the ten stages, the
mean net device current over the last 100 cycles times the node's resistance to its stage output
is under 10 mV; where a run fails that check, the point takes one more round of its search on the
whole circuit and the window runs again, at most three runs, the last one judged. That resistance
is the one-stage bench's: for g, 1 / |dI_g/dg - (dI_g/dmid)
(dI_mid/dg) / (dI_mid/dmid)|, the pair's Jacobian with mid left free, since g reaches its output
only through mid (and the same with the roles swapped for mid). For example, 40 pA into a gate of
220 MOhm implies a shift of 8.8 mV. `startup` prints the worst node's current, resistance and
shift. In the chain, a gate's own dI/dg was measured about six times smaller than the single
stage's (its output follows it), so a node's shift in place can be larger than the one printed;
an in-chain resistance would cost 21 tied runs of the RF path and is not measured.

## Set-up

Two commands, from the project's root. The first runs the whole circuit's start-up at the
typical corner (the operating point at code 8, the search from reset with its wait shortened to
2 clocks, the final code's operating point and a 0.5 us window of the whole circuit) and prints
the final code, done, the search's length, the window's settling figures, then VOUT, efficiency
and reflection if the window passes its check (81 minutes in the .ci/run of 9ecdfe5); the second installs NumPy and pytest and runs the
tests (logic benches in Icarus and the measurement code's tests).

    make startup
    make test

The project needs `signoff`, its sign-off tool (`signoff help`), and ngspice 45 with the
d_cosim Icarus library, Icarus Verilog 13, Python 3 with NumPy and pytest, and the sky130A kit
under PDK_ROOT; `make plots` also needs matplotlib. `make signoff` runs `signoff run signoff/jiarect.toml`, every bench at every
corner. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which says why for each row.

## Bench times

Minutes from each run folder's first to last file in the .ci/run of 9ecdfe5 (8 cores, at most
eight runs at once under signoff, so close to each run's CPU time; a hand script over the build
folder), with the whole circuit's simulated microseconds each bench runs:

| bench | whole circuit a corner | tt | ss_cold | ff_hot | all runs |
|---|---|---|---|---|---|
| startup | the search (22.1 us from reset at tt, 12.1 and 8.1 us from code 3 at ss_cold and ff_hot) and a 0.5 us window | 80.7 | 51.9 | 38.6 | 171.2 |
| search_step | two searches of 4.5 us (none at ss_cold, which stopped at its code-0 point) | 54.9 | 31.2 | 56.1 | 142.3 |
| stress, 100 kOhm / 1 MOhm | power-up 1.2 us and cold start 1.5 us | 36.7 / 0.0 | 46.5 / 0.0 | 35.6 / 0.0 | 118.8 |
| coldstart | 2.1 us | 6.9 | 7.1 | 7.4 | 21.4 |
| comparator, 30 samples at each corner | | | | | 15.1 |
| onestage (with the light load) | | 6.2 | 5.8 | 5.7 | 17.7 |
| comparator_bias, vddi, por, power, sampler_stress, logic | | | | | 4.7 |

In all about 491 minutes of the rows' run folders, against the plan's 200 (535 in the .ci/run of
24498a9), and the planted faults' runs after them (the faults check took 7 minutes of wall time);
the whole .ci/run took 100 minutes of wall time, and the longest run is startup at tt, 80.7
minutes, against 30 (listed as ci_budget). Each one-stage settle now ends with four runs for the
Jacobian about its point, about a minute of startup's search for its operating point at tt and
one to three minutes of onestage a corner. The machine's speed varies from run to run: in the
.ci/run of cbdb003 it ran about a third slower (coldstart, which no change touched, took 9.8 to
11.0 minutes a corner) and startup at tt did not finish within its 90 minutes. The whole circuit
costs about 2.3 CPU-minutes a simulated microsecond at the search's numerics and the RF path
about 1 (docs/notes/whole-circuit-cost.md):
startup's 22.1 us from reset at tt alone take about 50 CPU-minutes, since its search walks from
code 8 to the span's end; on the centred match it walks 10.1 us (signoff sim on fb9b32b). Three
attempts at the budget are recorded there and in signoff/pending (ci_budget). `make startup`
takes about as long as startup at tt here.

## Layout of the project

| folder | what is in it |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the search logic |
| benches/ | ngspice decks and the command benches' Python drivers; sweeps/ holds the gm/ID sweeps |
| jiarect/ | measurement code: presets, settled bias search, power, reflection, device stress |
| tests/ | pytest tests of the measurement code (inputs in tests/cases/), RTL benches in tests/rtl/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| docs/ | design notes (docs/notes/) and plots, drawn by docs/plots.py |
| doc/ | the design review table |
