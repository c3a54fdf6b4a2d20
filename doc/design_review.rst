Design review
=============

The plan was reviewed before design work, and the first landed circuits were
reviewed again with operating points and short transients. Each finding below
gives the failing case, its severity, the fix now in the design (or the reason
there is none yet) and the run that covers it. Figures named here come from
``signoff sim signoff/kohstep.toml BENCH --corner CORNER``, with the core
extracted from its layout and the other blocks on their schematics, unless a
row says otherwise. Items still open stand in ``signoff/pending``.

Findings against the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Core current set by VDD over the load resistor, so gm times RL and the
       18 dB step drift over corners
     - breaks step18
     - PMOS load mirrored from the constant-gm reference, RL returned to vrl
       (40 pF, no DC path)
     - ``ac`` step rows, met at every corner on the sign-off's 20 samples
       each, extracted; step18 fails at ff_cold on other samples (W8)
   * - R2
     - The bench's 1 uF load coupling never charges in a transient
     - breaks power and function
     - every bench couples the 200 ohm through 50 pF
     - ``walk`` and ``startup``
   * - R3
     - The 18 dB step judged at -12 dBm, where it compresses
     - breaks function
     - ``steps_met`` uses the -30 dBm segment of every step
     - ``walk`` and the tests of ``benches/walk_post.tcl``
   * - R4
     - A one-cycle break on the tester clock hides every step
     - breaks test mode
     - the rising edge breaks and advances, the falling edge makes
     - ``walk`` (controller in d_cosim on the macro), ``make ctrl-walk``,
       ``make rtl-check``
   * - R5
     - Headroom judged at ss_cold alone
     - eats the IIP3 margin
     - ``ac`` prints the drain-source voltage of the active input device, the
       cascode and the PMOS load in each amplifying step
     - ``ac`` at every corner, and ``make margins`` for the margins against
       Vdsat (outside CI)
   * - R6
     - The detector held its peak on the 20 pF tester pin
     - breaks the detector rows
     - peak held on internal 0.3 pF nodes, pins driven by matched followers
     - ``walk`` (``detector`` row)
   * - R7
     - The input-resistance window left no S11 margin
     - eats the S11 margin
     - antenna node at 0 V DC, M1 on its own 20 pF coupling capacitor
     - ``ac``; S11 is met at every corner with the core extracted, without
       the planned margin (pending, with L8)
   * - R8
     - The 9 dB step's reading lay in the detector's square-law region
     - eats the detector margin
     - gain stage of about 4.5 ahead of the detector
     - ``walk`` at the four corners with the core extracted, and 20
       mismatch samples at tt (.ci/run on a4c9d5e, detector error at most
       1.16 dB)
   * - R9
     - A dead 18 dB device passed the test-mode check
     - production test unsound
     - planted fault ``tests/faults/dead_m18.patch`` is caught by the ``s11``
       row (S11 -4.5 dB at tt with the fault), and ``walk`` prints each
       step's supply current
     - ``signoff run`` fault list, and the tester procedure
       (tester/kohstep_tester.tcl), which holds each step's supply current
       to a window. With the fault's core part on the schematic the walk at
       tt reads the 18 dB step about 10 dB low at 6.6 mA, and the procedure
       fails it on both (``tests/meas/tester.test``)
   * - R10
     - Every break parked core_out at VDD and kicked the detector
     - breaks the detector rows
     - the load stays on and a holding device carries its current through
       the break (see L1)
     - ``walk`` prints each step's settling time and the largest excursion
       beyond the rails
   * - R11
     - Synchronising the step bits one by one made steps nobody asked for
     - breaks mode changes
     - a new code is accepted only when it is the same on two clocks, and
       only after three normal-mode clocks
     - ``make rtl-check`` (skewed step bits)

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The feedback bank at core_out's DC level leaves its switches undriven
       at ss_cold and keeps M1 on
     - breaks every step at ss_cold
     - bank DC-blocked by Cfb, antenna node and switches at 0 V, M1 on its own
       coupling capacitor, every gate switched to vb or to ground
     - ``ac`` and ``walk`` at the four corners with the core extracted
       (.ci/run on a4c9d5e, every step met)
   * - 2
     - Start-up tested only with the bias enabled after the ramp
     - the bias can stay off
     - the start-up leg senses the NMOS gate and needs no enable edge, and
       ``startup`` ramps VDD with bias_en following it at 1 us and 1 ms
     - ``startup``, 12.7 mA at both ramps at tt. At tt the ramp starts the
       loop through leakage before the leg acts. With the leg removed the
       bypass to high-gain change failed (0.16 uA), so that event is the one
       that exercises it.
   * - 3
     - The first tester pulse that makes high gain after reset was undefined
     - the tester applies the wrong limits
     - the falling edge of pulse 2 after reset release makes high gain, and
       each later pulse makes the next step
     - ``make ctrl-walk``, ``make rtl-check`` (the tester's pulse sequence
       at the walk's timing) and ``walk``, whose readings the tester
       procedure judges in every run

Faults found in the first circuits
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A step change left the core unbiased for about a microsecond (gates
       behind 20 kohm on 20 pF, load cut in the break)
     - breaks detector and function rows
     - gate bias from one divider on core_out (vb), M1's gate emptied by a
       800 ohm switch in the break, a settling window that shorts the gate
       resistors after each make, and a holding device that carries the load
       current through the break
     - ``walk``: settling times and rail excursion are printed for each step
   * - L2
     - Leaving test mode without a new step code left the bias and detector
       on
     - breaks bypass with every bias off
     - in normal mode the enables follow the made step on every clock
     - ``make rtl-check`` and ``make ctrl-walk`` (leaving test mode in bypass
       and in high gain); ``startup`` shows 46 nA in bypass with the enables
       low
   * - L3
     - Waveforms committed to the repository
     - breaks the repository rule
     - the raw-file tests make both files from ``tests/cases/divider.sp`` at
       test time
     - ``make test``
   * - L4
     - The constant-gm reference lost its current at ss_cold (3.9 mA)
     - breaks gain, S11 and the steps
     - long PMOS mirror (48/1 um), both sides of the beta multiplier cascoded
       from vcas so DIBL does not move K, and wide long units (64/0.5 um) so
       mismatch does not spread the current; M1 carries 5.4 to 9.3 mA over
       the corners (``make margins``)
     - ``ac``, ``noise`` and ``startup`` at every corner, extracted;
       ``benches/blocks/bias.sp`` for the block
   * - L5
     - The step devices did not run at M1's current density
     - breaks step9 and step18
     - M1, M2 and M3 are all 600/0.15 um; the larger dividers are switched in
       only in their own step
     - ``ac`` step rows with 20 samples at every corner, extracted
   * - L6
     - The load was not RL (PMOS output resistance of about 148 ohm)
     - breaks the gm times RL premise
     - PMOS load 1080/0.45 um (about 830 ohm) and M1 at about 0.55 V of Vds,
       so the cascoded input no longer collapses at ff_cold; a PMOS cascode
       does not fit above core_out at 1.62 V
     - ``ac`` step rows at every corner, extracted
   * - L7
     - No saturation margin printed
     - unsound check
     - ``make margins`` prints the least Vds minus Vdsat of the signal path
       for every step at every corner, with M1's gm and current
     - ``make margins`` (outside CI, table in the README)
   * - L8
     - S11 without margin (-7.14 dB)
     - eats the S11 margin
     - the idle dividers are switched off the antenna node and the bank was
       retuned; the worst S11 is -7.7 dB at ss_hot with the core extracted
       (-7.8 dB before the gate-bias change), three attempts in
       doc/attempts.md,
       short of the planned 2 dB
     - ``ac`` at every corner, extracted; the margin stays open

Review of the changed core
--------------------------

The changed core (equal input devices, switched dividers, the longer PMOS
load, 465 kohm divider gate resistors and the unit feedback bank) was
reviewed against the specification alone, by hand and with short
simulations of a core built from its description. The figures in the
failing cases are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 18 dB step moves about 1.8 times as fast as gm, so a gm that
       drifts with the corner takes step18 out of its window (16.2 dB at
       ff, -40 C with a fixed current)
     - breaks step18
     - the reference now holds the core's gm times RL within a few percent
       over the corners, and its units are large enough for mismatch;
       step18 spans 17.2 to 18.5 dB over the four corners and 20 samples
       each, extracted
     - ``ac`` step rows; the 0.3 dB aim inside the window is missed at
       ss_hot (0.17 dB)
   * - C2
     - Every excess noise source scales with temperature, so 3.6 dB at tt
       becomes 4.05 dB at 85 C
     - breaks hg_nf
     - feedback resistor raised from 253 to 304 ohm, core current raised,
       input damping halved; 3.91 dB at ss_hot, extracted
     - ``noise`` at every corner; the 0.5 dB aim is missed
   * - C3
     - The 18 dB branch's switch resistance moves step18 by 0.135 dB per ohm
     - breaks step18 over corners
     - not changed; the 60 um switch is inside the measured corner spread
     - ``ac`` step rows at every corner
   * - C4
     - A stiff vb divider is needed for a make to settle within the window
     - breaks the walk
     - already handled: vb comes from 700 ohm and 5.5 kohm
     - ``walk`` settling times
   * - C5
     - The 465 kohm resistors move the negative input resistance of the
       self-bias loop to 2 to 3 MHz
     - low, K is required from 10 MHz
     - not changed
     - ``stab`` from 10 MHz; none below
   * - C6
     - A pfet of w=1080 and nf=216 was refused by the review's own deck
     - low
     - wrong for this netlist: ngspice bins the kit device by its finger
       width, and every bench runs it
     - every bench
   * - C7
     - The capacitor area is about 51,500 um2 against a budget of 40,000
     - budget
     - accepted; the drawn core is 390 by 623 um
     - ``make layout``

Review of the changed gate-bias network
---------------------------------------

The gate-bias network changed after the corners were closed: each gate
resistor now hangs on vb directly, an idle gate is grounded at the gate, and
each window switch opens only in its own step and is five times wider. The
change was reviewed against the specification and the architecture by a
reviewer with no part in it, with short simulations of its own (schematic
and extracted, ac, stab and walk). The figures in the failing cases are the
review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - An idle gate resistor runs from vb to its grounded gate. M1's
       46 kohm carried 15 to 17 uA, core_out sat 14 mV higher in the 9 and
       18 dB steps, and the PMOS load's margin fell to 84 mV at ss_hot
     - budget
     - Rg1 raised to 150 kohm and vb's tap to 0.90; least margin 105 mV at
       ss_hot. A switched ballast that loads vb equally in every step was
       not added
     - ``make margins``
   * - D2
     - While a window is open its wide switch joins vb, which carries 0.89
       of core_out's signal, to the gate. With the window held on,
       high-gain gain fell 1.45 dB at tt. The window ends 361 ns after the
       make at tt but 841 ns at ss_cold, so there it covers the readings
     - low, no row missed
     - not changed; the gains read in the walk at ss_cold match the ac
       bench within 0.01 dB, because the switch barely conducts there. A
       window timed from the reference current, or by the controller's
       clock, would end it before the readings at every corner
     - ``walk`` at every corner
   * - D3
     - When the window closes the wide switch kicks the gate by up to
       8.7 mV (tt, high gain), which lands in the no-signal segment at
       ss_hot and ff_cold
     - budget
     - not changed; the detector row is met at every corner on the
       sign-off's runs with the readings as they are, and fails over
       mismatch at ss_cold (W8)
     - ``walk``; its settling figures stop at the start of the no-signal
       segment
   * - D4
     - The wider switches add 0.03 to 0.10 dB of high-gain gain loss and
       up to 0.04 dB of S11
     - none
     - none; the S11 margin stays open (review-L8)
     - ``ac``
   * - D5
     - Leakage of the off switches at ss_hot: 6 pA through 465 kohm
     - none
     - none
     - ``ac`` at ss_hot and ff_cold
   * - D6
     - Glitches of the per-step window logic at a make or a break
     - none
     - none; the window is always high before the make, and each idle
       step's window line stayed under 0.06 V in the walk
     - ``walk``
   * - D7
     - Reset and bypass: every gate, vb and core_out at a few uV or less
     - none
     - none
     - ``ac`` bypass rows
   * - D8
     - The follower's gate goes 0.48 V above the supply at the first make
       at tt (schematic), against the 0.3 V aimed for
     - low
     - not changed; listed with the aims that are missed
     - ``walk`` prints rail_excess_v
   * - D9
     - At ss_cold the 18 dB step's core_out is not within 10 mV at the
       start of the no-signal segment
     - low
     - not changed; the detector error there is 0.76 dB
     - ``walk`` at ss_cold
   * - D10
     - With the window held on, high gain's K is negative at 10 MHz, as it
       was with the old network; the divider steps improved
     - none
     - none; the window is open only after a make
     - ``stab``

Review of the closed corners and the drawn core
-----------------------------------------------

The landing that closed the lock's four corners and drew the core was
reviewed on its extracted core at combinations of process, supply,
temperature and passives that the four corners never pair, with the
project's own benches through ``signoff sim``. The failing cases give the
review's figures. The fix column gives the state on commit f21cf32, with
figures from ``make sweep`` (doc/sweep.txt) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The load-reference sink sits at its triode edge at 1.62 V, so M1's
       current moves 27 to 29% between 1.62 and 1.98 V while the
       reference moves 7%. step18 leaves its window and the walk counts
       three steps at ss, -40 C, 1.62 V, low passives
     - breaks step18 and function in range
     - open. At 1.62 V the load diode holds the sink's pin 0.07 to 0.19 V
       above ground (pfet_01v8 threshold 1.12 V at ss, -40 C), so no sink
       holds its current. Three attempts in doc/attempts.md; the spread is +19.1 to
       +47.6% on 65de180 (bias-supply)
     - ``make margins`` (supply spread)
   * - K2
     - vcas follows the supply while core_out follows M1's Vgs, so M4 is
       in triode at ff, 85 C, 1.98 V
     - breaks hg_nf, eats gain margin
     - fixed. vcas is an M4 replica's Vgs above an M1 replica held at 1.45
       times its Vgs, so it follows the level that the self-bias loop gives
       core_out. The input devices keep 170 mV and M4 426 mV or more at all 44 corners
       (65de180). High-gain gain is 12.86 dB at ff_lv_hot_low, under the 13 dB
       aimed for (sweep-hg-gain)
     - ``make margins``, ``make sweep``
   * - K3
     - M1's gate resistance (about 5.7 ohm) is in neither the kit model
       nor the extraction. With it, NF reads 4.27 dB at ss_hot
     - breaks hg_nf
     - open, for the redraw of the core (review-K3)
     - none yet
   * - K4
     - NF has no margin at 85 C. 4.01 dB at ff, 85 C, 1.62 V, high
       passives
     - breaks hg_nf in range
     - open, for the redraw. NF reaches 4.10 dB at ff_lv_hot_low, 4.05 dB
       at sf_lv_hot_low and 4.01 dB at ff_lv_hot_high (sweep-nf)
     - ``noise`` in ``make sweep``
   * - K5
     - stab's 20-point grid hides a dip of K to 0.997 near 4.1 GHz
     - breaks stability_k in range
     - fixed. stab refines a 100-point grid with 41 points around each
       step's least K, which came within 0.0003 of a 2000-point grid on
       commit 382d1dd. The dip was the
       1 nH supply wire ringing with the core's supply capacitance, and a
       25 ohm, 3.6 pF decoupler in the core damps it. K is 1.241 or more
       at all 40 combinations
     - ``stab`` in ``signoff run`` and ``make sweep``
   * - K6
     - The detector's conversion scales with kT/q and with an unset gm,
       and its error reaches 2.45 dB outside the lock's corners
     - breaks the detector row in range
     - open, for the detector's repair. The walk reads 2.46 dB at
       ss_lv_cold_low (sweep-detector)
     - ``walk`` and the detector deck in ``make sweep``
   * - K7
     - The crossings ran the schematic and judged limits in the project's
       own script
     - unsound check
     - fixed. ``make sweep`` runs the extracted core through ``signoff
       sim tools/kohstep_sweep.toml`` and records what signoff judges.
       tools/crossings.tcl is removed
     - ``make sweep``
   * - K8
     - The one-column floorplan costs 2.6 dB of gain and 2.5 dB of S11
       against the schematic at ss_hot
     - eats gain, NF and S11 margins
     - open, for the redraw of the core (review-K8, review-L8)
     - ``ac`` and ``noise``, schematic against extracted

The same review found the self-bias loop, broken at vb, at 31 to 71 deg of
phase margin. The gate resistors were made three and two times larger, and
the loop is now closed by the vrl replica (W3 below).

Review of the whole-range work
------------------------------

The landing that added the whole-range sweep, the supply decoupler and the
larger gate resistors was reviewed on its netlists, sweep and attempts, and
with short runs at combinations that the specification allows. The fix
column gives the state on commit 65de180, with figures from ``make sweep``
(doc/sweep.txt, core extracted) and ``make margins`` (doc/margins.txt,
schematic) on that commit unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The tester's windows are absolute and widened by the detector's
       whole allowance, so it passes parts whose steps are out of
       specification
     - production test passes bad parts
     - open, for the tester's repair (review-W1)
     - none yet
   * - W2
     - step18 spans 16.62 to 19.67 dB over the sweep. It follows M1's gm
       times the poly resistance, the 18 dB divider's ratio against M3's
       gate capacitance and the PMOS load's output resistance, and the bias
       holds none of them
     - breaks step18 in range
     - open. A constant-gm reference of M1 replicas, a MOS part in the
       dividers and a cascoded load each moved one cause and gave back S11,
       NF or gain at the lock's corners (doc/attempts.md). step18 reads
       16.70 to 19.80 dB, and gm times a bank unit -25.3 to +14.0% of its
       tt value (sweep-step18, bias-gm-r, review-W2-load)
     - ``make sweep``, ``make margins``
   * - W3
     - The self-bias loop has 38.2 deg at ss_cold and 36.9 deg at ss, -40 C,
       1.98 V, high passives, because core_out's DC resistance (about
       1.6 kohm, vrl floating) puts a second pole near 1 MHz
     - the loop rings at -40 C
     - fixed. A 1/24 replica of the load and input stack holds vrl at
       core_out's DC level through about 200 ohm. The least margin is 77.8
       deg at the lock's corners (signoff sim loop) and 76.6 deg over the
       40 combinations, at ss_hv_cold_high
     - ``loop`` in ``signoff run`` and ``make sweep``
   * - W4
     - The sweep walks only the step-margin combinations, so its worst loop
       and detector cases are never walked
     - hides walk failures
     - fixed. The sweep also walks the least loop margin, the worst NF and
       the largest detector block error (tools/walks.tcl). At 65de180 the
       walk counts 4 steps at ss_hv_cold_high and 3 at the other 8 walked
       combinations, and its detector error reaches 2.57 dB, which is
       recorded and left for the detector's repair (sweep-step18,
       sweep-detector)
     - ``make sweep``, tests/meas/walks.test
   * - W5
     - The model's IIP3 is off by up to 3 dB
     - model records wrong
     - open, for the model's repair (review-W5)
     - none yet
   * - W6
     - Hand-written numerics and a home-made job queue
     - upkeep
     - open, for the model's repair (review-W6)
     - none yet
   * - W7
     - The recorded supply-proof mirror rests on a low-threshold PMOS, which
       is not one of the specification's four devices
     - an attempt that could not land
     - fixed in the record. doc/attempts.md says that the attempt cannot
       land, and every bias since uses the four devices only
     - doc/attempts.md
   * - W8
     - Over mismatch the detector row fails at ss_cold in high gain and
       the 18 dB step (schematic), and step18 fails at ff_cold on samples
       other than the sign-off's
     - breaks two rows
     - open (detector-mismatch, sweep-step18)
     - none in CI

