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

Note that this attempt rests on a low-threshold PMOS, which is not one of the specification's four devices (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1), so it cannot land as it stands. A bias that lands uses the four devices only.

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

The loop from core_out through vb to the active gate has a dominant pole at the gate (gate resistor against the gate's capacitance) and a second one at core_out, where the output resistance meets Cvrl and Cfb (69 pF together). At -40 C the output resistance and the DC loop gain are highest (43.6 dB at ss, -40 C, 1.98 V), so the crossover rises while the second pole falls. Figures from the loop bench with the core extracted. Attempt 0 is the .ci/run on 382d1dd and make sweep on the tree of 3143dea, attempt 1 the .ci/run and make sweep on f21cf32, attempt 4 signoff sim and make sweep on 65de180, and attempts 2 and 3 `signoff sim` with the sweep's combinations on a copy of the 382d1dd extraction and schematic with the resistor lengths and capacitor counts edited:

| Attempt | Change | Least margin (deg) | Cost |
|---|---|---|---|
| 0 | As drawn before: Rg1 150 kohm, Rg2 and Rg3 465 kohm | 39.7 tt, 40.8 ss_hot, 32.6 ss_cold, 49.9 ff_cold, 31.3 at ss, -40 C, 1.98 V, high | none |
| 1 | Rg1 450 kohm, Rg2 and Rg3 930 kohm (adopted, drawn) | 50.3 tt, 50.1 ss_hot, 38.2 ss_cold, 64.0 ff_cold, 36.9 at ss, -40 C, 1.98 V, high | 28 more resistor units in the long row |
| 2 | Rg1 900 kohm, Rg2 and Rg3 1.4 Mohm | 54.1 tt, 40.7 ss_cold, 38.5 at ss, -40 C, 1.98 V, high | 60 more resistor units, not drawn |
| 3 | As 1, with Cvrl halved to 11 units | 41.3 ss_cold | low-band gain, not adopted |
| 4 | As 1, with vrl held by a replica of the load and input stack (adopted, drawn) | 80.4 tt, 81.3 ss_hot, 77.8 ss_cold, 84.4 ff_cold, 76.6 at ss, -40 C, 1.98 V, high | 0.4 mA, 11 devices |

In attempts 0 to 3 the least margin is in the 18 dB step at -40 C. Attempt 1 raised Rg1 three times but the 18 dB step's Rg3 only twice, and attempt 2 raised Rg3 only 1.5 times more, so the worst step's gate pole moved least. On the measured curve each doubling of the gate resistor buys 6 to 8 deg, so Rg2 and Rg3 near 2.8 Mohm with Rg1 near 0.9 Mohm would give about 53 deg at ss_cold. That was predicted, not simulated, and it costs about 120 more resistor units. Attempt 4 removed the cause instead. The second pole sat near 1 MHz because vrl had no DC path, so core_out's DC resistance was the load's and the cascode's output resistance, about 1.6 kohm. A replica of 1/24 of the load and the input stack, self-biased through vb's divider ratio, now holds vrl at core_out's DC level through about 200 ohm, so core_out's DC resistance is near RL. With the gate resistors of attempt 1 the least margin is 77.8 deg at the lock's corners (loop bench, core extracted, signoff sim on 65de180) and 76.6 deg over the 40 combinations (make sweep on 65de180), so the row is met everywhere.

## The 18 dB step over the specification's ranges (17.3 to 18.7 dB)

The 18 dB step depends on M1's gm times the bank's poly resistance, on the 18 dB divider's ratio against M3's gate capacitance, and on the output resistance at core_out, and the bias holds none of these. Over the 40 combinations the step rises with low passives, 1.62 V and -40 C, which all lower the loop gain, and falls at 1.98 V, 85 C and high passives. The three repairs below each moved one cause. None landed, because each gave back S11, NF or high-gain gain that the lock's corners cannot spare. Figures are from `signoff sim tools/kohstep_sweep.toml` or `signoff sim signoff/kohstep.toml` with the patch named in each row applied in a copy, as stated.

| Attempt | Change (patch in doc/attempts/) | Figure | Cost |
|---|---|---|---|
| 1 | Constant-gm reference of M1 replicas with the level-shifted load diode (constant_gm_bias.patch, attempt 3 of the next section) | step18 17.10 to 19.85 dB over the 40 combinations (ac, schematic, no samples), against 17.00 to 19.74 dB with the weak-inversion reference on 9850b97 | 1 mA of bias current, no narrowing |
| 2 | A MOS part in each divider's series arm, at M3's length with its channel on the 0 V tap, and the MIM counts trimmed (9 dB 12 series, 14 shunt and 128 fingers, 18 dB 5, 14 and 48; divider_mos.patch) | the 500 MHz ratio spread over 12 combinations falls from 0.49 to 0.32 dB (9 dB) and from 0.59 to 0.29 dB (18 dB), schematic | S11 with the core extracted -7.04 dB at ss_hot, -7.004 dB at ss_cold and -6.82 dB at ff_hv_hot_high (from -7.69, -7.95 and -7.39 dB) |
| 3 | Cascoded PMOS load (288 fingers of 5/0.3 um under 216 of 5/0.15 um) with its own cascode-gate diode, degeneration halved for headroom, vb at 0.98 of core_out (cascoded_load.patch, with vcas from the replicas at 1.59 times the M1 replica's Vgs) | the load's output resistance 4.8 to 6.8 kohm at the lock's corners (op bench, schematic), 20 to 28 times RL | core extracted: step18 16.84 to 19.04 dB over 80 values, NF 3.99 dB and S11 -7.42 dB at ss_hot, high-gain gain 13.26 dB at ff_cold |

In attempt 2 the rest of the spread is Miller multiplication of M3's Cgd through d1, whose gain followed the cascode's Vds from 1.5 to 2.9 while M4 fell into triode at 1.98 V and 85 C, and no passive series element can follow it. A smaller MOS part (11, 12 and 96 fingers, 4, 11 and 48) won back about half the S11 loss and left 0.34 dB of spread. Matching the ratio by swamping Cgg needs a 2.3 pF series arm, which S11 cannot afford. In attempt 3 the halved degeneration raised the load's noise, and the cascode's drain and source rails added about 210 fF between core_out and the cascode node in the drawing. At ff_cold the NMOS stack (M1 and M4 at L = 0.15 um, 62 ohm each) gives only about 0.6 kohm, so the PMOS cascode alone cannot make the effective load RL. The step stays open in signoff/pending (sweep-step18) with the sweep's figures.

## M1's gm times the bank unit (within 5% of tt)

A beta multiplier holds gm times Rs for its own devices, so attempt 1 built the reference from M1's device: an 8-finger unit of 5/0.15 um at M1's current per finger (75.5 uA at tt), cascoded by an M4 replica, a K side of 104 fingers (K about 70) with its own low-voltage cascode, Rs of four bank units in series-parallel, and PMOS mirror outputs cascoded. Its own mismatch moved M1's gm by 0.9% (1 sigma, 20 samples at tt). Figures are M1's gm times one bank unit against tt, over the 4 lock corners and 40 combinations (a copy of the op bench that reads both, schematic).

| Attempt | Change | gm times R against tt | Cost |
|---|---|---|---|
| 1 | The reference above, sink of nine cascoded units, ibc loaded by a resistor (constant_gm_bias.patch without Rsh) | the unit -19.5% (ff_lv_cold_low) to +8.1% (ss_hv_hot_high), M1 -29.3% (sf_lv_cold_low) to +12.5% (ss_hv_hot_high) | about 1 mA, the core holds ibp at 0.07 to 0.19 V at 1.62 V, so the sink is in triode |
| 2 | K from 8 to 256 and unit densities from 37.5 to 300 uA per finger, solved from the unit's and K side's device tables over the 44 corners | best -14% to +8%, at K of 64 to 128 | analysis from tables, not run in the macro |
| 3 | As 1, with the load diode's gate 0.3 V under its drain through a 16 kohm resistor that carries the ibc sink's current (constant_gm_bias.patch) | ibp at 0.22 V at ss_cold and 0.27 V at ss_hot, the sink still in triode; step18 as in attempt 1 of the previous section | not adopted, no narrower step18 |

M1's density puts the unit in moderate inversion (gm/Id about 12.5 /V, Vgs - Vth about 0.1 V at tt), and a K large enough for matching puts the K side in weak inversion. The drop across Rs then hardly moves with current, so the current goes as about 1/R and the unit's gm as about R^-0.55. The passive corner alone moves gm times R by about 7%, and ff at -40 C adds 15 to 19%. The figure stays open in signoff/pending (bias-gm-r).

## Core current over the supply (within 5% from 1.62 to 1.98 V)

M1 carries what the load mirror sets, N times the current that the reference's sink pulls from the load diode. At 1.62 V the load diode holds the sink's pin only 0.07 to 0.19 V above ground, because pfet_01v8 at L = 0.45 um has a threshold of 1.12 V at ss, -40 C (1.15 V at L = 1 um, 0.88 V at L = 0.15 um, op of single devices) and the diode also carries the degeneration drop. No sink holds its current there, so the current follows the supply through the sink's triode region (+19 to +47% in make margins on f21cf32).

| Attempt | Change | Figure | Cost |
|---|---|---|---|
| 1 | Low-threshold PMOS load mirror at L = 1 um with a cascoded sink (bias_supply.patch, earlier) | 1.5 to 4.1% at eleven combinations | not one of the specification's four devices, so it cannot land |
| 2 | Constant-gm reference with a cascoded sink that holds within 2% with its pin at 0.45 V or more (attempt 1 of the previous section) | +9.5% to +55% in the macro, with the pin at 0.07 to 0.19 V at 1.62 V | as there |
| 3 | The load diode's gate shifted 0.3 V under its drain (attempt 3 of the previous section) | pin 0.22 V at ss_cold, the gate sink at 0.05 V and in triode | the shift needs a sink of its own at the gate, which has no room either |

The figure stays open in signoff/pending (bias-supply). K2, the cascode gate, is fixed apart from it: vcas now follows M1's and M4's replicas, and M1 and M4 keep 0.15 V or more at every combination (make margins).
