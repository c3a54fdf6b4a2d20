# kohstep

kohstep is a single-ended wideband LNA hard macro on SKY130 for broadcast receivers. It covers 170 to 850 MHz from one antenna pin and gives four gain steps: high gain, 9 dB and 18 dB below it, and a passive bypass. A resistive-feedback cascode stage with three parallel input devices sets the steps through a switched feedback bank and capacitive input dividers. A source follower drives the mixer input (200 ohm in parallel with 0.5 pF), and a peak detector with a matched replica lets a production tester read every step with one tone and a DC voltmeter. A SystemVerilog controller on sky130_fd_sc_hd changes steps break-before-make and walks the steps in test mode, and one Verilog-A model carries gain, NF, IIP3 and input impedance of every step for system simulation. The user guide is doc/datasheet.rst.

```
RFIN --+--Cg1-- M1 --+
       +--C9 divider-- M2 --+-- M4 cascode --+-- core_out --Cc-- source follower --+-- OUT
       +--C18 divider-- M3 -+       |        |                                    |
       |                  Mhold (break only) PMOS load, RL to vrl (replica)       +-- detector --> DETP, DETN
       +--[ Cfb, switched RF bank: hg, 9, 18 ]--------+                           |
       +--[ bypass attenuator, every bias off ]-----------------------------------+
 constant-gm bias with start-up --> load, cascode, buffer and detector currents
 controller (sky130_fd_sc_hd) --> step lines, break-before-make, test walk
```

The antenna node sits at 0 V DC, so the bank switches get the full supply as gate drive. The feedback bank is DC-blocked by Cfb, M1 has its own coupling capacitor Cg1, and every input gate hangs through a large resistor on vb, a divider on core_out that closes the self-bias loop, while a switch at the gate grounds it outside its step. M1, M2 and M3 are the same 600/0.15 um device, so every step runs at one current density, and the 9 and 18 dB dividers are connected to the antenna node by their own switch only in their step. A step change keeps the load current on. Through the break a holding device (Mhold) carries it, and for about 350 ns after the make (up to 840 ns at ss_cold) a settling window shorts the new device's gate resistor, so the new device takes over while core_out stays at its level.

RL returns to vrl, which a 1/24 replica of the load and the input stack holds at core_out's DC level, so core_out's DC resistance is near RL and the self-bias loop's second pole sits well above its crossover. The cascode gate vcas is an M4 replica's Vgs above an M1 replica held at 1.45 times its own Vgs, so it follows the level that the self-bias loop gives core_out rather than the supply.

The core (lna_core, with its switches, bank and dividers) is drawn by `layout/lna_core.tcl` from the PDK's device generators, with the feedback bank and both dividers in common centroid. The bias, buffer and detector are schematics. The controller is routed by the stock OpenROAD flow but not yet placed in a macro layout.

![lna_core layout](doc/lna_core_layout.png)

## Results

The figures below come from `.ci/run` on a clean clone of commit 5aff346 (`signoff run signoff/kohstep.toml`, its run's spec/values.csv; the `.ci/run` on 864f7c0, with the extracted capacitors in sorted order, gave the same datasheet table), with the core extracted from its layout (capacitance only, `make layout`) and the bias, buffer and detector on their schematics. signoff labels these rows "met on the schematic" because the other blocks are schematics, and its report names lna_core as the one cell simulated from its extraction. On the sign-off's samples every row of the specification and the project's own loop row are met at every corner, and the run ends SIGNOFF PASS for kohstep. Over the specified mismatch they are not all met: the detector row fails over mismatch at ss_cold, in high gain and the 18 dB step, and the 18 dB step at ff_cold, 0.009 dB inside its limit on the sign-off's samples, fails on other mismatch samples (detector-mismatch and sweep-step18 in signoff/pending). The figures outside the lock's corners that are still missed are listed in signoff/pending (see Sweep below).

| Row | Bench | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| High-gain gain, least over the band | ac | at least 12 dB | 15.0 dB | 14.7 dB | 14.6 dB | 13.8 dB |
| S11, worst over the band and steps | ac | at most -7 dB | -9.5 dB | -7.7 dB | -8.1 dB | -10.6 dB |
| 9 dB step, 20 mismatch samples | ac | 8 to 10 dB | 9.09 to 9.23 dB | 9.03 to 9.12 dB | 9.15 to 9.30 dB | 9.39 to 9.58 dB |
| 18 dB step, 20 mismatch samples | ac | 17 to 19 dB | 17.53 to 17.93 dB | 17.29 to 17.46 dB | 17.81 to 18.14 dB | 18.40 to 18.99 dB |
| Bypass gain over the band | ac | -6 to 0 dB | -4.7 to -2.9 dB | -5.1 to -3.0 dB | -5.0 to -3.0 dB | -4.4 to -2.8 dB |
| High-gain NF at 500 MHz | noise | at most 4.0 dB | 3.38 dB | 3.99 dB | 3.08 dB | 3.09 dB |
| High-gain IIP3 | iip3 | at least -12 dBm | +1.1 dBm | -6.9 dBm | -2.7 dBm | +3.7 dBm |
| Rollet K, least over 10 MHz to 10 GHz | stab | above 1 | 1.29 | 1.24 | 1.27 | 1.31 |
| Largest abs(delta) | stab | below 1 | 0.79 | 0.80 | 0.79 | 0.77 |
| Self-bias loop phase margin, least over the three active steps | loop | at least 45 deg (project row) | 80.4 deg | 81.3 deg | 77.8 deg | 84.4 deg |
| Supply current after start-up, 1 us and 1 ms ramps | startup | at least 2 mA | 14.8 mA | 13.3 mA | 9.8 mA | 15.6 mA |
| Total power, high gain | startup | at most 30 mW | 26.7 mW | | | |
| Steps working in the walk | walk | 4 | 4 | 4 | 4 | 4 |
| Detector-derived gain error | walk | at most 1.5 dB | 0.21 dB | 0.84 dB | 0.91 dB | 1.13 dB |
| Detector error, 20 mismatch samples | walk | at most 1.5 dB | 0.13 to 0.64 dB | | | |
| Model against transistors, high-gain gain over the band | model | at most 0.5 dB | 0.102 dB | 0.125 dB | 0.115 dB | 0.087 dB |
| Controller bench failures | rtl | 0 | 0 | | | |
| Routing, antenna and unrouted-net violations | flow | 0 | 0 | | | |
| Worst slack, slow corner (ss, 100 C, 1.60 V), 5% derate | flow | at least 0 | 0.239 ns | | | |
| Worst slack, fast corner (ff, -40 C, 1.95 V), 5% derate | flow | at least 0 | 0.161 ns | | | |

The detector's 20 mismatch samples are run at tt only, so the row above gives no mismatch range at the other corners, and the detector row fails over mismatch at ss_cold.

The 18 dB step's IIP3, a stretch row, is +9.5 to +12.2 dBm over the four corners. The two-tone deck reads high gain at -35 and -30 dBm and the 18 dB step at -21 and -18 dBm, where the products grow at 2.9 to 3.5 dB/dB at every corner, and it runs each level for 1.8 us, because the tones shift the self-bias loop, which rings for over a microsecond at ss. The S11 stretch row (-10 dB) is missed at three corners.

The model row fits the Verilog-A model (model/kohstep_lna.va) at each corner from block simulations of the core, its bias and the buffer, then compares its high-gain gain with the whole macro on transistors. The flow's slack is that of hold at both corners, and setup has 3.07 ns at the slow corner. `make model-records` sweeps the model at tt over the band in every step (doc/model_records.md, made on the tree committed as b90497d, core extracted). There the model's gain is within 0.08 dB of the transistors in every step and its high-gain NF within 0.1 dB, but its IIP3 reads 1.1 dB low in high gain and about 3 dB low in the 18 dB step.

The margins aimed for at the worst corner are met for gain (1.77 dB), power (3.3 mW), K (1.24 at ss_hot against 1.2) and the loop (77.8 deg at ss_cold). They are missed for NF (0.006 dB at ss_hot against 0.5 dB), S11 (0.73 dB at ss_hot against 2 dB, listed as review-L8 with three recorded attempts in doc/attempts.md), the 18 dB step (0.01 dB inside its window at ff_cold on the sign-off's samples against 0.3 dB, and failing on other samples) and the detector (0.37 dB at ff_cold against 0.5 dB).

The walk also prints the time from each make until core_out is within 10 mV of its level and until the no-signal reading is within 1 mV. At tt these are 350 and 603 ns in high gain, where the bias starts with the step and the tester waits 1 us, 180 and 287 ns in the 9 dB step and 184 and 296 ns in the 18 dB step. At ss_cold the no-signal readings of the 9 and 18 dB steps settle only as the reading starts at 400 ns, and the detector error there is 0.91 dB. The largest excursion beyond the rails is 0.40 V at tt, on the follower's gate at the first make, above the 0.3 V aimed for. After the tester leaves test mode in bypass with the step pins at 11, the supply current is 7.6 uA at tt.

### Drawn core

`signoff run signoff/kohstep_core.toml` checks the drawn core on its own: DRC clean in Magic and in the KLayout deck, LVS matched, capacitance extracted, the high-gain gain row met at every corner with the core extracted (13.87 to 15.18 dB), and the planted layout fault `tests/faults/divider_unit_dummy.patch` (one series unit of the 18 dB divider drawn as a dummy) caught by LVS. In the same `.ci/run` its last line is SIGNOFF PASS. The core is 394 by 639 um.

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/dead_m18.patch | every unit of the 18 dB input device drawn and wired with its gate on ground | s11 row |
| tests/faults/rf_hg_unit.patch | one unit of the high-gain feedback resistor wired to the 9 dB step's switch node, which moves the high-gain gain and input impedance that the model carries | step9 row (10.5 dB at tt) |
| tests/faults/divider_unit_dummy.patch | one series unit of the 18 dB divider drawn as a dummy | LVS, in signoff/kohstep_core.toml |
| tests/faults/code_one_clock.patch | a new step code taken on the first clock instead of two | logic_bench row (89 failures) |

The first two patch the schematic and the drawing together, so the extracted core still matches. In the `.ci/run` on 5aff346 every fault is caught, and both configurations end SIGNOFF PASS. signoff/pending prints the sweep's misses outside the lock's corners and the open review findings, with their figures.

`signoff run --release` on both configurations, on a clean clone of a4c9d5e, reported SIGNOFF PASS for kohstep and for kohstep_core, with the release bars on and no check left unrun.

### Saturation margins

`make margins` gives the least Vds minus Vdsat of the signal path (input device, cascode, PMOS load, follower and its sink) at the DC operating point over the three amplifying steps, with every block on its schematic, at the lock's four corners and the sweep's 40 combinations (doc/margins.txt, commit 65de180). The input devices keep 170 mV or more and M4 426 mV or more everywhere, because vcas now follows core_out's level. The PMOS load has 95 mV at ss_hot and falls to 9 mV at fs, 1.62 V, 85 C, low passives. M1 carries 8.69 mA (109.1 mS) at tt, 7.55 mA at ss_hot, 5.35 mA at ss_cold and 9.20 mA at ff_cold.

The same run prints M1's gm times one feedback unit, which spans -25.3% (sf, 1.62 V, -40 C, low passives) to +14.0% (fs, 1.98 V, 85 C, high passives) of its tt value, and the core current's supply spread, +19.1 to +47.6% from 1.62 to 1.98 V. Both are listed in signoff/pending (bias-gm-r, bias-supply) with three recorded attempts each in doc/attempts.md.

### Sweep

`make sweep` runs the short benches at all 40 combinations of process, supply, temperature and passives with the core extracted, and the walk at the eight combinations nearest a step or gain limit and at the least loop margin, the worst NF and the largest detector block error, through `signoff sim tools/kohstep_sweep.toml`, and writes doc/sweep.txt. The run on commit 65de180 took 30.0 minutes of wall time and 163 CPU minutes on 8 cores, while another run shared the cores. The self-bias loop keeps 76.6 deg or more and Rollet K 1.169 or more at every combination. signoff judged 46 misses, 15 of them the power row, which holds at typical only. The others are step18 (16.70 to 19.80 dB, out of its window at 12 combinations, and the walk counts 3 steps at 8 of the 9 walked), high-gain NF (up to 4.38 dB at ff, 1.62 V, 85 C) and the detector (2.57 dB at ff, 1.62 V, 85 C, low passives). Each is listed in signoff/pending with its figures, together with step9 above 9.7 dB and high-gain gain under 13 dB at three and one combinations.

### CPU time

The `.ci/run` on commit 6cbd477, alone on 8 cores, took 24.8 minutes of wall time and 160 CPU minutes (user and system time of the whole run). The one on a4c9d5e shared the 8 cores with the release run and took 51.3 minutes of wall time and 194 CPU minutes, so CPU time grows when the machine is loaded. The one on 8de5ca0, alone, took 25.3 minutes and 161 CPU minutes, the one on 382d1dd 25.6 minutes and 159 CPU minutes, the one on f21cf32 27.6 minutes and 177 CPU minutes, the one on 4cb0c49, with the same circuits, 24.9 minutes and 161 CPU minutes, the one on 5aff346, alone, 28.7 minutes and 183 CPU minutes, and the one on 864f7c0, alone, 32.8 minutes and 206 CPU minutes, over the aim of about 200 CPU minutes with the same circuits and benches (the failed runs on 92a974d, 7b2717f and 6d0ca16 took 33.0, 32.6 and 32.6 minutes and 207, 205 and 206 CPU minutes). No run was made on 2 cores, where 206 CPU minutes would take about 103 minutes of wall time.

The iip3 and walk times below are the wall times of each run in the `.ci/run` on 864f7c0, where each ngspice run takes one thread and the runs share the 8 cores; the other rows come from earlier runs.

| Bench | Runs in `signoff run` | CPU per run |
|---|---|---|
| ac | 84 (four corners, 20 samples each for the step rows) | about 2 s |
| noise, stab | 4 each | about 3 s |
| iip3 | 4 | 5.6 to 6.1 minutes, 7.2 us simulated |
| startup | 8 (two ramps at four corners) | up to 10 s |
| walk | 24 (four corners, 20 samples at tt) | 6.2 to 7.2 minutes, 4.9 us simulated |
| model | 4 | about 45 s, most of it the core's two-tone runs |
| rtl | 1 | a few seconds |
| flow | 1 | about 90 s (72 s of wall time on 2 cores) |
| faults | 3 in signoff/kohstep.toml, 1 in signoff/kohstep_core.toml | 165 s and 34 s of wall time |

The core's extraction for simulation joins each device's fingers (layout/fingers.tcl) and writes the parasitic capacitors sorted by their nets and values, because Magic writes them in an order that changes from one extraction to the next, and the order changes the time steps that ngspice takes. It also writes each capacitor to four significant digits, because two extractions can differ in a value's sixth digit, and that alone stopped the walk of one mismatch sample at tt at the bypass make (design notes, walk stopped at the break before bypass; walk-event-step in signoff/pending). With one device a finger, as signoff's own extraction gives it, a walk run took more than 10 CPU minutes.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification, the drawn core's DRC, LVS and extraction, and the planted faults. Only a run whose last line says SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog, Yosys (with read_slang), OpenVAF, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, netgen, KLayout, make, patch, tclsh with tcllib and the SKY130 PDK under $PDK_ROOT. `make curves` also needs gnuplot (the Debian package gnuplot-nox), which CI does not use.

Build the controller's co-simulation library and the core's layout, which every bench needs, and the model:

    make cosim layout model

Run every bench at the typical corner and print one line per row of the specification, with its worst value, its range over samples, its limit and the netlist it came from:

    make typical

The benches run side by side, as many at a time as `nproc` gives (set `TYPICAL_JOBS` to change it). Every row runs with the core extracted and the other blocks on their schematics. The ac bench keeps its 20 mismatch samples. Every other bench runs without samples, so the detector's mismatch row is left out (`signoff sim signoff/kohstep.toml walk --corner tt` runs it). On 2 cores it takes about 7 minutes, most of it the walk and the two-tone bench.

Run the tests of the measurement scripts:

    make test

`.ci/run` builds the controller, the core layout and the model from source (`make synth cosim layout model`), runs `make test`, runs `signoff run` whole on every configuration in signoff/ (signoff/kohstep.toml and signoff/kohstep_core.toml) and prints signoff/pending, the list of every row and part that is not met or not built yet.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/layout/ and extracts it for simulation |
| `make layout-png` | renders doc/lna_core_layout.png |
| `make margins` | least Vds minus Vdsat of the signal path over the three amplifying steps, core and bias currents, M1's gm times one feedback unit against tt, and the core current's supply spread, at the lock's four corners and every combination of the sweep, schematic, into doc/margins.txt (`MARGINS_JOBS` sets the cores, `MARGINS_CORNERS` a subset) |
| `make sweep` | ac (5 mismatch samples), noise, stab, startup and loop, and the buffer and detector block decks, at all 40 combinations of process, supply, temperature and passives with the core extracted, then the walk at the 8 combinations closest to a step or gain limit and at the least loop margin, the worst NF and the largest detector block error, into doc/sweep.txt (`SWEEP_JOBS`, `SWEEP_CORNERS` and `SWEEP_WALKS` set the job count, a subset and the number of walks) |
| `make detector-curve` | the typical detector transfer curve in data/ |
| `make model-records` | the model's sweeps of gain, S11, NF and IIP3 in every step at tt, into doc/model_records.md |
| `make curves` | the datasheet's curves at tt with the core extracted, into doc/*.png |
| `make datasheet-table` | the datasheet's results table from a sign-off run's values.csv (set DATASHEET_RUN to name the run) |
| `make tester-plan` | the tester's pulse sequence, expected readings, limits and current windows |
| `make rtl-check`, `make gate-check` | the controller testbench on the RTL and on the synthesised netlist |
| `make flow-check` | the stock OpenROAD flow on the controller into build/flow/, as the flow bench runs it |
| `make ctrl-walk` | the co-simulated controller walk at tt outside signoff |

## Test mode

The production tester drives `test_en` high and releases `rst_n` with `clk` low. Each `clk` pulse breaks on its rising edge and makes the next step on its falling edge, and every reading is taken while `clk` is low.

| Pulse after reset | Made on the falling edge |
|---|---|
| 1 | nothing (releases the controller) |
| 2 | high gain, and the bias starts |
| 3 | 9 dB step |
| 4 | 18 dB step |
| 5 | bypass |
| 6 | high gain |

Allow about 1 us after pulse 2 for the bias to start, and 400 ns after every later pulse before the no-signal reading. The walk bench uses exactly this sequence up to pulse 5 and then leaves test mode in bypass. The tester procedure (tester/kohstep_tester.tcl, described in doc/tester.md) gives each step's tone, expected reading, limits and supply-current window, and every walk run judges its own readings with it (`tester_steps_passed` is 4 at every corner).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the top level kohstep and the controller's co-simulation wrapper |
| benches/ | sign-off decks and their post-processing scripts, block testbenches in benches/blocks/ |
| rtl/, logic/ | controller SystemVerilog, synthesis, co-simulation build and the OpenROAD flow script with its configuration in logic/flow/ |
| model/ | Verilog-A model, its fit and comparison (the model bench), deck templates and the records |
| tester/ | Tcl production tester procedure |
| meas/ | Tcl measurement package (raw files, tones, IIP3, worst case, detector conversion) |
| tests/ | tests of the measurement package and their cases, the controller testbench, planted faults |
| data/ | typical detector transfer curve, generated by `make detector-curve` |
| tools/ | the results script behind `make typical`, the detector curve generator, the datasheet's curves and table, the margin and sweep runs |
| layout/ | the core's Magic script, its extraction for simulation and the picture |
| doc/ | datasheet and its curves, design review, design notes, recorded attempts, controller and tester guides, model records, the margin and sweep tables, the layout picture |
