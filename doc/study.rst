Study
=====

This study records how the sizes in ``design/sizes.tcl`` were chosen and what the chosen cell gives on its schematic and after extraction. Until the search exists, the sizes come from the hand sweep below.

Hand sweep
----------

``benches/hand_sweep.tcl`` runs the project's own cell benches on the schematic of ``bitcell4t`` for a list of candidates. Each candidate runs in its own copy of the repository under ``build/sweep/``, through ``signoff sim --schematic``, at all five corners and at 1.08 V, 1.2 V and 1.32 V and 0 C, 27 C and 85 C, the same 45 conditions that the cell rows use. The pseudo-bench ``standby`` estimates the cell's standby ratio at TT and 27 C from the ``vdda`` current of one cell at ``vneg`` and at 0 V, found from a nodeset at the written state. It is the cell-only estimate, not the ``standby`` row, which needs the macro. The script prints the worst figure of each row for each candidate and writes every run to a CSV file.

The three sweeps below were run with these commands from the repository's root. The tables give the worst value over the 45 conditions and where it lies.

::

    tclsh benches/hand_sweep.tcl build/hand_sweep_geometry.csv hold,snm,write,disturb,standby \
        g1:-0.025:0.30:2.00:0.15:0.13 g2:-0.025:0.30:2.20:0.15:0.13 g3:-0.025:0.30:2.50:0.15:0.13 \
        g4:-0.025:0.30:3.00:0.15:0.13 g5:-0.025:0.35:2.50:0.15:0.13 g6:-0.025:0.40:1.50:0.15:0.13 \
        g7:-0.025:0.45:4.00:0.15:0.13 g8:-0.025:0.15:2.00:0.15:0.13
    tclsh benches/hand_sweep.tcl build/hand_sweep_vneg.csv hold,standby \
        v20:-0.020:0.30:2.50:0.15:0.13 v22:-0.022:0.30:2.50:0.15:0.13 v24:-0.024:0.30:2.50:0.15:0.13 \
        v26:-0.026:0.30:2.50:0.15:0.13 v28:-0.028:0.30:2.50:0.15:0.13 v30:-0.030:0.30:2.50:0.15:0.13
    tclsh benches/hand_sweep.tcl build/hand_sweep_edge.csv disturb \
        e10:-0.025:0.30:2.50:0.15:0.13:0.1 e20:-0.025:0.30:2.50:0.15:0.13:0.2 e30:-0.025:0.30:2.50:0.15:0.13:0.3 \
        e40:-0.025:0.30:2.50:0.15:0.13:0.4 e50:-0.025:0.30:2.50:0.15:0.13:0.5

Access geometry
~~~~~~~~~~~~~~~

All candidates have a 0.15/0.13 um latch pMOS, ``vneg`` at -25 mV and word-line edges of 0.4 ns. The limits are the specification's (hold at most 0.6 V, read margin at least 80 mV, writes within 1 ns) and the project's ``read_disturb`` row (at least 0.1 V).

.. list-table::
   :header-rows: 1

   * - Access W/L (um)
     - Hold (V)
     - Read margin (mV)
     - Write (ns)
     - Read disturb (V)
     - Standby estimate
   * - 0.30/2.00
     - 0.583
     - 54.3 at FS, 0 C, 1.08 V
     - 0.210
     - 0.54
     - 0.479
   * - 0.30/2.20
     - 0.585
     - 69.1 at FS, 0 C, 1.08 V
     - 0.220
     - 0.54
     - 0.480
   * - 0.30/2.50
     - 0.591
     - 89.1 at FS, 0 C, 1.08 V
     - 0.235
     - 0.54
     - 0.481
   * - 0.30/3.00
     - 0.604
     - 116.9 at FS, 0 C, 1.08 V
     - 0.254
     - -0.505 at SF, 85 C, 1.32 V
     - 0.482
   * - 0.35/2.50
     - 0.502
     - 62.3 at FS, 0 C, 1.08 V
     - 0.230
     - 0.54
     - 0.479
   * - 0.40/1.50
     - 0.426
     - 0 at SS, 0 C, 1.08 V
     - 0.168
     - 0.54
     - 0.474
   * - 0.45/4.00
     - 0.402
     - 93.3 at FS, 0 C, 1.08 V
     - 0.267
     - -0.541 at FF, 85 C, 1.32 V
     - 0.480
   * - 0.15/2.00
     - 1.066
     - 163.5 at FS, 0 C, 1.08 V
     - 0.242
     - 0.54
     - 0.486

Hold is worst at SF, 0 C and 1.32 V for every candidate, and the standby estimate at 1.32 V. Writes are slowest at 85 C and 1.08 V. The rows pull the access device in three directions. Hold needs the access device's leakage to beat the off pMOS, so it needs width. The read margin at FS, 0 C and 1.08 V needs the access device weak against the pMOS, so it needs length. Read disturb needs little channel charge under the access gate, so it needs a small gate area. 0.30/2.50 um is the only candidate that meets all four rows, and it is chosen.

Word-line level
~~~~~~~~~~~~~~~

For the chosen 0.30/2.50 um access device:

.. list-table::
   :header-rows: 1

   * - ``vneg`` (mV)
     - Hold at SF, 0 C, 1.32 V (V)
     - Standby estimate at TT, 27 C, 1.32 V
   * - -20
     - 0.497
     - 0.554
   * - -22
     - 0.534
     - 0.523
   * - -24
     - 0.572
     - 0.494
   * - -26
     - 0.610
     - 0.467
   * - -28
     - 0.649
     - 0.442
   * - -30
     - 0.689
     - 0.418

Interpolating, hold is met down to about -25.5 mV and the estimate reaches 0.5 at about -23.6 mV, so the window is about 1.9 mV wide. ``vneg`` is set to -25 mV, which leaves 9 mV of hold margin at SF and a standby estimate of 0.481. The estimate is of one cell. The macro's ratio adds the other data state and the bitline leakage, and it is only measured once the macro exists.

Word-line edge
~~~~~~~~~~~~~~

With the budget of 100 ps the chosen cell loses its data in every read. The rising word line couples the access gate's channel charge onto the stored-0 node, which rises to about 2.2 V, switches the opposite pMOS off and lets the stored-1 node fall through its own access device. The table gives, for each linear edge from ``vneg`` to ``vdd`` with 1.0 ns between the 50% points, how many of the 45 conditions lose the data from each starting state.

.. list-table::
   :header-rows: 1

   * - Edge (ns)
     - Lost from the written state
     - Lost from settled standby
     - Worst ``kept_v`` (V)
     - Highest stored-0 node (V)
   * - 0.1
     - 45
     - 45
     - -0.660
     - 2.27
   * - 0.2
     - 29
     - 36
     - -0.660
     - 2.25
   * - 0.3
     - 0
     - 3
     - -0.009 at SF, 85 C, 1.2 V
     - 2.23
   * - 0.4
     - 0
     - 0
     - 0.540
     - 2.20
   * - 0.5
     - 0
     - 0
     - 0.540
     - 2.09

At 0.3 ns only cells that start from the settled standby point lose data, which is the case of the second review (case 2). At SF, 85 C and 1.2 V such a cell starts with its stored-0 node at 0.34 V and ends the read with it at 0.61 V, near the trip point. How fast it leaves that point depends on the simulator's time step, which is a sign that the cell sits on the edge. The benches therefore use 0.4 ns edges, and the word-line driver must not drive a faster edge at any corner. A 0.4 ns edge at FF is slower still at SS, which the access row will have to absorb.

Hold with mismatch
~~~~~~~~~~~~~~~~~~

One run with 40 fixed-seed mismatch samples of the hold bench at SF, 0 C and 1.32 V:

::

    signoff sim signoff/sram4t.toml hold --schematic --samples 40 --corner sf --at vdd=1.32 --at temp=0

In 31 of the 40 samples the larger of the two stored-0 nodes lies above 0.6 V, and in 4 the state is lost. The nominal cell meets hold by 9 mV, and the window of ``vneg`` is narrower than the spread of a single cell. This stays open as ``study:hold_mismatch``. The search is to rank its candidates on hold with mismatch.

Extracted cell
--------------

A whole ``signoff run signoff/sram4t.toml`` judges the same rows on the netlist that Magic extracts from the drawn cell, with its wiring capacitance of 2.78 fF. The table gives the worst of the 45 conditions from that run, beside the schematic's from the hand sweep.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Worst condition
   * - ``hold``
     - at most 0.6 V
     - 0.591 V
     - 0.555 V
     - SF, 0 C, 1.32 V
   * - ``read_snm``
     - at least 80 mV
     - 89.1 mV
     - 89.1 mV
     - FS, 0 C, 1.08 V
   * - ``write0``
     - at most 1 ns
     - 0.235 ns
     - 0.263 ns
     - SS, 85 C, 1.08 V
   * - ``write1``
     - at most 1 ns
     - 0.235 ns
     - 0.267 ns
     - SS, 85 C, 1.08 V
   * - ``read_disturb``
     - at least 0.1 V
     - 0.540 V
     - 0.540 V
     - FF, 85 C, 1.08 V

The extracted stored-0 node sits 36 mV lower than the schematic's. Magic's netlist sets the kit's ``pre_layout=0``, which shortens the pMOS gate overlap that the schematic models add in place of wiring capacitance, and the shorter overlap carries less gate tunnelling current into the stored-0 node. In a one-off ngspice run of the hold operating point on the extracted netlist at SF, 0 C and 1.32 V, not kept in the repository, returning the two pMOS alone to the default ``pre_layout=1`` moved the node from 0.555 V to 0.592 V, while removing the drawn drain and source areas made no difference. The read margin does not move, since those gate currents are picoamperes against read currents of microamperes. The butterfly and the N-curve find the same equilibrium points within 0.003 mV and agree in sign at every condition, in the project's rows ``read_views_agree`` and ``read_views_sign``. The stretch row over 40 mismatch samples at TT gives at least 149 mV.

Device voltages
~~~~~~~~~~~~~~~

The cell benches print the extremes of the storage nodes. The project's report of gate-to-channel voltages is not built yet, so these come from two runs of the extracted cell at 1.32 V:

::

    signoff sim signoff/sram4t.toml write --at vdd=1.32
    signoff sim signoff/sram4t.toml disturb --at vdd=1.32

The falling word line at the end of a write pulls the written-0 node to -0.66 V at SS and 85 C (``write.dip_v``). The opposite pMOS, which that node turns on, then has 1.98 V between its gate and its channel at ``vdda``, above the 1.65 V limit of the SG13G2 Process Specification (Sections 2.1 to 2.3). A read lifts the stored-0 node to 1.68 V at SF and 85 C (``disturb.peak0_v``), against 2.20 V on the schematic in the hand sweep. The write case stays open as ``study:device_voltage``.

Not run yet
-----------

Hold and standby at both ends of a ``vneg`` tolerance, hold with the bitline at ``vdd`` for the share of time that writes to other rows allow, the 4T against 6T margins and the area comparison are not run yet. Each is listed under ``study:`` in ``signoff/pending``.
