# Production test

In test mode the kohstep controller walks the four gain steps on the tester's clock, and the peak detector turns the 500 MHz signal on OUT into a differential DC voltage on DETP and DETN. You can therefore check every step with one CW tone, a DC voltmeter and the supply ammeter, with no network analyser. The procedure and its limits are held in the Tcl package `kohtester` (tester/kohstep_tester.tcl), which your tester program can load, and `make tester-plan` prints them.

## Set-up

| Connection | Tester side |
|---|---|
| RFIN | CW tone at 500 MHz from 50 ohm, -30 or -12 dBm available power |
| DETP, DETN | DC voltmeter, DETP minus DETN |
| VDD | supply at 1.8 V with a current meter |
| clk, rst_n, test_en, step[1:0] | digital drivers through 50 ohm |

The levels are the available power of the source at the package pin. The limits come from the walk bench, which drives RFIN through the package and loads each detector pin with 10 Mohm and 20 pF.

## Sequence

Power the part up with `test_en` high, `rst_n` low, `clk` low and the tone off. Release `rst_n` while `clk` is low. Each `clk` pulse breaks the step on its rising edge and makes the next one on its falling edge, and every reading is taken while `clk` is low.

| Pulse | Makes | Wait after the falling edge | Tone for the reading |
|---|---|---|---|
| 1 | nothing (releases the controller) | | |
| 2 | high gain, and the bias starts | 1 us | -30 dBm |
| 3 | 9 dB step | 400 ns | -30 dBm |
| 4 | 18 dB step | 400 ns | -12 dBm |
| 5 | bypass | 400 ns | -12 dBm |

After each of pulses 2 to 5 you take three readings while `clk` stays low:

1. DETP minus DETN with the tone off (the no-signal reading) and the supply current.
2. DETP minus DETN with the tone on at the step's level, at least 60 ns after the tone is turned on.
3. The tone is then turned off again before the next pulse.

After the bypass readings, set the step pins to 11 and drive `test_en` low. The part then stays in bypass with every bias off.

The walk bench applies exactly this sequence with a 30 ns `clk` high time, 200 ns from the release of `rst_n` to pulse 1 and 100 ns from pulse 1 to pulse 2. It averages each reading over 100 ns. Longer readings and a slower clock were not simulated. Note that the tone is off at every pulse in the walk, so keep it off through each break and make.

## Limits

The net reading is the tone reading minus the no-signal reading of the same step. Its limits come from each step's gain window at 500 MHz, widened by the 1.5 dB that the specification allows between the detector-derived and the simulated gain, and read through the typical transfer curve (data/detector_curve.tsv). The windows are the specification's: high gain at least 12 dB, the 9 and 18 dB steps within 1.0 dB of their nominal below high gain, and bypass from -6 to 0 dB. The nominal high gain is 15.9 dB, the simulated gain at 500 MHz in the walk at tt with the core extracted (`signoff sim` on the tree after commit b5dbc13). The specification sets no upper bound on high gain, so its upper limit is the top of the curve, the largest reading that the curve can convert. The expected reading is that of the nominal gain (-3 dB in bypass).

`make tester-plan` printed this table on the committed curve:

| Pulse | Step | Tone | Gain window | Expected | Lower limit | Upper limit | Supply current |
|---|---|---|---|---|---|---|---|
| 2 | high gain | -30 dBm | 12.0 dB or more | 155.7 mV | 68.3 mV | 539.7 mV | 8.5 to 20 mA |
| 3 | 9 dB | -30 dBm | 5.9 to 7.9 dB | 36.3 mV | 22.3 mV | 56.6 mV | 8.5 to 20 mA |
| 4 | 18 dB | -12 dBm | -3.1 to -1.1 dB | 155.7 mV | 108.3 mV | 217.0 mV | 8.5 to 20 mA |
| 5 | bypass | -12 dBm | -6.0 to 0.0 dB | 137.2 mV | 68.3 mV | 248.2 mV | 0.35 to 2.5 mA |

A step passes when its net reading and its supply current are both inside their limits.

The limits of the 9 and 18 dB steps are fixed around the nominal high gain, so they do not follow a part's own high gain. In the walk at ff_cold (core extracted, `signoff sim` on the same tree) the high gain is 14.4 dB, and the 9 dB step's derived gain of 6.2 dB lies 1.8 dB inside its lower limit. In those runs the walk passes every step at the four corners of the specification with these limits (`tester_steps_passed = 4`).

### Supply current

The supply current is held to a window because the reading alone does not prove that a step's own input device works. The design review found that a dead 18 dB device could pass on its reading (finding R9), because the step's signal still reaches OUT through its feedback resistor. With the input device dead, only the gate divider sinks the mirrored load current, so the step loses the core current. The table gives the current of the walk bench (`signoff sim` at each corner, tree after commit b5dbc13). The dead device was planted by applying the schematic part of tests/faults/dead_m18.patch to a copy of the schematics.

| Walk, no-signal segment | High gain | 9 dB | 18 dB | Bypass |
|---|---|---|---|---|
| tt, extracted | 15.27 mA | 15.30 mA | 15.30 mA | 1.17 mA |
| ss_hot, extracted | 13.75 mA | 13.77 mA | 13.77 mA | 1.07 mA |
| ss_cold, extracted | 9.96 mA | 9.97 mA | 9.98 mA | 0.69 mA |
| ff_cold, extracted | 16.14 mA | 16.19 mA | 16.19 mA | 1.30 mA |
| tt, schematic, dead 18 dB device | 15.27 mA | 15.27 mA | 6.64 mA | 1.17 mA |
| ff_cold, schematic, dead 18 dB device | 16.14 mA | 16.14 mA | 7.03 mA | 1.28 mA |

The lower edge of 8.5 mA lies 1.5 mA above the dead step at ff_cold and 1.5 mA below the least good step at ss_cold, so it holds at every corner of the specification. The dead device was not run at ss_hot or ss_cold. Its step is expected to draw less there, because the whole part draws less. The upper edge of 20 mA fails a short without failing a fast part. In bypass only the bias and the detector are on, so a part that leaves the buffer (4.5 mA) or the core on in bypass fails its window.

In the present design the dead 18 dB device reads about 10 dB low (-12.0 dB at -30 dBm in the walk at tt, schematic), so that part fails on its reading as well as on its current. The window still catches a dead device whose step reads only a little low.

## Judging a part

Write each part's readings to a text file, one row a step and a last line `end`, so that a file cut short is refused:

```
# step level_dbm nosignal_mv tone_mv current_ma
hg -30 0.229937 156.455358 15.269458
m9 -30 0.004396 34.624532 15.297674
m18 -12 0.005899 161.676833 15.297202
byp -12 -0.010424 130.776537 1.167773
end
```

Then judge it with the package:

```tcl
lappend auto_path meas tester
package require kohtester
set plan [kohtester::plan [kohmeas::read_curve data/detector_curve.tsv]]
set result [kohtester::judge $plan [kohtester::read_readings part.readings]]
```

`judge` returns the number of steps passed and, for each step, its verdict, the reasons for a failure, the net reading, the supply current and the detector-derived gain. A file that is garbled, cut short, has a step missing or twice, a level other than the plan's or a negative current raises an error and is never judged.

## Verification

The walk bench writes its own readings in this format (walk.readings in its run folder), judges them with the package and prints `tester_steps_passed` and `tester_gain_diff_db`, the largest difference between the tester's derived gain and that of the walk's `det_error_db` figure. `make test` runs the package against the readings of a recorded walk at tt, of a recorded walk with the dead 18 dB device, and against cases with known answers.
