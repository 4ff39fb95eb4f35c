# Stage 1 resistor bodies extracted as floating nets

## Failure

The extracted netlist of stage 1 contains ten nets that reach no device terminal. signoff ties each of them to ground through 1e15 ohm (Rfloat0 to Rfloat9) and names it after its lower-left corner in um, for example net_n40_45_n67_13. They were taken for floating pieces of metal.

## Cause

Each of the ten nets is the body of one of the ten rppd resistors. Magic extracts an rppd as a device whose body is a node of its own between the two heads, and that node carries the capacitance of the body to the substrate and to the wires around it. None of the ten nets contains metal. A connectivity run in KLayout over Cont and Metal1 to Metal5 of the drawn cell found no metal net without a contact or a port label. The same run found a 2 um Metal3 box that had been added, as a check, to a copy of the cell outside the drawing.

| body net | resistor | w x l (um) | to gnd (fF) | to other nets (fF) |
|---|---|---|---|---|
| net_n8_7_12_6 | load, vcc to outp | 4 x 1.38 | 0.61 | 0.34 |
| net_4_7_12_6 | load, vcc to outn | 4 x 1.38 | 0.61 | 0.34 |
| net_39_95_n67_13 | e0 to u0 | 0.5 x 25.7 | 3.43 | 0.08 |
| net_n27_05_n51_83 | e1 to u1 | 0.5 x 10.4 | 1.48 | 0.09 |
| net_13_15_n45_43 | e2 to u2 | 0.5 x 4 | 0.53 | 0.07 |
| net_n13_9_n44_13 | e3 to u3 | 1 x 2.7 | 0.48 | 0.11 |
| net_25_8_n42_83 | e4 to u4 | 2 x 1.4 | 0.37 | 0.14 |
| net_n40_45_n67_13 | efix to ufix | 0.5 x 25.7 | 3.41 | 0.20 |
| net_n52_25_n55_03 | ssp to stail | 1 x 13.6 | 2.37 | 0.34 |
| net_n49_45_n55_03 | ssn to stail | 1 x 13.6 | 2.29 | 0.32 |

Together the ten nets hold 17.5 fF of the 649.3 fF of wiring capacitance that the extraction reports, 15.6 fF of it to gnd.

## Fix

The drawing is unchanged. A body cannot be tied to a net without shorting its resistor, and it cannot be removed. The kit's rppd model already contains the capacitance of the body to the substrate. With both ends driven at 1 MHz at tt, it gives 2.55 fF for a 0.5 um by 25.7 um resistor and 1.12 fF for a load. A floating body node therefore keeps the extraction from counting that capacitance a second time.

The couplings of the bodies to other nets act in series with the body's capacitance to gnd, and they are small. The stage1 testbench at ss_hot, run by hand on the extracted netlist with every capacitor on the ten body nets deleted, gave a bandwidth of 36.34 GHz against 36.26 GHz with them, and the same gain of 10.05 dB.
