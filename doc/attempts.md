# Recorded attempts

Rows and aims that stay open after three attempts, each with what was changed and the figure it gave. The figures are from `signoff sim signoff/kohstep.toml ac --corner ss_hot,ss_cold,tt,ff_cold --samples 0` on the extracted core, with the unit counts and widths edited in a copy of the extracted netlist (the drawn wiring left as it is), so they approximate a re-extraction. They were taken on the core as it stood before the gate-bias change (design notes, gate-bias switch in its dead zone).

## S11 margin (aim -9 dB at the worst corner)

The s11 row (at most -7 dB) is met. The worst figure is -7.7 dB at ss_hot (.ci/run on commit 2c53358), -7.8 dB before the gate-bias change, at 850 MHz in the 18 dB step, against the planned 2 dB of margin. In that step the die looks like 78 ohm in parallel with 2.6 pF (2.6 pF on the extracted core, 1.2 pF on the schematic), where about 0.4 pF would suit the 2 nH package. The largest single load is M1's gate network, which hangs on the antenna node through Cg1 in every step but high gain. The 9 and 18 dB dividers, the damper, the pad and the wiring of core_out and the feedback node add the rest. Rin cannot be lowered instead, because the 9 dB step is already at 40 ohm at 170 MHz at ff_cold.

| Attempt | Change | Worst S11 at ss_hot | Cost |
|---|---|---|---|
| 1 | Rf_18 from 16 to 18 units | -7.97 dB | step18 18.96 dB at ss_cold, over the 18.7 dB aim |
| 2 | Dividers scaled down (9 dB 12 and 11 units, 18 dB 5 and 11) | -7.79 dB | none, no gain either |
| 3 | Soff1 from 0.5 to 4 um, with Rf_9 9 and Rf_18 15 units | -8.89 dB | bypass minimum -5.88 dB, step9 9.99 dB at ff_cold |

Soff1 works because a stronger off switch turns the path through Cg1 into a resistive shunt on the antenna node. The same shunt lowers the gain of every step but high gain, so the step ratios and the bypass move too far. The best trade found (Soff1 2.5 um with Rf_9 9 and Rf_18 15 units) gives -8.34 dB at ss_hot, costs 0.5 dB of bypass margin and leaves step18 at 17.16 dB at ss_hot. It was not adopted, because it needs the feedback bank's centroid redrawn for three odd counts and buys only 0.5 dB. The next lever is a series switch between the antenna node and Cg1, about 400 um wide to keep high-gain NF within 0.1 dB, or less wiring capacitance on core_out and the feedback node.
