kohstep wideband LNA
====================

kohstep is a single-ended low-noise amplifier hard macro on SKY130 for broadcast receivers from 170 to 850 MHz. One antenna pin feeds a resistive-feedback cascode stage with three parallel input devices. A switched feedback bank and two capacitive input dividers set four gain steps: high gain, 9 dB and 18 dB below it, and a passive bypass with every bias off. A source follower drives the on-chip mixer input (200 ohm in parallel with 0.5 pF). A peak detector with a matched replica lets a production tester check every step with one CW tone and a DC voltmeter.

The macro runs from one supply of 1.62 to 1.98 V over -40 to 85 C and uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The step controller is synthesised on sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V. The benches bond them with 1 nH and 0.3 nH.
   * - ``rfin``
     - analog in
     - Antenna input, 50 ohm, at 0 V DC. Every coupling capacitor is on chip, so the pin needs no external DC block.
   * - ``out``
     - analog out
     - To the mixer input. It carries the follower's DC level in the amplifying steps and follows the bypass path (DC at ground) in bypass. The mixer must AC-couple it.
   * - ``detp``, ``detn``
     - analog out
     - Detector output, read differentially with a DC voltmeter. Each pin drives up to 10 Mohm and 20 pF.
   * - ``clk``
     - logic in
     - Controller clock, up to 50 MHz in normal mode, the tester clock in test mode.
   * - ``rst_n``
     - logic in
     - Active-low reset, asynchronous assert, release synchronised to ``clk``.
   * - ``test_en``
     - logic in
     - High selects the test walk.
   * - ``step[1:0]``
     - logic in
     - Gain step code, asynchronous to ``clk``.
   * - ``step_now[1:0]``
     - logic out
     - Code of the step that is made.

Gain steps
----------

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - Active input device
     - Feedback
     - Gain at 500 MHz, tt
   * - High gain
     - 0
     - M1, through its own coupling capacitor
     - RF_hg
     - 15.9 dB
   * - 9 dB
     - 1
     - M2, through the 9 dB divider
     - RF_9
     - 9.1 dB below high gain
   * - 18 dB
     - 2
     - M3, through the 18 dB divider
     - RF_18
     - 17.6 dB below high gain
   * - Bypass
     - 3
     - none, every bias off
     - none
     - -3.5 dB

Gain is the voltage across the mixer-input load relative to the available source voltage. The gains in this table are read at 502 MHz, the grid point nearest 500 MHz, from the curves of ``make curves`` at tt on commit f21cf32, with the core extracted and the other blocks on their schematics.

Operating modes
---------------

In normal mode ``clk`` runs freely and the macro takes the step given on ``step[1:0]``. A new code is accepted only when its synchronised value is the same on two successive clocks, so a skew between the two bits never makes a step that was not asked for. Every change is break-before-make: the controller drops every line of the old step for one clock, while a holding device keeps the core's load current on, then makes the new step. After each make a settling window of about 350 ns at tt (up to 840 ns at ss_cold) lets the new input device's gate reach its bias, so allow 1 us after a step change before relying on the gain.

Bypass turns every bias off. The macro then draws only leakage (7.6 uA in the walk at tt after test mode is left, core extracted, ``signoff sim`` on commit d571e51), and the signal reaches ``out`` through a passive attenuator. Leaving bypass is a second start-up of the bias, which the start-up bench covers.

Reset (``rst_n`` low) holds the break with the bias off.

Test mode
---------

Test mode lets a tester read the gain of every step from ``detp`` minus ``detn``. Drive ``test_en`` high and release ``rst_n`` with ``clk`` low. Each ``clk`` pulse breaks on its rising edge and makes the next step on its falling edge, and every reading is taken while ``clk`` is low.

.. list-table::
   :header-rows: 1

   * - Pulse after reset
     - Made on the falling edge
     - Tone at 500 MHz
   * - 1
     - nothing (releases the controller)
     -
   * - 2
     - high gain, and the bias starts
     - off, then -30 dBm
   * - 3
     - 9 dB step
     - off, then -30 dBm
   * - 4
     - 18 dB step
     - off, then -12 dBm
   * - 5
     - bypass
     - off, then -12 dBm
   * - 6
     - high gain
     -

Allow about 1 us after pulse 2 for the bias to start, and 400 ns after every later pulse before the no-signal reading. In each step, subtract the no-signal reading from the tone reading and read the difference through the typical transfer curve (data/detector_curve.tsv, plotted below) to get the peak amplitude on ``out``, and so the step's gain. On slow, cold parts the derived gain can be more than 1.5 dB from the step's gain in high gain and in the 18 dB step. The tester procedure in tester/ gives each step's expected reading, its limits and the supply-current window that catches a dead input device. Leave test mode in bypass with ``step[1:0]`` at 11.

Electrical characteristics
--------------------------

The table gives every row of the specification at the four sign-off corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low). A row with mismatch samples gives the range over its 20 samples. The detector's mismatch samples are run at tt only, and the detector row fails over mismatch at ss_cold. The 18 dB step at ff_cold fails on some mismatch samples other than those in the table. The margin is the least distance from the limit over every corner and sample. In the netlist column, "schematic" is the label that the sign-off gives a run in which any block is a schematic. In every bench of the macro, the core (lna_core, with its switches, bank and dividers) is its capacitance-only extraction and the bias, buffer and detector are schematics. The model row compares the Verilog-A model with that same netlist. The logic rows come from the RTL bench and the routed controller.

.. results begin

.. Generated by tclsh tools/datasheet.tcl from the figures of .ci/run on a clean clone of commit 5aff346 (signoff run signoff/kohstep.toml). Do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Least margin
     - Netlist
   * - hg_gain
     - at least 12.0 dB
     - 15.03
     - 14.69
     - 14.63
     - 13.77
     - 1.773
     - schematic
   * - hg_nf
     - at most 4.0 dB
     - 3.379
     - 3.994
     - 3.075
     - 3.091
     - 0.00551
     - schematic
   * - s11
     - at most -7.0 dB
     - -9.466
     - -7.731
     - -8.06
     - -10.65
     - 0.7309
     - schematic
   * - step9
     - at least 8.0, at most 10.0 dB
     - 9.086 to 9.23
     - 9.035 to 9.122
     - 9.15 to 9.295
     - 9.393 to 9.578
     - 0.4221
     - schematic
   * - step18
     - at least 17.0, at most 19.0 dB
     - 17.53 to 17.93
     - 17.29 to 17.46
     - 17.81 to 18.14
     - 18.4 to 18.99
     - 0.0089
     - schematic
   * - bypass_min
     - at least -6.0 dB
     - -4.7
     - -5.112
     - -4.965
     - -4.392
     - 0.8877
     - schematic
   * - bypass_max
     - at most 0.0 dB
     - -2.867
     - -3.016
     - -2.97
     - -2.815
     - 2.815
     - schematic
   * - hg_iip3
     - at least -12.0 dBm
     - 1.131
     - -6.87
     - -2.715
     - 3.659
     - 5.13
     - schematic
   * - power
     - at most 30.0 mW
     - 26.7
     - 
     - 
     - 
     - 3.299
     - schematic
   * - detector
     - at most 1.5 dB
     - 0.212
     - 0.841
     - 0.914
     - 1.126
     - 0.374
     - schematic
   * - detector_mismatch
     - at most 1.5 dB
     - 0.126 to 0.64
     - 
     - 
     - 
     - 0.86
     - schematic
   * - function_tt
     - at least 4 steps
     - 4
     - 
     - 
     - 
     - 0
     - schematic
   * - function
     - at least 4 steps
     - 4
     - 4
     - 4
     - 4
     - 0
     - schematic
   * - stability_k
     - at least 1.0 
     - 1.294
     - 1.244
     - 1.273
     - 1.309
     - 0.2438
     - schematic
   * - stability_delta
     - at most 1.0 
     - 0.7892
     - 0.8007
     - 0.7941
     - 0.7735
     - 0.1993
     - schematic
   * - startup
     - at least 2.0 mA
     - 14.83
     - 13.34
     - 9.761
     - 15.63
     - 7.761
     - schematic
   * - model
     - at most 0.5 dB
     - 0.1024
     - 0.1253
     - 0.115
     - 0.0874
     - 0.3747
     - schematic
   * - logic_bench
     - at most 0 
     - 0
     - 
     - 
     - 
     - 0
     - configured
   * - flow_routed
     - at most 0 
     - 0
     - 
     - 
     - 
     - 0
     - configured
   * - flow_slack_slow
     - at least 0.0 ns
     - 0.239
     - 
     - 
     - 
     - 0.239
     - configured
   * - flow_slack_fast
     - at least 0.0 ns
     - 0.161
     - 
     - 
     - 
     - 0.161
     - configured
   * - s11_stretch (stretch)
     - at most -10.0 dB
     - -9.466
     - -7.731
     - -8.06
     - -10.65
     - -2.269
     - schematic
   * - m18_iip3_stretch (stretch)
     - at least 0.0 dBm
     - 12.18
     - 9.51
     - 9.801
     - 11.77
     - 9.51
     - schematic

.. results end

Stretch rows are printed and gate nothing.

Curves
------

The curves are made by ``make curves`` at tt, with the core extracted and the other blocks on their schematics.

.. figure:: gain.png

   Gain of every step. The band is shaded.

.. figure:: s11.png

   Input match of every step.

.. figure:: nf.png

   High-gain noise figure. The specification's limit of 4.0 dB applies at 500 MHz.

.. figure:: detector.png

   Typical detector transfer curve, from ``make detector-curve`` on the detector schematic biased from the bias block at tt.

Layout
------

The core is 394 by 639 um, drawn by layout/lna_core.tcl from the PDK's device generators, with the feedback bank and both dividers in common centroid. The bias, buffer, detector and controller are not drawn yet.

.. figure:: lna_core_layout.png

   The drawn core.

Integration
-----------

- Bond ``rfin`` through the package as the benches do (ESD 150 fF and pad 100 fF on die, then 0.3 pF, 2 nH and 0.25 pF). The match was designed with that network in place.
- Load ``out`` with the mixer input only. The benches add 50 fF of wiring, and every added femtofarad costs gain at 850 MHz.
- The macro draws 14.8 mA at tt in high gain (26.7 mW, the start-up bench in the .ci/run on 5aff346, core extracted). The core holds 3.6 pF of supply decoupling behind 25 ohm, which damps the 1 nH supply bond wire's ringing near 4 GHz. Decouple the supply off chip as well, and add no large undamped capacitance on chip, because an on-chip 40 pF capacitor resonated with the bond wires near 890 MHz and lowered the stability factor.
- The Verilog-A model (model/) carries gain versus frequency, noise figure, IIP3 and input impedance of every step for system simulation.
