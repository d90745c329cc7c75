# Atvorn Design Description of Parts Not Yet Built

The characteriser, the leakage state check and the hardening study of Atvorn are not built yet. They will run the project's ngspice decks on the netlist written by `signoff extract`, at the tt and ss corners of the architecture (section 2). The rules below extend the architecture (sections 7.4, 8 and 11), and each part must meet them when it is built.

## 1 Leakage States

Leakage is measured for each input state of a cell, and for a storage cell (DFFR_X1) the state also holds the stored value. Each state must be measured and accepted by the rules below.

| No. | Rule |
|---|---|
| L1 | Each state is a DC operating point of the extracted netlist, solved at each corner. |
| L2 | A storage state is reached by a short transient (reset, or a clocked write, then hold) or set with .nodeset before the operating point. |
| L3 | A point is rejected when any storage node lies more than 10 % of VDD from a rail, because the DC solve of a closed loop can settle at the metastable point. |
| L4 | A point is also rejected when Q or any storage node is not at the rail that the named state requires. A .nodeset is only a starting guess and the operating point is solved again after a transient, so a latch can settle at the opposite value with all nodes on rails. |
| L5 | The when condition of a storage state names Q (or IQ) as well as the inputs. |
| L6 | Liberty carries one leakage_power group per state with its when condition, and cell_leakage_power is the worst state. |

The leakage state check compares Liberty with a separate DC measurement made under the same rules, and each state must agree within 1 %. Its test cases include a latch left at the metastable point and a latch that settles at the opposite value, and the check must fail on both.

## 2 Internal Energy

Internal energy is written per arc for each cell, and DFFR_X1 adds the energy of edges that do not move Q. The rules are listed below.

| No. | Rule |
|---|---|
| E1 | The internal energy of an arc is the energy drawn from the supply, less the leakage over the same window and less the C V^2 delivered to the load on a rising output. |
| E2 | For DFFR_X1, edges of CLK, D and RN that leave Q unchanged are measured in each state, and their energy is written as internal_power of the pin that moved. |
| E3 | The energy of E2 is not counted again in the CLK to Q energy. |

Without E2 an idle DFFR_X1 shows no clock power in Liberty, although it switches about 10 fF at 3.3 V (109 fJ a cycle, 109 nW at 1 MHz).

## 3 Hardening Study

The hardening study comes with release 0.3. It finds the critical charge of each node in each static state, and the sensitive node pairs of the DICE latch. The rules are listed below.

| No. | Rule |
|---|---|
| H1 | Double-exponential current pulses (rise 10 ps, fall 100 ps) are injected at each node of each cell in each static state. Storage states are reached and screened as in L2 to L4. |
| H2 | A bisection on the pulse charge finds the critical charge, the least charge that flips a stored state or drives an output across 50 % of the swing. |
| H3 | The critical charge must agree within a factor of 2 with the estimate C_node x swing, with C_node taken from the extracted netlist. Each miss is printed on a list. |
| H4 | Pulses are also injected at two nodes at the same time, with a stated model of how the collected charge is shared against the distance between the two nodes. |
| H5 | The pair injection finds the sensitive pairs of the DICE latch, and the shared-charge model gives the least separation of each pair. |
| H6 | That separation is checked on the DICE layout from the GDS, and each sensitive pair is reported with its measured distance. |

The study, pair injection included, must fit its row of 10 min on 2 cores (the architecture, section 12).
