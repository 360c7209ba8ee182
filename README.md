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

RESULTS_TABLE

## Set-up

Two commands, from the project's root. The first runs the whole circuit's start-up at the
typical corner (presets, the search from reset with its wait shortened to 2 clocks, then the
settled figures) and prints the final code, done, VOUT and efficiency; the second runs the tests
(logic benches in Icarus and the measurement code's tests).

    make startup
    make test

The project needs `signoff`, its sign-off tool (`signoff help`), and ngspice 45 with the
d_cosim Icarus library, Icarus Verilog 13, Python 3 with NumPy and pytest, and the sky130A kit
under PDK_ROOT. `make signoff` runs `signoff run signoff/jiarect.toml`, every bench at every
corner. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which says why for each row.

BENCH_TIMES
