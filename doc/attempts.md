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

## Supply-proof core bias and a cascode gate that tracks core_out

The core current follows the supply (18.8 to 46.8% from 1.62 to 1.98 V in doc/margins.txt) and M4 leaves saturation at 1.98 V and 85 C. A redesign of the bias was drawn, extracted and simulated, and it is kept as doc/attempts/bias_supply.patch. It holds the core current within 1.5 to 4.1% over the supply at the eleven combinations run on the schematic (op bench), keeps M1 and M4 at least 0.24 and 0.30 V inside saturation at all 44 corners, and passes DRC and LVS (`signoff run signoff/kohstep_core.toml`, SIGNOFF PASS). It was not adopted, because it moves the 18 dB step out of its window at ss_hot.

The changes are these:
- The load mirror (Mpl, Mpd) is a low-threshold PMOS at L = 1 um, so the load reference's sink has 0.30 V or more at 1.62 V. At L = 0.45 um the low-threshold device had 2.8 times the output conductance and cost up to 1.2 dB of gain.
- A second diode-side PMOS (Mpx, gate on ground) holds Mpd's drain near core_out, so both sides of the mirror see nearly the same Vds.
- The sink is cascoded, and the reference, the sink and their cascodes get their own gate (vnc) instead of vcas. The reference then moves 2% over the supply.
- vcas is a Vgs of M4's density (Mr) above a tap of the vb divider, so d1 follows core_out. The tap is held at AC ground by 5.4 pF and vcas gets 4 pF beside M4, because a cascode gate that follows core_out costs 0.9 dB of gain.
- The start-up circuit watches a copy of the reference current instead of a gate voltage.

Figures from `signoff sim signoff/kohstep.toml ac --corner tt,ss_hot,ss_cold,ff_cold --samples 0` on the re-extracted core, in the order tt, ss_hot, ss_cold, ff_cold:

| Attempt | Change | step18 (dB) | High-gain gain (dB) | Cost |
|---|---|---|---|---|
| 1 | As above, 190 load fingers (9.1 mA at tt), tap at 0.43 of core_out | 17.49, 16.73, 17.09, 18.42 | 14.59, 14.42, 14.72, 13.46 | step18 under 17 dB at ss_hot |
| 2 | 170 load fingers (8.2 mA at tt) | 17.85, 17.05, 17.44, 18.79 | 14.44, 14.41, 14.58, 13.34 | 1.74 dB of spread, no room for mismatch |
| 3 | As 2, with the tap at 0.55 of core_out | 17.82, 17.03, 17.42, 18.57 | 14.44, 14.40, 14.60, 13.46 | 1.54 dB of spread, ss_hot still at the edge |

With attempt 1, NF reads 3.34, 3.77, 2.83 and 3.02 dB (noise bench, same corners). That is 0.16 dB better at ss_hot, because the core current no longer falls at 1.62 V. The committed bias gives step18 from 17.17 to 18.48 dB over the same corners with 20 samples. The 18 dB step's gain is set by a divider and a feedback group whose ratio depends on gm and on the passive corner. A bias that holds the current at 1.62 V moves the slow corners, which have the high passives, toward the low edge. The next lever is a step18 ratio that depends less on gm, for example more loop gain in the 18 dB step, before this bias can land.

## Self-bias loop phase margin (at least 45 deg)

The loop from core_out through vb to the active gate has a dominant pole at the gate (gate resistor against the gate's capacitance) and a second one at core_out, where the output resistance meets Cvrl and Cfb (69 pF together). At -40 C the output resistance and the DC loop gain are highest (43.6 dB at ss, -40 C, 1.98 V), so the crossover rises while the second pole falls. Figures from the loop bench with the core extracted. Attempt 0 is the .ci/run on 382d1dd and make sweep on the tree of 3143dea, attempt 1 the .ci/run and make sweep on f21cf32, and attempts 2 and 3 `signoff sim` with the sweep's combinations on a copy of the 382d1dd extraction and schematic with the resistor lengths and capacitor counts edited:

| Attempt | Change | Least margin (deg) | Cost |
|---|---|---|---|
| 0 | As drawn before: Rg1 150 kohm, Rg2 and Rg3 465 kohm | 39.7 tt, 40.8 ss_hot, 32.6 ss_cold, 49.9 ff_cold, 31.3 at ss, -40 C, 1.98 V, high | none |
| 1 | Rg1 450 kohm, Rg2 and Rg3 930 kohm (adopted, drawn) | 50.3 tt, 50.1 ss_hot, 38.2 ss_cold, 64.0 ff_cold, 36.9 at ss, -40 C, 1.98 V, high | 28 more resistor units in the long row |
| 2 | Rg1 900 kohm, Rg2 and Rg3 1.4 Mohm | 54.1 tt, 40.7 ss_cold, 38.5 at ss, -40 C, 1.98 V, high | 60 more resistor units, not drawn |
| 3 | As 1, with Cvrl halved to 11 units | 41.3 ss_cold | low-band gain, not adopted |

In every attempt the least margin is in the 18 dB step at -40 C, whose crossover falls more slowly than its gate resistor rises. The row stays open with 38.2 deg at ss_cold (attempt 1). A lower loop gain at -40 C (a shorter load device, which costs high-gain gain at ff, 85 C) or a loop that senses core_out through a replica are the levers left.
