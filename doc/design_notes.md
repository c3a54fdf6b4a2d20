# Design notes

## Load current below target
The first core drew 5.8 mA instead of 9 mA. The short PMOS load and its diode see different drain voltages, so the mirror ratio fell. The diode was made narrower (2.2 um) with a larger degeneration resistor, which gives 8.3 mA at tt.

## Reference noise on the load
The first NF at tt was 4.6 dB, and 43% of the noise came from the bias reference through the PMOS mirror. A 20k and 5 pF filter on the load gate removed it (3.1 dB). The filter is now 5k, as the first-make note below explains.

## Long PMOS too slow for the supply
pfet_01v8 at L = 1 um needs about 1.4 V of Vsg at 50 uA, which leaves no room at 1.62 V. The bias mirrors use L = 0.15 um.

## Step change left the core unbiased
Each input gate charged through 20 kohm onto its 20 pF coupling capacitor, so a make took about 400 ns, while the load was cut in the break and restored at the make. In the walk at tt, core_out fell to 0 V in the break and then sat at 1.74 V for 600 ns after the first make. The gate bias now comes from one divider on core_out (vb), each gate is switched to vb or to ground, M1's gate is emptied directly by an 800 ohm switch, and a settling window after each make shorts the gate resistors. A holding device (Mhold) with its own divider on core_out carries the load current through the break and is let go by a faster timer while the window is still open, so the load stays on and core_out holds its level.

## Negative input resistance from the self-bias loop
With 5 kohm between vb and the 9 dB gate, Rollet K fell to -10679 at 10 MHz in the 9 dB step, and with 2 kohm to M1's gate it fell to -2184 in high gain (stab bench at tt, schematic). The self-bias loop then has two poles of similar frequency and shows a negative resistance near its crossover, which reaches the antenna pin through the coupling capacitors. Each gate resistor is now 46 kohm, so the gate is the dominant pole, and the settling window shorts it only during a step change.

## Supply decoupling lowered K
A 40 pF on-chip decoupling capacitor resonated with the bond wires near 890 MHz and dropped K to 0.47 in high gain through the common ground inductance. It was removed (stab bench at tt, schematic, 1.60 without it). The walk had been stopping with a time step too small at the 9 dB make, which the capacitor seemed to cure, but the cause was the 1 ps delay of the controller's input bridges. The bridges now have 50 ps.

## Output sink noise
The first noise bench gave an NF of 7.4 dB at tt (schematic). The follower's current sink mirrored the bias reference's noise 44 times onto OUT (about 60% of the output noise). A 20 kohm and 5 pF filter on the sink gate brought the NF to 3.4 dB (noise bench at tt, schematic).

## Time step too small at a make
The walk stopped at the 9 dB make, and later at the bypass make, with a time step too small on vss, always about 3.8 ns after the clock's falling edge, where the controller's outputs change. The adc bridges then had a 1 ps delay and the co-simulated netlist could glitch for zero time. The bridges now have 50 ps, and the wrapper passes the outputs through an inertial 300 ps. The walk has run through since.

## Overshoot at the first make
At the first make after reset the bias starts with the step, and core_out rose to 1.6 V while M1's gate was still charging, which pumped the buffer gate 0.65 V above the supply. The gate divider was made stiffer (700 ohm and 5.5 kohm), the load gate filter faster (5 kohm and 5 pF), the holding loop faster (no capacitor on its gate) and its timer longer (150 ns), and the buffer gate's bias path lower (about 2.5 kohm). The largest excursion beyond the rails in the walk at tt (schematic, the run of the final commit's CI) is now 0.30 V, on the buffer gate at that first make. A lower gate resistor (1 kohm) was tried and did not lower it.

## Stale step code after test mode
Leaving test mode soon after a change of the step pins let two pin samples taken on the tester clock pass the two-clock rule. A walk held at 11 whose last pulse sampled 00 made bypass, with every bias off, for about two clocks on its way to high gain (make rtl-check). The controller now counts three normal-mode clocks before it accepts a code, so both compared samples are taken in normal mode.

## Two-tone window not settled
The first iip3 deck read its products over 100 to 200 ns, where the 18 dB step's products still moved 0.3 to 0.5 dB and the third-order slope read 3.44. The gate bias and couplings need about 300 ns to settle from the operating point, so the deck now runs 400 ns, reads the last 100 ns and writes its tone plan only when each product moves less than 0.2 dB between the last two windows. At ss_cold the 18 dB step still moves 0.21 dB at 600 ns, so that corner stays unmeasured and listed.
