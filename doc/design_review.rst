Design review
=============

This table follows the findings of the plan's design review (Design review of the architecture, findings 1 to 10) and the cases of the second review of the plan. For each it gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. A covering part that is not built yet is named, and ``signoff/pending`` holds it under the key given.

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
     - Not built yet. The solver and its tests are pending under ``bonsize:solve`` and ``bonsize:agreement``.
   * - 2
     - The ``vneg`` window that meets hold at SF, 0 C and 1.32 V and halves the array current at TT is a few millivolts wide.
     - high
     - The hand sweep stepped ``vneg`` by 2 mV and chose -25 mV for the chosen cell, inside a window of about -23.6 mV to -25.5 mV (study, Word-line level). The search will step by 1 mV.
     - The ``hold`` row on the extracted cell at every corner and condition. The cell's standby estimate is in the study; the ``standby`` row waits for the macro (``sram4t:spec:standby``). Hold at the ends of the tolerance, with mismatch and with bitline duty are ``study:`` items.
   * - 3
     - The standby ratio taken from the whole macro's ``vdd`` current counts periphery leakage.
     - high
     - The array has its own supply pin ``vdda``. ``bitcell4t`` brings its pMOS sources and n-well out on ``vdda``.
     - The ``standby`` bench, which comes with the macro (``sram4t:spec:standby``).
   * - 4
     - A diode-connected sink holds the bitlines at 0.36 V to 0.63 V and costs most of the read margin.
     - high
     - A bitline budget of 0.1 V. The ``snm`` and ``disturb`` benches hold the bitlines at 0.1 V from ideal sources until the sense amplifier exists.
     - Not built yet. The sense amplifier and its input-level bench are pending under ``cells:senseamp``.
   * - 5
     - A tapless cell fails leaf LVS and its hold bench floats the wells.
     - high
     - ``bitcell4t`` draws its own n-well tie on ``vdda`` and substrate tie on ``vss`` on its edges.
     - ``drc``, ``lvs`` and ``pex`` of ``bitcell4t`` in the whole sign-off run.
   * - 6
     - A long access gate couples its channel charge onto the stored-0 node on the word line's rising edge and loses the data in one read.
     - high
     - The ``disturb`` bench and the project's ``read_disturb`` row. The hand sweep found that the chosen cell keeps its data with word-line edges of 0.4 ns and loses it at 0.3 ns and faster (study, Word-line edge). The 0.4 ns edge is now a requirement on the word-line driver.
     - The ``read_disturb`` row on the extracted cell at every corner and condition. The driver's edge is pending under ``cells:wldriver``, the device-voltage report under ``bonsize:device_voltage``, and the written-0 node's dip to -0.66 V under ``study:device_voltage``.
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
     - ``bitcell4t`` declares an access width range up to 1.2 um, four times the chosen 0.30 um.
     - The test ``fault-double-width-builds`` builds the patched copy, and the whole sign-off run plants the fault.
   * - 10
     - The 4T area row is likely out of reach with long access gates.
     - medium
     - None yet. Folded access gates and added storage-node capacitance are still to be tried.
     - The ``area_4t`` and ``area_6t`` stretch rows. ``bitcell6t`` is pending under ``cells:bitcell6t``.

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
     - The case holds. 40 mismatch samples of the chosen cell at SF, 0 C and 1.32 V put 31 stored-0 nodes above 0.6 V and lost 4 states (study, Hold with mismatch). The search will rank its candidates on hold with mismatch and with the worst write share on the bitline.
     - ``study:hold_mismatch``, ``study:hold_bitline_duty`` and ``bonsize:search``.
