# stress: the rail in the whole circuit's states and on the RF path

Found while moving the stress states after the cold start from the whole circuit to the RF path
(tt, 100 kOhm, schematic, `signoff sim` of stress and hand decks on its netlists).

## The whole circuit: the SR latch held half-way

Every whole-circuit state of `stress` except power_up starts from ngspice's operating point with
the rectifier preset. In that operating point the comparator's SR latch (the two nor2 cells
XSA and XSB, and the buffer XOB on SQ) sits half-way, SQ = SQB = 0.69 V, and its cells conduct
3.7 uA from VDDI. VDDI then stood at 1.554 V at t = 0 and came up only slowly once the latch had
fallen (1.616 V at 1.5 us, 1.658 V at 40 us, RF off), so the states after done ran with the rail
70 to 100 mV below its level in operation. With SQ preset to 0 V (`.ic`) the same operating point
draws 148 nA through the rail's follower and VDDI stands at 1.650 V from t = 0.

Fix (benches/stress.py): the cold state and the rail's measurement below preset SQ at 0 V
(LATCH). power_up starts from 0 V with `uic` and needs none. What it changed at tt: the cold
state's worst pair on the bank (XI2's output h2 to ground) rose from 1.720 to 1.769 V, and the
clock buffer's output CK to ground from 1.760 to 1.797 V.

## The RF path: the rail's source

operate.core_body holds VDDI at 1.75 V through 1 kOhm. At tt the rail block gives 1.66 V with
the whole circuit on it, so the RF path's states put the bank's hold devices and inverters 90 mV
above what the whole circuit has there (1.872 V at codes 0 to 3 against 1.795 V); at ff_hot the
rail is higher than 1.75 V, and the fixed source understates it. The stress deck now carries the
rail block itself from VDD through the rail's 100 Ohm, both rail decaps and the four code
drivers on VDDI. The rail block alone with only the bank on it stands at 1.716 V (tt): the
blocks left out (comparator bias, reset, clock input, the other drivers) draw 90 nA from VDDI
through a follower in weak inversion. That current is measured at each corner as the follower's
current at the whole circuit's operating point (latch preset) less the follower's current at
the RF path's deck's own, and the deck carries it as a DC sink on VDDI; the deck's VDDI then
reads 1.6606 V against the whole circuit's 1.6605 V (tt). The clock buffer's edges are not in
the sink; they pull VDDI down, not up, and the clock's own pairs stay in the whole circuit's
states.

## The bank's presets

operate.presets puts the bank's hold node vh and its off plates at 1.75 V / 2, half of
core_body's fixed rail. On the rail block (VDDI 1.66 V at tt) they belong near 0.83 V, and vh,
about 200 fF on diodes of some nA, keeps a preset for microseconds, longer than most runs here:
at code 14 (tt, 0.15 us) the off plate of bit 0 peaked at 1.820 V against ground with the
presets and at 1.762 V on XI0's output with vh and the plates left to the deck's operating point
(code 3: 1.794 and 1.791 V).
Fix (benches/stress.py, rf_presets): the RF path's states and the rail's measurement drop the
bank's presets, as the cold state already did.

## Since then

The same two changes were tried in the operating-point search's own RF-path deck and in every
whole-circuit run (the rail at the whole circuit's own VDDI, the bank's nodes left to the
operating point, the latch preset): they cut the search's hold creep at some points and not at
others, and with them search_step's search from code 0 at ss_cold ended on its trial step, so
they were taken out again (notes: search-hold-creep). They stand in the stress bench only.
