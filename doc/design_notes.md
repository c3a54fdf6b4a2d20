# Design notes

## Load current below target
The first core drew 5.8 mA instead of 9 mA. The short PMOS load and its diode see different drain voltages, so the mirror ratio fell. The diode was made narrower (2.2 um) with a larger degeneration resistor, which gives 8.3 mA at tt.

## Reference noise on the load
The first NF at tt was 4.6 dB, and 43% of the noise came from the bias reference through the PMOS mirror. A 20k and 5 pF filter on the load gate removed it (3.1 dB). The filter is now 5k, as the first-make note below explains.

## Long PMOS too slow for the supply
pfet_01v8 at L = 1 um needs about 1.4 V of Vsg at 50 uA in a narrow device, which leaves no room at 1.62 V. The bias mirrors were first drawn at L = 0.15 um. They now use L = 1 um in wide units (48 um), which keep Vsg near 1.2 V at ss_cold and match the two sides over their different drain voltages.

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

## Reference lost its current at cold and low supply
At ss_cold the constant-gm loop carried 14 uA against 44 uA at tt, and the macro drew 3.9 mA. The start-up leg was not involved. The PMOS mirror at L = 0.15 um changed its ratio from 1.15 at tt to 0.83 at ss_cold, because its two sides sat at different drain voltages, and the four K devices saw a lower drain voltage than the unit, so DIBL raised their threshold. The mirror is now 48/1 um and both sides are cascoded from vcas, so the unit's gm times Rs holds within 3% over the four corners (benches/blocks/bias.sp).

## Short reference units spread the core current
With 1.75/0.15 um reference units at the input device's current density, 20 mismatch samples at tt spread the core current from 3.7 to 8.0 mA, because the loop holds only about 50 mV across Rs. The units are now 64/0.5 um with a 5.73 um wide Rs, and the same 20 samples give 5.9 to 6.8 mA and a step18 spread of 0.45 dB (ac at tt, schematic).

## Step devices at four times M1's density
M2 and M3 were 300 and 150 um wide and each carried the whole core current, so the 18 dB step rested on M3's own threshold and a triode edge. All three input devices are now 600 um wide, and core_out sits at the same level in every step. The larger devices needed larger dividers (0.21 pF units), which loaded the antenna node in every step and took S11 to -6.0 dB at 850 MHz. Each divider is now connected by its own switch only in its step, which gave -8.7 dB before the bank was retuned (ac at tt, schematic, all three figures).

## Load set by the PMOS output resistance
The 360/0.15 um PMOS load had about 148 ohm of output resistance at tt, less than RL. It is now 1080/0.45 um (about 830 ohm). The cascoded input then collapsed at ff_cold, where M1 at 0.23 V of Vds showed a gds of 20 mS and step18 read 19.6 dB. The cascode reference now gives M1 about 0.55 V of Vds, which holds step18 at 18.5 dB there (ac at ff_cold, schematic). A PMOS cascode was not used, because at 1.62 V only about 0.65 V is left above core_out.

## Self-bias loop in the divider steps
With 46 kohm on each divider gate the 9 and 18 dB steps showed |S11| of 1.1 to 1.2 at 10 MHz at ff_cold (K down to -12634). The divider gates now have 465 kohm, which brings K to 1.9 there (stab at ff_cold, schematic).

## Noise at 85 C
With the feedback resistor at 253 ohm the NF was 4.00 dB at ss_hot (noise, schematic), because every excess noise source scales with temperature. The high-gain feedback is now five 1.5 kohm units (304 ohm) and the core current about 8.8 mA at tt, which gives 3.81 dB on the schematic and 3.91 dB with the core extracted at ss_hot.

## K below 1 near 6 GHz
The higher current and feedback resistor took K in high gain to 0.89 at 6.3 GHz, where |S11| reached 0.95 through the package. A 100 ohm resistor on 0.4 pF from the antenna node to ground adds loss there and little at 500 MHz. K is 1.59 at tt on the schematic, and 1.02 at ff_cold with the core extracted.

## Two-tone products near a null
After the retune, high gain's products grew at 3.5 dB/dB between -30 and -25 dBm, near a null of the third-order term, and the measurement refused them. Between -25 and -20 dBm they grow at 3.1 dB/dB, so the iip3 deck now reads high gain at those levels (iip3 at tt, schematic).

## Detector reference choked at ss_cold
The detector's 10 um enable switch, with its source near 0.77 V and its gate at 1.62 V, passed only 25.6 of the 35.7 uA offered at ss_cold (a plain ngspice check of the detector's bias path with the kit's ss section). It is now 40 um wide.

## Layout
The first extracted high-gain gain was 11.9 dB at tt, because the load current and core_out ran through the edge wiring. The cascode row now sits under the load with the drains rising into it, which gave 13.8 dB before the retune. A 5.73/0.5 um res_high_po cannot be drawn clean (its body is 0.34 um, under the 0.35 um rule), so the two short resistors that need it are 0.51 um long.

## Cascode gate near the supply
Raising Rc so that M1 gets about 0.55 V of Vds lifts vcas to within 0.1 to 0.25 V of the supply, where its PMOS source XMpc runs in triode (headroom -0.18 V at tt in benches/blocks/bias.sp). vcas then follows the supply more than the M4 replica. The corners still meet their rows with the core extracted, but the cascode reference should get its own supply headroom, for example a smaller Rc with a wider replica.

## Simulating the extracted core
signoff's own extraction of the core gives one device a finger, about 930 in all, and the walk took more than 10 CPU minutes a run. `make layout` therefore also extracts the core with Magic and joins the fingers of each device into one device of nf fingers with the summed width and junctions (layout/fingers.tcl), which signoff takes as the core's extraction. The joined netlist read 0.09 dB more NF at ss_hot (4.02 against 3.93 dB with signoff's own, on the layout before the last retune), because the kit model's body resistances are fixed per device and 120 parallel fingers have 120 parallel body networks.

## Divider row left unwired
A five-row array for the 9 dB divider left the fifth row's units unconnected, because the script offsets each row's top-plate riser by 2.4 um and the fifth offset falls off a 10 um unit. signoff refused the extraction as not matching the schematic (ac at tt). The divider is now three rows of thirteen, point-symmetric about its middle unit.

## Layout-only fault refused
The first dead 18 dB device fault changed only the layout script. signoff then refused the extracted core as not matching the schematic, so the s11 row gave no value and the fault was not counted (a whole .ci/run on a clean clone, before this fix). The fault now ties M3's gate to ground in the schematic and the layout together, and the s11 row catches it.

## Gate-bias switch in its dead zone
The walk at ss_cold left core_out near the supply for microseconds after each make, and high gain read 2.1 dB and the 9 dB step -14.9 dB (walk at ss_cold, extracted, .ci/run on f673494). vb sat near 0.83 V, and the series switch that fed it to the active gate resistor, an NMOS with its gate at 1.62 V, was below threshold there. A PMOS beside it, also near its threshold, let the walk count four steps, but core_out still wandered by 100 mV through the readings. Each gate resistor now hangs on vb directly, a gate outside its step is grounded at the gate, and only the make's own window switch shorts its resistor. The window switches are five times wider, because both ends sit near vb, and the detector error at ss_cold fell from 2.3 to 0.44 dB (walk at ss_cold, schematic).

## Two-tone runs at the slow corners
At ss_hot and ss_cold the products still moved 0.2 to 1.8 dB between the last two windows of a 600 ns run. The tones shift core_out's DC by about 0.1 V, and the self-bias loop then rings with a period of about 700 ns and a damping ratio near 0.3. Each run now lasts 1.8 us at 40 ps steps, which move the intercept by under 0.01 dB against 20 ps, with KLU as a netlist option (as a control-block option it was dropped by each reset). High gain is read at -35 and -30 dBm and the 18 dB step at -21 and -18 dBm, because at the former levels the shifted bias bent the products to 2.3 and 2.5 dB/dB at ss_hot (iip3 at every corner, extracted).

## Self-bias loop rings at ss
Below about 10 MHz core_out sees Cfb and the vrl capacitors through RL, about 70 pF, which puts a second pole near the crossover of the self-bias loop. The loop rings with a period near 700 ns at ss (iip3 and walk at ss_cold, extracted). The walk and the two-tone deck wait it out, and no row covers frequencies under 10 MHz. A gate resistor large enough to move the crossover well under that pole would slow each make beyond the walk's reading time, so the loop is left as it is.

## Idle gate resistors load vb
With every gate resistor on vb, an idle gate's resistor runs from vb to its grounded gate. The 46 kohm on M1's gate lifted core_out by about 14 mV in the 9 and 18 dB steps, and the PMOS load's margin fell to 84 mV at ss_hot (make margins, schematic). Rg1 is now 150 kohm and vb taps 0.90 of core_out instead of 0.89, which gives at least 105 mV there. The larger Rg1 also moves the self-bias loop's crossover further under the core_out pole.

## Detector bleed in triode at ss_hot
Every step's detector-derived gain read about 1 dB low at ss_hot, the 9 dB step 1.58 dB (walk at ss_hot, extracted). The gain stage's drain sat at only 0.72 V there, so the 1 um peak device left its hold node 30 to 70 mV above ground, and the bleed device under it ran in triode at 0.3 uA instead of about 1.3 uA. The peak devices are now 3 um for a lower Vgs, and the gain stage is 12 um on a 3.4 kohm load (w=1.41, where the old w=1 was not one of the allowed widths), so its drain sits near 1 V at tt. The error at ss_hot fell to 0.84 dB, and the worst over the four corners is 1.16 dB at ff_cold (walk at every corner, extracted, .ci/run on commit 2c53358). The weak-inversion conversion still scales with kT/q, about 0.8 dB at the 9 dB step's level between 27 and 85 C.

## Curve taken from a stand-in bias
The typical curve and the detector's block bench biased the detector from a fixed 50 uA, but lna_bias gives it about 60 uA at tt, which moved every walk reading by 0.2 to 0.5 dB (walk at ff_cold and ss_cold, schematic, read through a private curve taken at 60 uA against the committed one). Both decks now bias the detector from lna_bias itself, and the curve was regenerated.

## Logic fault voided instead of caught
The one-clock code fault made the controller testbench print 89 failures, but `make rtl-check` then exited non-zero, so signoff took the run as giving no value and did not count the fault as caught (a whole .ci/run on a clean clone of 6cbd477). The rtl bench now runs `make rtl-bench`, which exits 0 once the count is printed and fails only when the bench stops before its summary. `make rtl-check` keeps failing on any failure.

## Unknown test on a concatenation
In Icarus Verilog 13, `$isunknown` on any concatenation, even `{b}`, returned 1 for known values, so a reset test written on a concatenation of the outputs would flag them all. The testbench applies it to named vectors only.

## Model unstable in transient
The first model wrote each admittance as a conductance and capacitance with square-law frequency terms, fitted from 170 to 850 MHz. It matched in AC, but the terms put an unstable pole pair into a transient run of the model. Each frequency-dependent admittance is now a passive branch of resistors and capacitors, which is stable in every analysis.

## Step code taken from before the release
The controller's three-clock wait before it compares step samples counted from reset, not from the release of run, so with rst_n released right at a clock edge a sample taken before the release could be compared as a real one. The wait now starts once run is high, and the first step after a normal-mode reset is made two clocks later (controller testbench, normal-mode group, on the RTL and the gate netlist). Test-mode timing is unchanged, and the walk at tt still makes every step (signoff sim walk on commit d571e51, core extracted).

## Noise plot lost after several analyses
The first curve deck ran the four ac sweeps and then .noise, and `setplot noise1` found no such plot, so the NF curve was empty and the deck failed (signoff sim tools/kohstep_curves.toml curves at tt). The deck now runs .noise first, as the noise bench does.

## Low-threshold load at short length
The supply-proof bias of the recorded attempt (doc/attempts.md) first drew the load mirror as a low-threshold PMOS at L = 0.45 um for the sink's headroom. Its output conductance was 2.8 times that of the standard device at the same current, and high-gain gain fell by up to 1.2 dB (ac, schematic). At L = 1 um, with the width scaled to keep Vdsat, the output resistance is back to about 1.2 kohm.

## Cascode gate that follows core_out
In the same attempt vcas was first a Vgs above a tap of the vb divider with no AC ground at the tap. The cascode gate then carried part of core_out's signal and fed back on the load, which cost 0.9 dB of gain at ff_cold (schematic). The tap now has 5.4 pF to ground and vcas 4 pF beside M4.

## Start-up sensed on a gate voltage
With the reference's cascodes on their own gate, the start-up inverter watched that gate, and the operating point at ss, -40 C, 1.62 V settled with the reference at 0.3 uA, where the gate already sits near the inverter's threshold (op bench, schematic). The inverter now watches a quarter-unit copy of the reference current across a resistor, which is near ground in that state.

## Step18 window against a supply-proof bias
Holding the core current at 1.62 V moved step18 at ss_hot from 17.2 to 16.7 dB on the extracted core, because the 18 dB step's ratio follows gm and the passive corner. The attempt was not adopted, and the bias findings stay open (doc/attempts.md).

## Supply bond wire ringing near 4 GHz
Rollet K in high gain fell to 0.945 near 4.1 GHz at ss, -40 C, 1.98 V with high passives, and under 1 at four other 1.98 V, -40 C combinations (make sweep on the tree of 3143dea, core extracted). With the bench's 1 nH supply wire shorted in a copy of the stab deck, K at that combination rose to 1.62, and with the 0.3 nH ground wire shorted it stayed under 1, so the supply wire ringing with the core's own supply capacitance was the cause. More damping on the antenna node lifted K too, but twice the damper capacitance cost 0.1 dB of NF at ss_hot, over the row. A series RC on out lifted K as well and took the bypass gain to -8.5 dB at tt (ac bench, edited copy of the extracted netlist). A decoupler of 25 ohm in series with 3.6 pF now sits across the core's supply, and K in high gain reads 1.50 to 1.61 at the lock's corners with no change in NF or gain (stab and noise benches in the .ci/run on f21cf32, core extracted).

## Self-bias loop crossover near core_out's pole
The self-bias loop crossed unity at 1.3 to 1.9 MHz, where core_out's output resistance and the 69 pF of Cvrl and Cfb add a second pole, so the phase margin was 33 to 48 deg at the lock's corners. Three times the high-gain gate resistor and twice the divider gate resistors moved the crossovers to 0.7 to 1.2 MHz at tt and the margin to 50 deg or more at tt, ss_hot and ff_cold (loop bench in the .ci/run on f21cf32, core extracted). At ss_cold the 18 dB step keeps 38 deg, because the output resistance, and with it the loop gain, is highest there while the second pole is lowest (doc/attempts.md).

## vrl without a DC path
With vrl held only by Cvrl, core_out's DC resistance was the load's and the cascode's output resistance, about 1.6 kohm, and with Cvrl and Cfb it put the self-bias loop's second pole near 1 MHz, under the gate resistors' crossovers at -40 C. A replica of 1/24 of the load (9 fingers of Mpl with six degeneration units in series) and of the input stack (5 fingers each of M4 and M1), self-biased from its own drain through vb's divider ratio, now drives vrl. It holds vrl within a few millivolts of core_out, so RL carries under 30 uA, and it brings core_out's DC resistance near RL. The least loop margin at the lock's corners rose from 38.2 to 75.7 deg with the gate resistors unchanged (loop bench, core extracted, signoff sim on commit 9850b97), and high-gain gain, NF and S11 moved by under 0.1 dB.

## Reference cascodes on the new cascode gate
vcas now comes from replicas of M1 and M4 and sits about 1.2 V at tt. The weak-inversion reference's own cascodes first stayed on vcas, and at ss, -40 C, 1.62 V their sources rose above the PMOS diode's drain, so the operating point settled with the reference off (M1 at 14 uA, op bench, schematic). The reference keeps its own cascode gate (vcw, from the former vcas branch), and its start-up watches vcw.

## Cascode gate noise
The replicas that set vcas run at M1's current per finger, and their noise on vcas reached the output through M4. NF at ss_hot rose from 3.93 to 4.18 dB, over its limit, with 0.8 pF on vcas (noise bench, core extracted). With 5.4 pF on vcas NF read 3.95 dB, and high-gain gain rose by about 0.6 dB at every lock corner, because M4's gate is now grounded across the band (signoff sim on copies of 8be18f5). A 4.8 kohm filter in front of the capacitors gave the same NF and was left out.

## Two-tone products near a null at the replica-set cascode gate
The replicas first set vcas at 1.59 times the M1 replica's Vgs, which holds M1 at about 0.41 V of Vds at tt. Between -35 and -30 dBm the high-gain products then grew at 3.6 to 3.9 dB/dB at tt and ff_cold, so the two-tone deck refused the reading. M1's cubic term sits near a null there, and the fifth-order term shows. Ratios of 1.51 to 1.83 failed the same way at tt, 1.99 read normally but left M4 only 94 mV of margin at sf, 1.62 V, 85 C, and reading at -40 and -35 dBm put the products in the deck's noise floor (iip3 bench, core extracted, signoff sim on copies of 8be18f5). At 1.45 times (M1 near 0.33 V) the products grow at 3.36 and 3.48 dB/dB at tt and ff_cold, high-gain IIP3 reads +1.1 dBm at tt, and M1 keeps 0.17 V of margin at every combination. Against the fixed vcas of 9850b97 it costs 0.06 dB of NF at ss_hot and 0.28 dB at ff, 1.62 V, 85 C, low passives (noise bench, core extracted, signoff sim on 65de180 and 9850b97).

## Cascode gate hung under vrl
To give M1 more of core_out's level than the replica ratio allows, vcas was first set as a diode of M4's density on a resistor to vrl, fed from the bias. The diode's current flows into vrl, so the resistor's drop put the diode's source above vrl instead of under it, vcas rose to the feed's limit, and M4 went into triode at tt (op bench, schematic). Holding the source under vrl needs a sink of its own at that node, with a current that tracks the feed, and it was not pursued. vcas stays on the replica ratio.

## Walk stopped at the break before bypass
In the .ci/run on d1ce2fa the walk of mismatch sample 5 at tt stopped at 3.81 us, at the break before bypass, with "Timestep too small" at vss (time step 5e-23 s), so the detector's mismatch row had no value. The same deck ran through with gear integration and with a 20 ps step, and the walk moved to gear. At tt and ss_cold its readings moved by under 0.02 dB and its CPU time did not change (signoff sim walk on d1ce2fa, both methods).

In the .ci/run on 92a974d, with gear, sample 19 at tt stopped the same way at the same instant, 3.9 ns after the bypass make, where the controller's outputs reach the analog side. vss moved by no more than 0.1 mV there, so the circuit was not ringing; the step of 5e-23 s is below the resolution of the time near 4 us, which points at an event time one step of resolution ahead of the analog time (ngspice cuts its step to reach an event's temporary breakpoint, with no least interval). That sample had run through in earlier runs of the same circuit. Magic writes the extracted capacitors in an order that changes from one extraction to the next, so layout/fingers.tcl now writes them sorted, and the .ci/run on 864f7c0 passed. In the .ci/run on 7b2717f the same sample stopped again: two extractions of one tree also differ in the sixth digit of a few capacitors (9.49852 against 9.49853 fF), and that was enough. Each capacitor is now written to four significant digits, and two extractions give one netlist.

On copies of the 7b2717f deck, ngspice's iteration limit (itl4 of 100) and rshunt did not help, a reltol of 1e-4 did at about a third more CPU time, and the trapezoidal rule ran it through with readings within 0.01 dB of gear's (det_error_db 0.200 against 0.201, gear on a copy with the capacitors sorted). A deck that ran again with the trapezoidal rule when gear stopped finished the sample, but signoff reads the stop in the run's log and gives the run no value, so it was not kept. With the capacitors rounded, sample 19 stopped in every run (.ci/run on 6d0ca16), and with the trapezoidal rule sample 5 stopped instead. d_cosim now hands the controller's outputs over 1.1 ns after the netlist makes them instead of its default 1 ns, a shift that the circuit does not see, and samples 19 and 5 run through with gear (ngspice on copies of that run's decks). That choice rests on those two samples, so the walk's stop at a controller event is left open (walk-event-step in signoff/pending).
