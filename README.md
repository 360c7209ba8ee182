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
| `sbg_stage` | cells/sbg_stage.spice | one Dickson stage: clamp M2, pump M1 with its gate AC-coupled to RF and DC-biased from the stage output through back-to-back diode-connected devices; single or stacked coupling MIMs |
| `sbg_rectifier` | cells/sbg_rectifier.spice | ten stages, deep n-well at VOUT |
| `match_bank` | cells/match_bank.spice | shunt arm of the L-match: fixed MIM and four binary-weighted switched MIMs |
| `dvout_sampler` | cells/dvout_sampler.spice | series MIM stack from VOUT to Y, reset to VREF |
| `comparator` | cells/comparator.spice | auto-zeroed preamplifier, StrongARM latch, SR latch |
| `vddi` | cells/vddi.spice | loop-free native follower for the internal 1.8 V rail |
| `por` | cells/por.spice | thick-oxide power-on reset |
| `cki_buffer` | cells/cki_buffer.spice | thick-oxide clock input stage |
| `jiarect_analog` | cells/jiarect_analog.spice | the analog top: the blocks above, C_OUT, decaps, kit-cell drivers |
| `jiarect_search` | rtl/jiarect_search.sv | start-up search of the bank code |

## Results

All figures are from the schematic (no block is drawn yet), simulated in ngspice 45 on the
sky130A models on 2026-12-23, in the .ci/run of this landing on a clean clone (8 cores), unless
the row names another run. "op" figures are the whole circuit's settled operating point at code
8 as the benches' own search finds it on the RF path (jiarect/operate.py); they are printed in
the benches' logs, not as rows.

| quantity | tt | ss_cold | ff_hot | run | limit |
|---|---|---|---|---|---|
| VOUT at 0 dBm, 100 kOhm, code 8 (op) | 4.64 V | not found | 4.63 V | stress, op100k | 3.162 V |
| RF swing at RFIN, peak (op) | 0.741 V | | 0.710 V | stress, op100k | |
| worst bias node of that point: current x resistance | +38 pA x 224 MOhm = 8.6 mV | 98 pA x 11 GOhm = 1.09 V after 14 rounds | 3.1 mV | stress, op100k | 10 mV |
| whole circuit's own search from reset, code 8 (wait shortened to 2 clocks) | 8, 9, 8, 7, 6, 7: done at 7 | no figure (no op) | 8, 9, 8, 7, 6, 7: done at 7 | startup | |
| window after the search at the final code: VOUT drift, worst bias node | -0.015 %; stage 1 g, 69 pA x 224 MOhm = 15.6 mV: not settled, no figure | | -0.010 %; 417 pA x 18.6 MOhm = 7.7 mV: settled | startup | 0.5 %, 10 mV |
| VOUT, efficiency, reflection at 0 dBm, 100 kOhm, calibrated code | not printed | not printed | 4.618 V, 21.3 %, -9.84 dB | startup | 3.162 V, 10 %, -10 dB at tt |
| best code of the RF path's sweep, curvature a over five codes | 6, 1.59 mV | no figure | 7, 1.03 mV | search_step | |
| VOUT's change over a 2 us hold at the best code, search numerics | 0.59 mV (0.37 a) | | 0.81 mV (0.78 a) | search_step | a/3 |
| gate gap DCOUT - gate, 0.74 V peak, 0.465 V step | 116 mV | 121 mV | 106 mV | onestage | shown |
| gap change, gmin 1e-12 to 1e-15 | 1.2 mV | 3.0 mV | 1.1 mV | onestage | 10 mV |
| gate and mid resistance to the stage output | 235 / 390 MOhm | 1.4 / 5.5 GOhm | 29 / 37 MOhm | onestage | |
| slowest time constant of g and mid (5 tau settles) | 0.12 ms | 0.77 ms | 0.013 ms | onestage | 5 tau within 10 ms |
| cold start to VOUT = 1.0 V, code 8 | 0.57 us | 0.76 us | 0.42 us | coldstart | 2 us |
| the cold start with M5 left out (planted fault) | not caught: the row still passes | | | faults | must fail |
| largest terminal pair, 1.8 V devices, 100 kOhm | 8.02 V | no figure (no op) | 7.97 V | stress (power_up: the comparator's bias chain) | 1.95 V |
| the same in the RF path's states (bias 0 to 100 %, every code) and held at the widest code | 1.87 V (a bank inverter, the RF path's own 1.75 V rail); 1.80 V held | | 1.86 V; 1.98 V held (a driver's input from the bench's logic source at VDD) | stress | 1.95 V |
| largest voltage across a MIM, 100 kOhm | 1.91 V | no figure | 1.98 V | stress | 5.0 V |
| 1 MOhm operating point by continuation through 200 and 450 kOhm | not found (200 kOhm) | not found (100 kOhm) | not found (200 kOhm) | stress | settled |
| comparator and sampler offset, 30 samples, mean +/- 3 sigma | -1.12 to +1.23 mV | | | comparator | +/-2 mV |
| sampler, comparator and drivers during the search | 0.334 uW | | | power (analog share only) | 2 uW with the logic |
| sampler node Y, VOUT 4.5 to 9 V with RST_S high | 1.39 V | 1.40 V | 1.34 V | sampler_stress | 1.95 V |
| VDDI over VDD 1.62 to 1.98 V | 1.47 to 1.81 V | 1.44 to 1.81 V | 1.50 to 1.81 V | vddi | 1.30 to 1.90 V |
| reset release after VDD passes 1.5 V | 1.40 us | 3.62 us | 0.71 us | por | 10 us |

Blank cells were not run. Every row still open, with its reason, is in signoff/pending. The
operating-point search converges at tt and ff_hot at 100 kOhm but not at ss_cold, where mid's
resistance to its output is about 11 GOhm and the 10 mV criterion asks for under 1 pA, nor on
the way to 1 MOhm (docs/notes/chain-operating-point.md); the benches that need that point print
no figure there.

The settled gate bias against the stage's step at each corner is in docs/gate_bias.png, and the
cold start of every stage output and gate in docs/coldstart.png; both are drawn by docs/plots.py
from the runs named in their titles.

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

The benches never wait for milliseconds of bias settling. A bias node is settled when the
currents of the devices on it add up to zero over whole RF cycles: for every MOS terminal on the
node the channel current (ngspice's `id` times the sign of `vds`) and the junction currents
(`ibd`, `ibs`) of the model instance, averaged over 100 cycles (jiarect/bias.py). A tie current
or C dV/dt would read the integrator's charge error instead, about 1 nA at reltol 1e-4 on a node
held by picoamps. The `onestage` bench holds one stage's g and mid at trial voltages through
200 kOhm and 1 MOhm ties and moves both by Newton steps until their device currents vanish; the
Jacobian of the two currents gives each node's resistance to its stage output, and a small step
of each tie source gives the nodes' capacitances and so their time constant.

The whole circuit's operating point at a code and load is found on the RF path alone in rounds of
0.4 us runs (jiarect/operate.py): VOUT takes half a Newton step on its drift, and every stage's
g and mid move toward the one-stage balance at the step and swing that the stage ran at, plus a
per-stage correction that each round's device currents add to. The search fails unless VOUT's
step falls under 0.3 % and every bias node's implied shift under 10 mV; it never returns an
unsettled point. Why the plain Newton steps did not converge in the chain is in
docs/notes/chain-operating-point.md.

A figure is printed only from a settled window of the whole circuit. The window passes when VOUT
drifts less than 0.5 % over its last 220 RF cycles and, on every bias node of the ten stages, the
mean net device current over the last 100 cycles times the node's resistance to its stage output
is under 10 mV. That resistance is the one-stage bench's: for g, 1 / |dI_g/dg - (dI_g/dmid)
(dI_mid/dg) / (dI_mid/dmid)|, the pair's Jacobian with mid left free, since g reaches its output
only through mid (and the same with the roles swapped for mid). For example, 40 pA into a gate of
220 MOhm implies a shift of 8.8 mV. `startup` prints the worst node's current, resistance and
shift.

## Set-up

Two commands, from the project's root. The first runs the whole circuit's start-up at the
typical corner (the operating point at code 8, the search from reset with its wait shortened to
2 clocks, the final code's operating point and a 0.5 us window of the whole circuit) and prints
the final code, done, the search's length, the window's settling figures, then VOUT, efficiency
and reflection if the window passes its check; the second installs NumPy and pytest and runs the
tests (logic benches in Icarus and the measurement code's tests).

    make startup
    make test

The project needs `signoff`, its sign-off tool (`signoff help`), and ngspice 45 with the
d_cosim Icarus library, Icarus Verilog 13, Python 3 with NumPy and pytest, and the sky130A kit
under PDK_ROOT; `make plots` also needs matplotlib. `make signoff` runs `signoff run signoff/jiarect.toml`, every bench at every
corner. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which says why for each row.

## Bench times

Minutes from each run folder's first to last file in the .ci/run of this landing, 8 cores, at
most eight runs at once under signoff, so close to each run's CPU time (search_step was still
running when this was written; its figure is the time so far):

| bench | tt | ss_cold | ff_hot | all runs |
|---|---|---|---|---|
| startup | 51.0 | 4.4 (stops: no op) | 49.1 | 104.5 |
| search_step | over 75 | 4.0 (stops: no op) | over 75 | over 150 |
| stress, 100 kOhm / 1 MOhm | 9.6 / 6.8 | 4.3 / 4.3 | 8.8 / 6.4 | 40.2 |
| coldstart | 4.5 | 4.4 | 4.6 | 13.5 |
| comparator, 30 samples | 5.7 | | | 5.7 |
| onestage | 0.8 | 1.0 | 0.7 | 2.5 |
| vddi, por, power, sampler_stress, cki, logic | | | | about 3 |

In all, about 320 CPU-minutes, against the plan's 200, and the longest run about 80 minutes,
against 30 (listed as ci_budget). The whole circuit with the logic in d_cosim costs 2 to 4
CPU-minutes a simulated microsecond, so the searches dominate: startup's from reset (26 us at tt
and ff_hot) and search_step's two from three codes below and above the best (8.5 us each). On a
2-core machine this .ci/run would run past CI's 120-minute limit, so it would not land there. `make startup` takes about 50 minutes
at tt, not the half hour it aims at.

## Layout of the project

| folder | what is in it |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the search logic |
| benches/ | ngspice decks and the command benches' Python drivers; sweeps/ holds the gm/ID sweeps |
| jiarect/ | measurement code: presets, settled bias search, power, reflection, device stress |
| tests/ | pytest tests of the measurement code (inputs in tests/cases/), RTL benches in tests/rtl/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| docs/ | the review table, design notes (docs/notes/) and plots, drawn by docs/plots.py |
| doc/ | the design review |
