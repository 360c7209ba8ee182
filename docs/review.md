# Design review table

Each finding of the plan's design review, the bench or run here that answers it, and where it
stands. Figures are schematic (no block is drawn yet) unless a row says otherwise.

| # | finding | answered by | status |
|---|---|---|---|
| R1 | VDD reaches 1.98 V, above the 1.8 V devices' rating | `vddi` bench at every corner over VDD 1.62, 1.80 and 1.98 V (rows vddi_low, vddi_high, vddi_current); `stress` scans every 1.8 V device of the whole circuit, rail and drivers included | built; VDDI 1.44 to 1.81 V over the three corners (`vddi` bench, schematic) |
| R2 | VOUT passes the MIM range at 1 MOhm | every MIM that can see more than 5 V is a series stack (upper stages' CF1, CF2 and holds, C_OUT, the sampler's series capacitor); `stress` prints `vmim_v` at both loads | built; the 5.0 V row on `vmim_v` comes with the stress results |
| R3 | cold start stalls with the gates at 0 V | M5 in every stage lifts the gate from node 1 within cycles; `coldstart` prints `t_1v_us` and the stage outputs and gates at 2 us; the planted fault removes M5 | built: 0.58, 0.81 and 0.43 us at tt, ss_cold and ff_hot; the fault is a listed miss, since the gate junction to the DCIN well also lifts the gates |
| R4 | no lower leg of the bias divider in SKY130 | M5 is the lower leg, M6 returns M3's clipped charge so the gate's time constant stays below a millisecond; `onestage` fails when the settled gap moves by more than 10 mV between gmin 1e-12 and 1e-15, and prints the time constant and 5 tau | built: 2.7 mV and 0.56 ms at tt |
| R5 | the comparison cannot resolve the flat top of the match curve | dvout_sampler samples the change of VOUT, auto-zeroed preamplifier; `comparator` bench with 30 mismatch samples referred to dVOUT; `search_step` | built; search_model waits for the model |
| R6 | the search runs before the bias settles | counted wait (WAIT_CYCLES = 16384, about 5 x the slowest settling); `startup` presets every node at the start code, searches with the wait shortened to 2 clocks (said so), presets again at the final code and checks drift and bias shift before printing a figure | built |
| R7 | light load and start-up swing reach the device limit | `stress` at both loads: cold start, bias preset at 0/25/50/75/100 % of settled, every code from the settled presets, settled at the widest-swing code | open: at tt, 100 kOhm every state gives at most 1.84 V but the cold start reports 16.4 V on the comparator's bias chain (listed) |
| R8 | wells tied to the conduction-time source forward-bias a junction each cycle | M2's p-well at DCIN, M1's at node 1; the bias devices in M2's well (their junctions in node 1's well pumped the gate above DCOUT, see the notes); `onestage` prints the junction current into the deep n-well | built |
| R9 | rows named a bench the plan did not have | efficiency and reflection read `startup.*` | done |
| R10 | search power is tight | logic on VDDI with gated clocks and a ripple counter; `power` gives the analog share; the routed netlist's share waits for the flow | open: the flow is not built |
| R11 | CI time can pass its aim | presets found on the RF path alone, one whole-circuit search per corner, fine numerics only over the final window; wall times in the README | open: see the README's bench times |
| R12 | the bank's on-branch loss takes the whole pad-and-bank budget | switches 8 um a unit for an on-branch Q near 45; off plates held at VDDI/2; `make codes` records efficiency at codes 0 and 15 | built |
