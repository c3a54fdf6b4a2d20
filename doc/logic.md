# Step controller

The step controller (rtl/lna_ctrl.sv) sets the four gain steps of the core from the `step` pins in normal mode and walks them on the tester clock in test mode. It is synthesised onto sky130_fd_sc_hd by logic/synth.tcl (`make synth`), and the walk bench runs that netlist in ngspice through d_cosim. Every change of step is break-before-make: the old step's lines drop and `brk` is asserted, and the new step's lines rise one break later.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | free clock in normal mode (50 MHz at most), tester clock in test mode |
| `rst_n` | in | reset, asserted low asynchronously, released through a two-register synchroniser |
| `test_en` | in | test mode, changed only while `clk` is low |
| `step[1:0]` | in | step code in normal mode, asynchronous to `clk` |
| `g_hg`, `g_m9`, `g_m18` | out | gate bias of the input device of each step, and the 9 and 18 dB dividers |
| `f_hg`, `f_m9`, `f_m18` | out | feedback resistor of each step |
| `byp`, `byp_b` | out | bypass switches, and the PMOS load turned off in bypass |
| `bias_en`, `buf_en`, `det_en` | out | bias, buffer and detector enables |
| `brk` | out | break, which switches in the holding device and starts the settling window |
| `step_now[1:0]` | out | the step that is made (the last one during a break) |

| Step | Code | Lines high | `bias_en` | `buf_en` | `det_en` |
|---|---|---|---|---|---|
| High gain | 0 | `g_hg`, `f_hg` | 1 | 1 | `test_en` |
| 9 dB | 1 | `g_m9`, `f_m9` | 1 | 1 | `test_en` |
| 18 dB | 2 | `g_m18`, `f_m18` | 1 | 1 | `test_en` |
| Bypass | 3 | `byp` | `test_en` | 0 | `test_en` |

In reset every line is low, `brk` and `byp_b` are high and every enable is low.

## Normal mode

The step pins pass through two registers and a third that holds the previous sample. A code is accepted when the last two samples agree and differ from the step in place, so a skew of less than one clock between the bits never makes a step that was not asked for. A code held for less than one clock cycle is never taken, and one held for two cycles or more always is. The break starts on the falling edge that follows the acceptance and lasts exactly one cycle, so the new step is made 4.5 cycles after the first rising edge that samples the new code (90 ns at 50 MHz). The enables change on the rising edge inside the break, so the bias is already on when an amplifying step is made.

After reset is released in normal mode, and after test mode is left, the controller waits three clocks before it compares samples, so that no sample taken before the release or on the tester clock is used. After a release the first step is made on the falling edge of the seventh rising edge. Leaving test mode with the step pins equal to the step that is made changes no line, and the test-mode enables follow that step on the first rising edge.

## Test mode

The tester drives `test_en` high and releases `rst_n` with `clk` low. The first rising edge only releases the synchroniser, the second starts the bias and loads high gain, and every later rising edge breaks and advances the walk by one step. Each falling edge makes the step, so the break lasts for the high phase of the tester clock. The pulse sequence is listed in the README's Test mode section.

Note that the high-gain load on the second rising edge reads the first stage of the reset synchroniser. That is safe because the tester releases `rst_n` while `clk` is low, long before the first edge, and `test_en` masks it in normal mode.

## Testbench

`make rtl-check` runs tests/rtl/ctrl_tb.sv on the RTL in Icarus Verilog, and `make gate-check` runs the same bench on the netlist of `make synth` with the kit's functional cell models and unit delays. The bench drives the controller, feeds its lines into a model of the core's switch network (tests/rtl/lna_switches.sv) and prints one line for each group of tests as it runs. Its last line is `failures = N`, and a run that stops before that line is counted as one failure. The sign-off's `rtl` bench runs `make rtl-bench`, which exits 0 once the count is printed, so that a failing bench still gives its figure. `make rtl-check` also fails when the count is not 0.

The switch network model decodes the lines into the path from the antenna to OUT. Two input devices, two feedback resistors, a device with another step's feedback resistor, or bypass together with an amplifying step are reported at once, because they short two paths. At 4 ns after every clock edge it also checks that `byp_b` is the complement of `byp`, that `brk` is high exactly when no path is made, that reset holds the break with every enable low, and that `step_now` and every enable suit the step that is made.

| Group | What is checked |
|---|---|
| Reset | every output known and at its reset value, with the clock stopped and with 8 clocks in reset; no output is ever unknown (x or z) from 10 ns on |
| Tester procedure | the walk bench's timing (pulse 1 200 ns after the release, pulses of 30 ns with random step pins, pulse 2 100 ns after pulse 1, pulse 3 1460 ns after pulse 2, then every 860 ns): nothing made after pulse 1, high gain on the falling edge of pulse 2, then 9 dB, 18 dB and bypass, each checked every 20 ns while `clk` is low, and test mode left in bypass with the pins at 11 and every bias off |
| Test-mode walk | ten short pulses with random step pins, resets while made and in a break |
| Normal mode | first step after release, asynchronous reset between two clock edges, a release while the pins settle |
| Step changes | all 16 from-to pairs, each making exactly one step (none when the code does not change) |
| Skewed bits | 40 changes between 01 and 10 and 40 between 00 and 11, in both directions and with either bit first, the bits moving 1 to 8.7 ns before and 1 to 9 ns after one rising edge, each making only the step asked for |
| Blips | 20 single-bit blips of 11 ns, none making a step |
| Leaving test mode | in every step with the pins at that step, for another step, and right after a pin change |

Throughout the run a make must follow a break, a break in normal mode must last one cycle within 1 ns, and no output may change twice within 5 ns.

## Place and route

`make flow-check` runs the stock OpenROAD flow (ORFS at $FLOW_HOME, platform sky130hd) on the RTL with logic/flow/config.mk and the constraints in logic/flow/lna_ctrl.sdc. It empties build/flow/ first, runs every stage to the final report, and then times the routed design with OpenROAD once for each corner, with that corner's Liberty alone and the flow's SPEF. It prints:

- `violations`, the sum of the router's DRC count, the antenna violations of `check_antennas` and the signal nets without wire in the final database,
- `slack_slow_ns` and `slack_fast_ns`, the worst of setup and hold slack (recovery and removal included) at each corner.

A missing report or a number that cannot be read stops the script with a non-zero exit.

| Setting | Value |
|---|---|
| Clock | 20 ns (50 MHz), uncertainty 0.25 ns setup and 0.05 ns hold |
| Input delay | 4.0 ns max, 0.5 ns min, driven by sky130_fd_sc_hd__buf_2 |
| Output delay | 4.0 ns max, 0 ns min, 5 fF load |
| Derate | 5% early and late on cell and net delays |
| Slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| Core utilisation | 30% |
| Placement density | 0.6 |
| Hold repair margin | 0.1 ns |

The results below come from two runs of the `flow` bench (`make -s flow-check`) under `signoff sim CONFIG flow --corner tt` on the RTL of commit d571e51, the routed netlist, with OpenROAD 26Q2 and Yosys 0.69. The flow bench in the .ci/run on a clean clone of a4c9d5e gave the same violations and slacks. The SPEF is OpenRCX's single typical extraction at both corners.

| Figure | Result |
|---|---|
| Violations | 0 |
| Worst slack, slow corner | 0.239 ns (hold, step pin to its first register; setup 3.066 ns, negative-edge register to `brk` output) |
| Worst slack, fast corner | 0.161 ns (hold, first to second step register; setup 4.861 ns) |
| Design area | 1376 um2, 40% of the core |
| Run time | 64 to 81 s of wall time and 82 to 102 s of CPU time in two runs, NUM_CORES = 2 |

## Planted fault

tests/faults/code_one_clock.patch drops the comparison of the two samples, so a code is taken on the first clock that it differs from the step in place. Applied to a copy of the tree, it makes `make rtl-bench` print `failures = 89`. Every skewed change first makes the code in between (00 or 11 on the way between 01 and 10), and 9 of the 20 blips make a step.
