# kohstep

kohstep is a single-ended wideband LNA hard macro on SKY130 for broadcast receivers. It covers 170 to 850 MHz from one antenna pin and gives four gain steps: high gain, 9 dB and 18 dB below it, and a passive bypass. A resistive-feedback cascode stage with three parallel input devices sets the steps through a switched feedback bank and capacitive input dividers. A source follower drives the mixer input (200 ohm in parallel with 0.5 pF), and a peak detector with a matched replica lets a production tester read every step with one tone and a DC voltmeter.

```
RFIN --+--Cg1-- M1 --+
       +--C9 divider-- M2 --+-- M4 cascode --+-- core_out --Cc-- source follower --+-- OUT
       +--C18 divider-- M3 -+       |        |                                    |
       |                  Mhold (break only) PMOS load, RL to vrl                 +-- detector --> DETP, DETN
       +--[ Cfb, switched RF bank: hg, 9, 18 ]--------+                           |
       +--[ bypass attenuator, every bias off ]-----------------------------------+
 constant-gm bias with start-up --> load, cascode, buffer and detector currents
 controller (sky130_fd_sc_hd) --> step lines, break-before-make, test walk
```

The antenna node sits at 0 V DC, so the bank switches get the full supply as gate drive. The feedback bank is DC-blocked by Cfb, M1 has its own coupling capacitor Cg1, and every input gate is switched either to vb, a divider on core_out that closes the self-bias loop, or to ground. M1, M2 and M3 are the same 600/0.15 um device, so every step runs at one current density, and the 9 and 18 dB dividers are connected to the antenna node by their own switch only in their step. A step change keeps the load current on. Through the break a holding device (Mhold) carries it, and for about 350 ns after the make a settling window shorts the gate resistors, so the new device takes over while core_out stays at its level.

The core (lna_core, with its switches, bank and dividers) is drawn by `layout/lna_core.tcl` from the PDK's device generators, with the feedback bank and both dividers in common centroid. The other blocks are schematics.

![lna_core layout](doc/lna_core_layout.png)

## Results

The figures below come from `signoff sim signoff/kohstep.toml BENCH --corner CORNER` on the commit that added this table, one bench at a time, with the core extracted from its layout (capacitance only, `make layout`) and the bias, buffer and detector on their schematics. `.ci/run` runs the same benches through `signoff run`. Every binding row of the specification is met at every corner with the core extracted, except IIP3, the detector and the whole walk at some corners, which stand in signoff/pending with their reasons.

| Row | Bench | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| High-gain gain, least over the band | ac | at least 12 dB | 14.7 dB | 14.4 dB | 14.3 dB | 13.6 dB |
| S11, worst over the band and steps | ac | at most -7 dB | -9.6 dB | -7.8 dB | -8.1 dB | -10.8 dB |
| 9 dB step, 20 mismatch samples | ac | 8 to 10 dB | 9.10 to 9.26 dB | 9.02 to 9.12 dB | 9.17 to 9.32 dB | 9.31 to 9.51 dB |
| 18 dB step, 20 mismatch samples | ac | 17 to 19 dB | 17.42 to 17.82 dB | 17.17 to 17.33 dB | 17.75 to 18.07 dB | 17.85 to 18.45 dB |
| Bypass gain over the band | ac | -6 to 0 dB | -4.7 to -2.9 dB | -5.1 to -3.0 dB | -5.0 to -3.0 dB | -4.4 to -2.8 dB |
| High-gain NF at 500 MHz | noise | at most 4.0 dB | 3.30 dB | 3.91 dB | 3.04 dB | 2.90 dB |
| High-gain IIP3 | iip3 | at least -12 dBm | -4.4 dBm | not measured | not measured | not measured |
| Rollet K, least over 10 MHz to 10 GHz | stab | above 1 | 1.31 | 1.26 | 1.29 | 1.12 |
| Largest abs(delta) | stab | below 1 | 0.79 | 0.80 | 0.79 | 0.77 |
| Supply current after start-up, 1 us and 1 ms ramps | startup | at least 2 mA | 14.4 mA | 12.9 mA | 9.5 mA | 15.2 mA |
| Total power, high gain | startup | at most 30 mW | 25.9 mW | | | |
| Steps working in the walk | walk | 4 | 4 | not measured | not measured | 4 |
| Detector-derived gain error | walk | at most 1.5 dB | 0.30 dB | not measured | not measured | 1.07 dB |
| Detector error, 20 mismatch samples | walk | at most 1.5 dB | 0.12 to 0.38 dB | | | |
| Controller bench failures | rtl | 0 | 0 | | | |

The 18 dB step's IIP3, a stretch row, is +10.5 dBm at tt. High gain is read at -25 and -20 dBm, because at -30 dBm its products sit near a null of the third-order term and do not grow at 3 dB/dB. At ss_hot and ss_cold the products still move between the deck's last two windows, and at ff_cold they grow at 3.5 dB/dB, so the measurement refuses them. At ss_hot and ss_cold the 9 dB step's detector reading at -30 dBm falls below its no-signal reading, so the walk's post-processing refuses the run.

The walk also prints, at tt, the time from each make until core_out is within 10 mV of its level (268 ns in high gain, where the bias starts with the step, 214 ns in the 9 dB step and 199 ns in the 18 dB step) and until the no-signal reading is within 1 mV (515, 314 and 53 ns). The largest excursion beyond the rails is 0.36 V at tt, on the follower's gate at the first make, above the 0.3 V aimed for. After the tester leaves test mode in bypass with the step pins at 11, the supply current falls to 8 uA within 250 ns.

### Drawn core

`signoff run signoff/kohstep_core.toml` checks the drawn core on its own: DRC clean in Magic and in the KLayout deck, LVS matched, capacitance extracted, the high-gain gain row met at every corner with the core extracted, and the planted layout fault `tests/faults/divider_unit_dummy.patch` (one series unit of the 18 dB divider drawn as a dummy) caught by LVS. Its last line is SIGNOFF PASS. The core is 350 by 613 um. The planted circuit fault `tests/faults/dead_m18.patch` draws every unit of the 18 dB device with its gate on ground and is aimed at the s11 row of signoff/kohstep.toml.

### Saturation margins

`make margins` gives the least Vds minus Vdsat of the signal path (input device, cascode, PMOS load, follower and its sink) at the DC operating point, schematic. The three steps give the same figures, because the input devices are equal.

| Corner | Least margin | Set by | M1 gm | M1 current |
|---|---|---|---|---|
| tt | 155 mV | cascode | 111 mS | 8.8 mA |
| ss_hot | 101 mV | PMOS load | 93 mS | 7.6 mA |
| ss_cold | 244 mV | PMOS load | 91 mS | 5.4 mA |
| ff_cold | 220 mV | cascode | 136 mS | 9.3 mA |

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges (slow and cold and fast and hot at 1.62 V, and passives against transistors), on the schematic, and writes doc/crossings.txt. ac, stab and start-up at ramps of 1 us to 1 ms meet their rows at every crossing. The buffer misses its -1.5 dB share of the gain budget by 0.06 dB at fast and hot at 1.62 V, and the detector block, biased from a fixed current in its own deck, reads 1.7 to 2.4 dB off at three crossings. Both are listed in signoff/pending.

### CPU time

| Bench | Runs in `signoff run` | CPU per run |
|---|---|---|
| ac | 84 (four corners, 20 samples each for the step rows) | about 2 s |
| noise, stab | 4 each | about 3 s |
| iip3 | 4 | about 2 to 3 minutes |
| startup | 8 (two ramps at four corners) | up to 10 s |
| walk | 24 (four corners, 20 samples at tt) | about 6 to 8 minutes, 4.9 us simulated |
| rtl | 1 | a few seconds |

The core's extraction for simulation joins each device's fingers (layout/fingers.tcl). With one device a finger, as signoff's own extraction gives it, a walk run took more than 10 CPU minutes.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification, the drawn core's DRC, LVS and extraction, and the planted faults. Only a run whose last line says SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog, Yosys (with read_slang), Magic, netgen, KLayout, make, patch, tclsh with tcllib and the SKY130 PDK under $PDK_ROOT.

Run every bench at the typical corner and print the results table:

    make typical

Run the tests of the measurement scripts:

    make test

`.ci/run` builds the controller and the core layout from source (`make synth cosim layout`), runs `make test`, runs `signoff run` whole on every configuration in signoff/ (signoff/kohstep.toml and signoff/kohstep_core.toml) and prints signoff/pending, the list of every row and part that is not met or not built yet.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/layout/ and extracts it for simulation |
| `make layout-png` | renders doc/lna_core_layout.png |
| `make margins` | least Vds minus Vdsat of the signal path per step and corner, into doc/margins.txt |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passives, into doc/crossings.txt |
| `make detector-curve` | the typical detector transfer curve in data/ |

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

Allow about 1 us after pulse 2 for the bias to start, and 400 ns after every later pulse before the no-signal reading. The walk bench uses exactly this sequence.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the top level kohstep and the controller's co-simulation wrapper |
| benches/ | sign-off decks and their post-processing scripts, block testbenches in benches/blocks/ |
| rtl/, logic/ | controller SystemVerilog, synthesis and co-simulation build |
| meas/ | Tcl measurement package (raw files, tones, IIP3, worst case, detector conversion) |
| tests/ | tests of the measurement package and their cases, the controller testbench, planted faults |
| data/ | typical detector transfer curve, generated by `make detector-curve` |
| tools/ | the results script behind `make typical`, the curve generator, the margin and crossing runs |
| layout/ | the core's Magic script, its extraction for simulation and the picture |
| doc/ | design review, design notes, the margin and crossing tables, the layout picture |
