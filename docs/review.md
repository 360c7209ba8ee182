# Design review table

Each finding of the plan's design review, the bench or run here that answers it, and where it
stands. Figures are schematic (no block is drawn yet) unless a row says otherwise.

| # | finding | answered by | status |
|---|---|---|---|
| R1 | VDD reaches 1.98 V, above the 1.8 V devices' rating | `vddi` bench at every corner over VDD 1.62, 1.80 and 1.98 V (rows vddi_low, vddi_high, vddi_current); `stress` scans every 1.8 V device of the whole circuit, rail and drivers included | built; VDDI 1.44 to 1.81 V over the three corners (`vddi` bench, schematic) |
| R2 | VOUT passes the MIM range at 1 MOhm | every MIM that can see more than 5 V is a series stack (upper stages' CF1, CF2 and holds, C_OUT, the sampler's series capacitor); `stress` prints `vmim_v` at both loads | built; the 5.0 V row on `vmim_v` comes with the stress results |
| R3 | cold start stalls with the gates at 0 V | M5 in every stage lifts the gate from node 1 within cycles; `coldstart` prints `t_1v_us` and the stage outputs and gates at 2 us; the planted fault removes M5 | built: 0.57, 0.76 and 0.42 us at tt, ss_cold and ff_hot (.ci/run, 14.5 nH); the fault is a listed miss, since the cold start does not depend on M5 (notes) |
| R4 | no lower leg of the bias divider in SKY130 | M5 is the lower leg, M6 returns M3's clipped charge so the gate's time constant stays below a millisecond; `onestage` fails when the settled gap moves by more than 10 mV between gmin 1e-12 and 1e-15, and prints the time constant and 5 tau | built: 2.7 mV and 0.56 ms at tt |
| R5 | the comparison cannot resolve the flat top of the match curve | dvout_sampler samples the change of VOUT, auto-zeroed preamplifier; `comparator` bench with 30 mismatch samples referred to dVOUT; `search_step` | built; search_model waits for the model |
| R6 | the search runs before the bias settles | counted wait (WAIT_CYCLES = 16384, about 5 x the slowest settling); `startup` presets every node at the start code, searches with the wait shortened to 2 clocks (said so), presets again at the final code and checks drift and bias shift before printing a figure | built; the final window has not yet passed its check (at tt: VOUT drift 49 %, gate shift 514 V), so no figure is printed (listed) |
| R7 | light load and start-up swing reach the device limit | `stress` at both loads: a 1 us rail ramp from all nodes at 0 V (power_up), the RF from zero with the rail at its operating point (cold), bias preset at 0/25/50/75/100 % of settled, every code from the settled presets, the widest-swing code held 1 us | open: power_up gives 7.97 to 8.52 V across the comparator's L = 20 um bias chain at every corner and load (read as quasi-static channel charge, notes: stress-power-up-chain); every other state at most 1.80 V at tt and 1.73 V at ss_cold, 1.98 V at ff_hot from the bench's logic sources at VDD; MIM at most 3.42 V (.ci/run, schematic) |
| R8 | wells tied to the conduction-time source forward-bias a junction each cycle | M2's p-well at DCIN, M1's at node 1; the bias devices in M2's well (their junctions in node 1's well pumped the gate above DCOUT, see the notes); `onestage` prints the junction current into the deep n-well | built |
| R9 | rows named a bench the plan did not have | efficiency and reflection read `startup.*` | done |
| R10 | search power is tight | logic on VDDI with gated clocks and a ripple counter; `power` gives the analog share; the routed netlist's share waits for the flow | open: the flow is not built |
| R11 | CI time can pass its aim | presets found on the RF path alone, one whole-circuit search per corner, the window at tight Newton tolerances but 20 ps steps, time constants only where a window is checked, every bench capped by its minutes | open: the whole .ci/run took 95 minutes on 8 cores, over its 30-minute aim; the whole-circuit search (34 us a corner) dominates |
| R12 | the bank's on-branch loss takes the whole pad-and-bank budget | switches 8 um a unit for an on-branch Q near 45; off plates held at VDDI/2; `make codes` records efficiency at codes 0 and 15 | built |
