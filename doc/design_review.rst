Design review
=============

This table follows the findings of the plan's design review (Design review of the architecture, findings 1 to 10), the cases of the second review of the plan, and the findings of the plan's three later reviews, Review of the word-line level change (findings 11 to 15), Review of the read clamp and the separate edges (findings 16 to 20) and Review of the read rail and the ranking by area (findings 21 to 24), and one later finding on the cell's operating conditions (finding 25). For each it gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. A covering part that is not built yet is named, and ``signoff/pending`` holds it under the key given. The later reviews did not grade their findings, so the severity of findings 11 to 25 is the project's own reading of each failing case.

The search run that wrote ``design/sizes.tcl`` (study, Search) and the clean-clone CI run of the chosen cell cover parts of findings 2, 6, 9, 10, 11, 12, 13, 15, 17 and 20 and of the second review's case 5. Findings 14, 16 and 19 are covered by the project rows ``hold_mismatch``, ``hold_access`` and ``disturb_mismatch`` on the extracted cell. Each row says what covers it and what stays open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The leakage solver places the stored-1 node millivolts low where the on pMOS's drain current changes sign within microvolts of ``vdda``, and the stored-0 voltage comes out tens of millivolts high.
     - high
     - Dense drain points near the source, linear interpolation across a sign change or a zero, and the stored-1 node compared with ngspice.
     - The project row ``solver_agree`` on the extracted cell at all 45 conditions, which prints the stored-1 error beside the stored-0 one (study, Solver against the extracted cell). The tables add points 1 uV to 10 mV from each source, and the solver takes the array current from the latch devices' drain and gate currents, because the on pMOS's source current keeps its sign within a microvolt of ``vdda`` and is linear there (study, Leakage tables). What is still not compared stands under ``bonsize:agreement``.
   * - 2
     - The ``vneg`` window that meets hold at SF, 0 C and 1.32 V and halves the array current at TT is a few millivolts wide.
     - high
     - The search bisects each edge of the window to 1 mV and drops every cell whose window leaves less than 10 mV on either side of its middle, for the rail's own error. It then ranks by drawn area. The chosen cell meets hold, the standby ratio and both four-sigma rows from -24 mV to -44 mV, and ``vneg`` sits in the middle at -34 mV (study, Search by area).
     - The search run that wrote ``design/sizes.tcl``, and the ``hold`` row on the extracted cell at every corner and condition. The ``standby`` row waits for the macro (``sram4t:spec:standby``). Hold and standby at the ends of the tolerance stand under ``study:vneg_tolerance``.
   * - 3
     - The standby ratio taken from the whole macro's ``vdd`` current counts periphery leakage.
     - high
     - The array has its own supply pin ``vdda``. ``bitcell4t`` brings its pMOS sources and n-well out on ``vdda``.
     - The ``standby`` bench, which comes with the macro (``sram4t:spec:standby``).
   * - 4
     - A diode-connected sink holds the bitlines at 0.36 V to 0.63 V and costs most of the read margin.
     - high
     - A bitline budget of 0.1 V, since cut to 20 mV by finding 16. The ``snm`` and ``disturb`` benches hold the bitlines at 20 mV from ideal sources until the sense amplifier exists.
     - Not built yet. The sense amplifier and its input-level bench are pending under ``cells:senseamp``.
   * - 5
     - A tapless cell fails leaf LVS and its hold bench floats the wells.
     - high
     - ``bitcell4t`` draws its own n-well tie on ``vdda`` and substrate tie on ``vss`` on its edges.
     - ``drc``, ``lvs`` and ``pex`` of ``bitcell4t`` in the whole sign-off run.
   * - 6
     - A long access gate couples its channel charge onto the stored-0 node on the word line's rising edge and loses the data in one read.
     - high
     - The ``disturb`` bench and the project's ``read_disturb`` row. The read edge is 2 ns from an ideal source up to ``vread`` plus its tolerance, and the search simulates read disturb and the device voltage in its second and third passes.
     - The ``read_disturb`` row on the extracted cell at every corner and condition, and the search's third pass, in which the chosen cell kept 0.540 V at the four-sigma point with both models (study, Search). The driver's edge is pending under ``cells:wldriver`` and the device-voltage row under ``bonsize:device_voltage``.
   * - 7
     - Nine pattern runs of the extracted macro do not fit the CI budget.
     - high
     - The locked pattern row runs at ``tt``, ``ss`` and ``ff`` on the whole array with the shortest legal cycle.
     - Not built yet (``sram4t:spec:pattern``).
   * - 8
     - ``men`` used without a latch cuts a word-line pulse short or starts an access while ``clk`` is high.
     - medium
     - A clock-gating latch for ``men``, transparent while ``clk`` is low.
     - Not built yet (``cells:clkgate`` and ``sram4t:spec:pattern``).
   * - 9
     - The double-width fault asks for a width outside the drawable range, and the crashed build counts as no catch.
     - medium
     - ``bitcell4t`` draws access widths up to 6.0 um in one or two fingers, and the search refuses a grid whose largest access width the cell cannot draw twice over.
     - The test ``fault-double-width-builds`` builds the patched copy, the test ``grid-double`` refuses a grid of 3.05 um, and the whole sign-off run plants the fault on the chosen 1.2 um access device.
   * - 10
     - The 4T area row is likely out of reach with long access gates.
     - medium
     - Measured, and the row is missed. ``bitcell6t`` is drawn and signed off. The search by area over a grid with folded access gates chose a cell whose bounding box is 1.66 times the 6T's, 17.64 um2 against 10.61 um2, against at most 0.8 (2.09 for the first search's cell). A 4T within 0.8 needs an access gate of at most 0.18 um2, and such a cell loses its state at SF by the solver (study, 4T against 6T). Added storage-node capacitance is not in the search's grid, since ``bitcell4t`` does not draw it yet.
     - The ``area_4t`` and ``area_6t`` stretch rows and the goal ``area_ratio_4t_6t`` on every sign-off run. The miss and the untried routes stand under ``study:area_4t``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Finding and fix
     - Covered by
   * - 1
     - A checkerboard pattern passes a macro whose decoder ignores three address bits, or whose data columns are crossed.
     - The case holds for the plan. The pattern bench will give every word its own value with all columns differing, write all 16 words before reading any, then repeat with the complements.
     - Not built yet (``sram4t:spec:pattern``).
   * - 2
     - No bench reads a cell that has settled in standby, where the stored-0 node starts high.
     - The case holds. The ``disturb`` bench reads two cells from the written state and two from the standby operating point. With 0.3 ns word-line edges the chosen cell kept its data from the written state at SF, 85 C and 1.2 V but not from standby (study, Word-line edge). The access bench will read from settled standby too.
     - The ``read_disturb`` row. The access read is pending under ``sram4t:spec:access``.
   * - 3
     - No bench tests the sense amplifier's offset, so a read with almost no signal passes.
     - The case holds for the plan. The sense amplifier will have its own row with mismatch samples at every corner, fed the cell's read current and required to resolve both data values by ``saen``.
     - Not built yet (``cells:senseamp``).
   * - 4
     - No bench measures the macro's word-line pulse against its 1.0 ns minimum.
     - The case holds for the plan. A project row will measure the pulse of the extracted pulse generator, decoder and loaded driver at every corner and condition, at least 1.0 ns, together with the word-line edge of at least 0.4 ns that finding 6 requires.
     - Not built yet (``cells:pulsegen`` and ``cells:wldriver``).
   * - 5
     - The sizes are fixed on nominal hold, without mismatch or bitline duty.
     - The case held for the first cell, whose 40 mismatch samples at SF, 0 C and 1.32 V put 31 stored-0 nodes above 0.6 V and lost 4 states (study, Hold with mismatch). The search judges every candidate on hold and ``hold_access`` at the four-sigma point, ``hold_access`` with the bitline at 20 mV for 20% of the cycle and at ``vdd`` for the 15% write share, and confirms the best with 40 samples.
     - The search run that wrote ``design/sizes.tcl``. The chosen cell holds 0.207 V at four sigma and 0.315 V at four sigma with the column in use, and all 40 samples hold (study, Search). On the extracted cell the project rows ``hold_mismatch`` and ``hold_access`` give 0.207 V and 0.339 V (study, Hold and read disturb under mismatch).

Review of the word-line level change
------------------------------------

This review and the next apply to a plan that lowers the word line's high level in reads. The read benches first raised the word line through a schematic stand-in of the driver's pull-up and clamp, and since the plan took the read level from the rail ``vread`` (finding 24) they raise it from an ideal source to ``vread`` plus its tolerance, with bitlines at 20 mV. The search runs its schematics with both models. The driver itself and the project rows on ``rfmode=1`` are not built, so several rows below stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With the word line at 0.65 of ``vdd``, a cell with a 0.22/0.40 um latch and a 0.50/3.0 um access device was expected to write in more than 1 ns, or not at all, at SF, 0 C and 1.08 V. A check run wrote in 0.66 ns there and in 0.73 ns at SF, 85 C, so the case does not fail, but the lowered level moves the slowest write from SS, 85 C to SF, 85 C.
     - low
     - The word line is lowered in reads only. The driver's clamp is on only during a read, and a write drives the word line to ``vdd``.
     - The ``write0`` and ``write1`` rows on the extracted cell at all 45 conditions, whose bench drives the word line to ``vdd`` from an ideal source with a 1 ns rise. The chosen cell writes in 0.27 ns at SS, 85 C and 1.08 V. The driver's write level in the ``wl_level`` row is open under ``cells:wldriver``.
   * - 12
     - The kit's devices run the quasi-static charge model unless ``rfmode=1`` is set, while the channel transit time of a 2.5 um to 5 um access gate, 0.5 ns to 2 ns, is close to the 0.4 ns edge. In one read at SF, 85 C and 1.2 V the stored-0 node peaked at 2.07 V with the default model and at 1.52 V with ``rfmode=1``.
     - high
     - Every transient figure of the cell and driver benches is also run with ``rfmode=1``, the study records both, and the design keeps the margin of the worse model. Finding 20 makes these runs project rows.
     - The search's second and third passes run every transient with both models. The chosen cell wrote in 0.245 ns and 0.374 ns and reached 1.614 V and 1.616 V of device voltage on its schematic (study, Search). The sign-off still runs the extracted netlists with the default model only, which stays open under ``bonsize:nqs``.
   * - 13
     - A row of 32 access gates of about 1.5 um2 each draws about 0.3 pC within a 0.4 ns edge. From a separate ``vwl`` rail with 1 pF to 3 pF the level would droop by 100 mV to 300 mV and stop a write at the lowered level, and a bench with an ideal ``vwl`` source cannot show it.
     - high
     - At first no separate rail, with the read level set by the driver's pull-up against a clamp nMOS. That level followed ``vdd`` and starved the read current at cold (finding 24), so the plan now takes it from ``vread``, a supply pin in this release, through the driver's pass device. A read draws 0.11 pC to 0.24 pC from ``vread``, and only in reads, which a low-impedance pin supplies.
     - The read benches take the word line from an ideal source at ``vread`` plus its tolerance, and ``read_current`` at ``vread`` less 20 mV (study, Read level). The droop of the real rail through the pass device and the ``wl_level`` row on the extracted driver, loaded by its row, stay open under ``cells:wldriver``.
   * - 14
     - A cell whose stored-0 node reaches 0.6 V at the mean plus three standard deviations leaves a bit above 0.6 V in about 29% of 256-bit macros. A cell that loses its state in 1% of samples passes a 40-sample check two times in three, while 92% of its macros lose a bit.
     - high
     - The ``hold_mismatch`` row is stated at the most likely failing point four sigma from nominal, which keeps about 99% of macros whole. The solver finds the point, the hold bench applies it as threshold shifts from voltage sources in series with the gates, since the kit's device subcircuits fix ``delvto`` at 0, and 40 fixed-seed samples are a second check.
     - The project row ``hold_mismatch`` on the extracted cell at SF, 0 C and 1.32 V, the tightest condition of ``make sigma4``. Its bench applies the solver's four-sigma point as sources in series with the gates of the extracted devices and gives 0.207 V, 0.3 mV from the solver, and the 40 samples all hold at 0.065 V to 0.150 V (study, Hold and read disturb under mismatch). The test ``sigma-bench-hold-solver`` holds the bench within 10 mV of the solver, and ``sigma-bench-sample-lost`` shows that a sample that loses its state prints a figure over the limit. The search finds the point on the sphere (tests ``mismatch-linear`` and ``mismatch-quadratic`` against closed forms).
   * - 15
     - At the old rate of 2.1 s of wall time for each bench run on 2 cores, the 40 to 380 runs that the new rows add take the 2-core CI total from 59 minutes to 60 to 72 minutes, past the 60-minute limit.
     - medium
     - The CI table uses the rate of the first CI run, 220 cell runs in 21 s on 8 cores, about 0.8 core-seconds each. That puts about 800 cell and driver runs at about 10 minutes on 2 cores. Every issue that adds a stage reports its time on 8 cores and its estimate for 2.
     - ``.ci/run`` prints the time of each of its stages at the end of every run. With the four-sigma points, the mismatch rows and two planted faults, the whole run took 7 min 58 s on 8 cores and 14 min 17 s pinned to 2, and 6 min 19 s on 8 cores with the read rail and ``read_current`` (study, CI time). The ``_nqs`` twins, the driver and the macro are not built, so the rest of the 2-core column stays open under ``bonsize:ci_budget``.

Review of the read clamp and the separate edges
-----------------------------------------------

The reviewer checked each finding on the leading probe cell, with a 0.22/0.40 um latch, a 0.60/3.0 um access device and ``vneg`` at -25 mV. The chosen cell in ``design/sizes.tcl`` now comes from the search, with a 1.5/2.0 um access device, a 0.15/0.40 um latch and ``vneg`` at -39 mV.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A read of another word in the same column holds the shared bitline at the input stage's level, and that bitline is the source of the access device on an unselected cell's stored-0 side. At SF, 0 C and 1.32 V the probe cell's stored-0 node sat at 0.42 V with grounded bitlines, at 0.53 V with that bitline at 10 mV and at 0.65 V at 20 mV, and the state was lost at 50 mV. With 0.1 V for 4.8 ns of every 10 ns the node passed 0.6 V after 0.61 ms of back-to-back reads. No row saw it, because every hold bench grounds the bitlines.
     - high
     - A project row ``hold_access`` with its own bench, the column in use at the shortest cycle, nominally and at four sigma, screened by the solver with leakage weighted by the duty of each bitline level. The bitline level and its time in each cycle are budgets derived from that row, starting at 20 mV for at most 2 ns, and the pre-discharge grounds the bitlines as soon as the latch has resolved. The row takes in the write-share study.
     - The project row ``hold_access`` on the extracted cell at SF, 0 C and 1.32 V, nominally and at the solver's four-sigma point, with the bitlines from stand-in sources at 20 mV for 2 ns and at ``vdd`` for 1.5 ns of every 10 ns cycle, stretched with its shares kept. The stored-0 node settles at 0.179 V nominally and 0.339 V at four sigma, and a run at the real cycle lies within a millivolt of the stretched one (study, Column in use). The write share is in the same bench. The search screens every candidate on the same case by the solver, and this decided most geometries without a window. The ``bitline_level`` row stays open under ``cells:senseamp`` and the early return to ground under ``cells:predischarge``.
   * - 17
     - At SS, 85 C and 1.32 V, a cell of the written row that keeps its 0 had its stored-0 node kicked to 2.18 V on a 0.2 ns rise and pulled to -0.81 V on a 0.2 ns fall, which puts 2.13 V across the opposite pMOS gate. A 2 ns fall still gave -0.42 V (1.74 V), and only a 4 ns fall came down to the 1.65 V limit. The plan asked only for fast write edges, so ``device_voltage`` could never be met.
     - high
     - ``wl_edge`` bounds every rising and falling edge of both pulses by ``device_voltage``. The write rise is about 1 ns, which peaked at 1.60 V and wrote in 0.43 ns, or 0.72 ns with ``rfmode=1``, at 85 C and 1.08 V. The falls are slow through the access threshold, and the fall edge and the storage-node capacitance are search variables. The write driver stays on and the pre-discharge off until the word line is below the access threshold, and the driver's selects are held until the word line is down.
     - The write bench rises in 1 ns and falls over ``wl_fall``, with the bitlines held until the word line is down, and every transient bench prints ``device_v``. The fall is a search variable, and 18 of the 48 candidates of pass 2 failed on the device voltage. The chosen 4 ns fall gives 1.614 V on the schematic (study, Search) and 1.606 V on the extracted cell (study, Device voltages). The row stays open under ``bonsize:device_voltage``, ``wl_edge`` under ``cells:wldriver``, and the order at the end of a pulse under ``cells:writedriver`` and ``cells:predischarge``. Storage-node capacitance is not in the search's grid (``study:area_4t``).
   * - 18
     - A row of 32 access gates behind a schematic pull-up and clamp rose in 1.7 ns at FF, 0 C and 1.32 V and in 3.3 ns at SS, 85 C and 1.08 V. The edge was 7.1 times the delay of a ten-inverter chain at FS, 85 C and 1.32 V and 4.9 times at SS, so a fixed ``saen`` delay that covers FS puts the access at SS near 5.9 ns against the 5 ns row. The estimate adds a front end of 0.7 ns and a back end of 0.6 ns to the edge.
     - high
     - ``saen`` starts from a replica of the read path, and the read pull-up is bias-limited so that the read edge spreads by no more than about 1.3 times. The later plan replaces the pull-up by a pass device from ``vread`` whose gate bias holds its overdrive nearly constant (finding 21). ``dclk`` ends after ``saen`` and the latch time, and the plan states an access budget with the real read edge at SS.
     - Open. The ``access`` row at SS with the slowest read edge that ``wl_edge`` allows stands under ``sram4t:spec:access``, the replica path under ``cells:pulsegen``, the biased pass device under ``cells:wldriver``, and ``sense_offset`` at FS, 0 C and 85 C with the real ``saen`` path under ``cells:senseamp``. The clamp's read path left only 0.037 uA at SS, 0 C and 1.08 V. With the word line at ``vread`` the read current is the project row ``read_current`` (study, Read level).
   * - 19
     - No loss in 40 samples is consistent with a loss in up to 7% of reads (95%, one-sided). A cell that fails one read in a thousand passes 40 samples 96% of the time, while 23% of its macros hold a failing bit. The interim benches kept 0.4 ns edges, at which the plan's own probe lost 12 of 40 samples, so the search would have chosen sizes at an edge already ruled out.
     - high
     - ``disturb_mismatch`` is stated at the four-sigma point, from the written state and from settled standby, at the fastest read edge that ``wl_edge`` allows, with 40 samples as a second check. Until the driver exists, the interim benches use 2 ns read edges from an ideal source to ``vread`` plus its tolerance.
     - The project row ``disturb_mismatch`` on the extracted cell at every corner at 1.08 V and at 0 C and 85 C, with the word line raised at the parameter file's 2.0 ns read edge, so that a design change is judged wherever its tightest read lies. Each condition's four-sigma point comes from a search of the same read on the schematic, and every node ends 0.540 V on its own side at all ten points and in all 400 samples (study, Read disturb under mismatch). The planted fault ``fast_read_edge`` sets the edge back to 0.4 ns and is judged at all ten conditions but not caught, since the chosen cell keeps its data even then, with its nodes 0.697 V apart at the four-sigma point of SF, 0 C, and it stays open under ``sram4t:faults:fast_read_edge``. The ``_nqs`` twin stays open under ``bonsize:nqs``, and the edge of the real driver under ``cells:wldriver``.
   * - 20
     - With ``rfmode=1`` a write at SF, 85 C and 1.08 V took 0.52 ns instead of 0.18 ns, and a 0.70/5.0 um access device would take 0.9 ns to 1.5 ns, so it could miss the 1 ns write rows while CI passed on the default model. A run with ``rfmode=1`` costs 1.85 to 2.2 times as much.
     - high
     - The ``_nqs`` twins of ``write0``, ``write1``, ``read_disturb``, ``disturb_mismatch`` and ``device_voltage`` are project rows at 1.08 V and 1.32 V and at 0 C and 85 C of every corner. They run in the search's second and third passes and in CI, and the CI table counts them.
     - The search's second and third passes run both models, and 2 of the 48 candidates of pass 2 failed on ``rfmode=1`` alone. The ``_nqs`` rows in CI stay open under ``bonsize:nqs``, and their CI time under ``bonsize:ci_budget``.

Review of the read rail and the ranking by area
-----------------------------------------------

The reviewer ran the first search's cell, with a 1.5/2.0 um access device, a 0.15/0.40 um latch and ``vneg`` at -39 mV, on a row of 16 cells. The plan now takes the read level from the supply rail ``vread`` with a tolerance of 10 mV, through an nMOS pass device in the driver's isolated p-well, and holds the read current to a project row. Findings 21 and 23 need the word-line driver and the replica column, and neither is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A 2.0/0.13 um pass device with its gate at ``vdd`` raised the row in 2.34 ns at SS, 85 C, 1.08 V and in 0.39 ns at SF, 0 C, 1.32 V. An 8.0/0.13 um device that settles in time at SS rose in 0.21 ns at FF, 85 C, 1.32 V, where the cell's nodes ended 0.12 V apart with no mismatch. Width scales every edge alike.
     - high
     - The pass device's gate is driven from a bias that holds its overdrive nearly constant, and wherever the edges still spread, the read rows run at the driver's real edge at each condition and the search screens read disturb at the fastest edge that the driver gives.
     - Open. The driver and ``wl_edge`` stand under ``cells:wldriver``. Until then the ``disturb`` bench and the ``disturb_mismatch`` row raise the word line from an ideal source over the parameter file's 2.0 ns read edge.
   * - 22
     - The pass device reached 90% of its swing within 2.0 ns at SS, 85 C, 1.08 V, but 98% only after 4.4 ns to 6.8 ns at every 1.08 V condition. With ``vread`` at 0.38 V the line at 90% is 0.338 V, where the cell gives 0.59 uA at SS, 0 C, 1.08 V, below the sense budget's 1.0 uA.
     - high
     - ``read_current`` is stated at ``vread`` less 20 mV, 10 mV of the rail's tolerance and 10 mV that the line may still lack when ``saen`` fires, and ``wl_edge`` requires the line within 10 mV of ``vread`` before ``saen`` fires.
     - The project row ``read_current`` on the extracted cell at all 45 conditions, from the operating point of the ``read_current`` bench with the word line at ``vread`` less 20 mV (study, Read level). The tests ``benches-read-current-transient`` and ``benches-read-current-sweep`` compare its figure with the transient ``read_ua`` of ``disturb`` and with a DC sweep of the word line. The settling half of the case stands under ``cells:wldriver``.
   * - 23
     - A strongly skewed inverter on ``vdd`` switched at 0.42 V at SS, 0 C, 1.32 V, above a low ``vread``, and at 64% of the swing at FF, 85 C, 1.08 V, so ``saen`` would either never fire or fire while the access gates still draw channel charge.
     - high
     - ``saen`` starts from a replica column whose dummy cells store 1 and drive a copy of the sense amplifier's input stage, and the pulse generator gives ``saen`` its fixed width.
     - Open. The replica column and the ``saen_replica`` row stand under ``cells:pulsegen`` and ``cells:senseamp``.
   * - 24
     - At 0.38 V the cell gives 1.28 uA at SS, 0 C, 1.08 V, and at 0.42 V its read margin at FS, 85 C, 1.08 V is 83 mV. The current sets the low end at cold SS and the margin the high end at hot FS, so 40 mV of tolerance and settling fill the window of a rail that is flat over temperature.
     - high
     - The tolerance is 10 mV, the read-current floor is 1.0 uA, and the search finds a window of ``vread`` for each geometry and takes its middle.
     - The search's window of ``vread`` in ``results/search.csv`` (study, Search), and on the extracted cell ``benches/read_window.tcl`` at all 45 conditions (study, Read level). The rows ``read_snm``, ``read_disturb`` and ``disturb_mismatch`` run at ``vread`` plus its tolerance and ``read_current`` at ``vread`` less 20 mV.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The ``vread`` window holds only with both bitlines at 20 mV, and no bound limited a bitline's time at ``vdd``.
     - medium
     - The README states both in its tables of the cell (The cell).
     - Documents only.
