# Estimated wire and bottom-plate loads in the schematics

No block is drawn yet, and the kit's MIM model is a bare capacitor between its plates, with no
bottom-plate capacitance to substrate. The schematics therefore left out every load that sets
the RF input's capacitance, and that capacitance decides which bank code matches (the plan's
review, finding L4).

Each load is now a plain capacitor to VSS, with its basis beside it: a stated floor plan, and the
Magic extraction defaults of sky130A (area and perimeter capacitance of each metal to substrate,
nominal). The kit's Magic device lines put the MIM's first terminal (c0) on the top plate and the
second (c1) on the bottom plate: metal3 for cap_mim_m3_1, metal4 for cap_mim_m3_2. A bottom plate
gets 0.14 um of enclosure around the MIM.

| node | load | basis |
|---|---|---|
| RFIN, the rectifier's bus | 81.3 fF | metal5 12 um x 400 um beside the stage row (40 um pitch), fed at its middle; a metal4 stub of 4 um x 15 um a stage |
| RFIN, the bank's feed | 10.2 fF | metal4 10 um x 60 um past the bank's MIMs, from the pad to the bus |
| bank plates p0 to p3 | 2.5, 3.4, 4.8, 7.2 fF | each bit MIM's metal3 bottom plate and a metal1 strap to its switch |
| sampler n1, n2 | 11.5 fF each | the metal3 bottom plates of the second and third series MIMs |
| sampler Y | 4.25 fF | metal2 0.5 um x 50 um to the comparator |
| co2 | 403 fF | XCO2's metal3 bottom plate and a strap to XCO3 |
| VOUT | 16.3 + 37.3 fF | metal4 from stage 10 to C_OUT and the sampler; the deep n-well tie along the row |

The RF bus's resistance stays under 0.5 Ohm everywhere because it is fed at its middle: 0.48 Ohm
from the feed to either end, about 0.08 Ohm as the evenly spread stages see it. The bank's feed
is 0.28 Ohm end to end. No series resistor was put in.

Two MIM groups were turned so that their bottom plates sit where they cost least. In the
sampler's series stack each bottom plate now faces VOUT (the first MIM's is on VOUT itself), so
Y carries no plate. A hand deck of sampler and comparator at tt (release, then a 10 mV step of
VOUT) read the gain dY/dVOUT as 0.786 before the loads and 0.760 with them, 3.3 % less, as a
hand calculation of the divider predicts. With the plates as they were, the same calculation
gives 5.3 % less. In the bank, in C_OUT and in the rail
decaps the plates already sat on VSS or on a switched plate, and XCO1's plate (co1) is shielded by
XCO2 beneath it.
