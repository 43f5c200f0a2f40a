Study
=====

This study records how the sizes in ``design/sizes.tcl`` were chosen and what the chosen cell gives on its schematic and after extraction. The sizes come from ``bonsize search`` ranked by drawn area (Search by area). The first search, ranked by the window of ``vneg``, chose an access device of 1.5/2.0 um and a 0.15/0.40 um latch at -39 mV, and the sections Search, Extracted cell to CI time, and 4T against 6T give that cell's figures unless they say otherwise. The hand sweep before it chose a first cell, with a 0.30/2.50 um access device, a 0.15/0.13 um latch pMOS and ``vneg`` at -25 mV, which met every row nominally but not under mismatch. Its sections stay as the record of why the search and its read rail exist, and each section gives the cell its figures belong to.

Hand sweep
----------

The hand sweep and its subsections are of the first cell, with the benches as they were then, driven by ideal 0.4 ns word-line edges to ``vdd`` and with the read bitlines at 0.1 V. The commands below ran those benches, and today's benches give other figures for the same candidates.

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

For the first cell's 0.30/2.50 um access device:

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

In 31 of the 40 samples the larger of the two stored-0 nodes lies above 0.6 V, and in 4 the state is lost. The nominal cell meets hold by 9 mV, and the window of ``vneg`` is narrower than the spread of a single cell. The search ranks its candidates on hold at the four-sigma point instead, and the chosen cell holds in all 40 samples at the same condition (Search, Mismatch).

Search
------

``bonsize search`` chose the sizes and ``vread`` in ``design/sizes.tcl``. The README (Search) describes its three passes and options. This section gives the grid, the run that wrote the file, what each pass found and why the chosen cell ranked first. Every figure here comes from that run and its ``results/search.csv`` unless a section names another run.

::

    tclsh bin/bonsize search --limit 4200000 --workers 8

Grid
~~~~

The grid in ``design/grid.tcl`` holds 162 geometries, a map of 26 read levels and 3 edge sets.

.. list-table::
   :header-rows: 1

   * - Variable
     - Values
   * - Access W (um)
     - 0.4, 0.6, 0.8, 1.0, 1.2, 1.5
   * - Access L (um)
     - 2.0, 3.0, 4.0
   * - Latch W (um)
     - 0.15, 0.22, 0.30
   * - Latch L (um)
     - 0.13, 0.25, 0.40
   * - Map of read levels
     - 0.30 V to 0.55 V in 10 mV steps, with a tolerance on ``vread`` of 10 mV
   * - Read edge, write rise (ns)
     - 2.0, 1.0
   * - Word-line fall (ns)
     - 4.0, 6.0, 8.0
   * - ``vneg``
     - 0 V to -0.33 V, coarse in 10 mV steps, then 1 mV steps at each edge of the window

Counting every ``vneg`` level in 1 mV steps and every level of the map, the grid holds 4,182,516 candidates. The grid holds no folded access gates and no added storage-node capacitance, because ``bitcell4t`` draws neither yet. It stops at 4.0 um of access length, short of the 5.0 um that the cell can draw.

Run and benchmark
~~~~~~~~~~~~~~~~~

The run that wrote ``results/search.csv`` started from an empty ``build/search`` on the 8-core machine, with eight workers, after the read benches moved onto ``vread``. Other work shared the machine for most of the run, a read map of the grid on six workers during characterisation and pass 1, and a test suite during pass 2. It took 3,899 s, 65 min of wall time, and it kept the geometry, the edges and ``vneg`` of ``design/sizes.tcl`` and set ``vread`` to 0.398 V.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - Work
   * - Characterise
     - 662 s
     - 27 devices at 45 conditions, 90 ngspice runs
   * - Pass 1
     - 968 s
     - 7,018 solved levels of 162 geometries
   * - Pass 2
     - 2,184 s
     - 1,136 simulations of 8 geometries
   * - Pass 3
     - 84 s
     - 1,044 simulations of 3 candidates

The step times come from the files each step left in ``build/search``. The simulations of pass 2 took 387 s. The rest went on reading the 360 maps of read levels, about 1.2 s each, once to find each geometry's window (416 s) and again for each of its 3 edge sets (1,378 s). The search now keeps each map after its first reading, which would take pass 2 to about 800 s and the whole run to about 2,500 s. That change and the label ``top of the map`` for a window's high end that the map cuts off came after the run. Neither changes a figure or a choice, and the three candidates of pass 2 whose high end reads ``ff 0 1.08`` would read ``top of the map``.

Of the 4,182,516 candidates the search simulated 624, the 8 survivors of pass 1 with each of the 26 levels of the map and 3 edge sets, so 99.99% were decided by the solver alone, against the aim of 95%. The file ``results/search.csv`` holds the 7,018 solved levels of pass 1, the 24 candidates of pass 2 and the 3 of pass 3, with their verdicts ``chosen``, ``confirmed``, ``simulated``, ``fails`` and ``ranked_out``.

Pass 1
~~~~~~

For each geometry the solver walks ``vneg`` down in 10 mV steps and bisects each edge of the window to 1 mV. A level passes when hold at all 45 conditions, the standby ratio at TT, 27 C and all three supplies, and hold and ``hold_access`` at the four-sigma point meet their limits. The four-sigma point is searched on the sphere of radius 4 in the four normalised threshold shifts, with sigma from the ``delvto`` spread of ``mos_CORNER_mismatch`` scaled by the gate area. Each geometry keeps the level in the middle of its window, and the width of that window is its tolerance. Pass 1 does not depend on the read level, and it found the same levels as the search before it.

47 of the 162 geometries have a window. No geometry with an access width of 0.4 um or 0.6 um has one, and the counts rise with the access width, 6 at 0.8 um, 9 at 1.0 um, 13 at 1.2 um and 19 at 1.5 um. The latch length works the same way, with 1 geometry at 0.13 um, 13 at 0.25 um and 33 at 0.40 um. A long latch pMOS leaks less into the stored-0 node, so hold is met down to a deeper ``vneg``, where the standby ratio is lower. Of the 115 geometries without a window, the level that came closest misses ``hold_access`` in 83, ``hold_mismatch`` in 59, the standby ratio in 28 and nominal hold in 12 (a level can miss more than one row). ``hold_access`` is the row that decides, as the plan's review expected (finding 16).

Feasibility map
~~~~~~~~~~~~~~~

.. image:: feasibility_map.png

``doc/feasibility_map.py`` draws the map from ``results/search.csv`` and ``results/read_map.csv``::

    tclsh benches/read_map.tcl
    make plots

Each row of panels is one latch size, with the access width across. The left panel shows, for each access length, hold and ``hold_access`` at four sigma at the geometry's chosen ``vneg``. The right panel shows the window of ``vread`` of each geometry that the read margin at FS, 85 C, 1.08 V and the read current at SS, 0 C, 1.08 V leave, the two conditions where the chosen cell's ends lie. The read map ran 324 runs of the ``read_level`` bench. 153 of the 162 geometries have a window at those two conditions. The 9 without one all have the 0.4/4.0 um access device, whose read current reaches 1.0 uA only above 0.5475 V. The map stops at 0.55 V, and 145 geometries keep 80 mV of read margin at its top, so their high ends are the top of the map rather than the margin. A wider latch pMOS or a longer access gate raises the margin's end, and a wider or shorter access gate lowers the current's end. The chosen cell's window, 0.3856 V to 0.4115 V, is among the narrowest, because its 0.15 um latch is the weakest against its 1.5/2.0 um access device. Hold with the column in use still sets the whole map.

Pass 2
~~~~~~

The 8 best geometries of pass 1 ran on their schematics. The ``read_level`` bench mapped each one's read margin and read current against the word-line level at all 45 conditions, and every geometry had a window of ``vread``.

.. list-table::
   :header-rows: 1

   * - Access W/L (um)
     - Latch W/L (um)
     - Window of ``vread``
     - ``vread``
   * - 1.5/2.0
     - 0.15/0.40
     - 0.3856 V to 0.4115 V
     - 0.398 V
   * - 1.2/2.0
     - 0.15/0.40
     - 0.4012 V to 0.4418 V
     - 0.421 V
   * - 1.5/3.0
     - 0.15/0.40
     - 0.3990 V to 0.4591 V
     - 0.429 V
   * - 1.5/2.0
     - 0.22/0.40
     - 0.3854 V to 0.4582 V
     - 0.421 V
   * - 1.5/2.0
     - 0.30/0.40
     - 0.3853 V to 0.5031 V
     - 0.444 V
   * - 1.5/3.0
     - 0.22/0.40
     - 0.3989 V to 0.5143 V
     - 0.456 V
   * - 1.5/4.0
     - 0.15/0.40
     - 0.4115 V to 0.4998 V
     - 0.455 V
   * - 1.5/4.0
     - 0.22/0.40
     - 0.4114 V to 0.5400 V, the top of the map
     - 0.475 V

Every low end comes from the read current at SS, 0 C, 1.08 V, and every high end that the map reaches from the read margin at FS, 85 C, 1.08 V. Read disturb kept every node at least 0.539 V from ``vdd/2`` at both ends and the middle of each window, at SF and SS, 0 C, 1.32 V and at FF and FS, 85 C, 1.08 V, under both models, so it lowered no high end. With each of the 3 falls that makes 24 candidates. 15 of them met every row. The other 9 missed the 1.65 V device limit, all with an access length of 3.0 um or 4.0 um, by up to 0.12 V (1.769 V for a 1.5/4.0 um access device with a 0.15/0.40 um latch). A longer access gate couples more channel charge onto the storage nodes at each edge.

Pass 3
~~~~~~

The 3 best candidates of pass 2 share one geometry and ``vread``, 0.398 V, and differ in their falls of 4, 6 and 8 ns. All three met every row at all 45 conditions with both models. The ranking found them equal in misses, window of ``vneg`` and standby current, so it took the shortest fall. The 4 ns fall gives the highest device voltage of the three, 1.614 V against 1.585 V with 6 ns and 1.563 V with 8 ns, still within the limit. Pass 3 would confirm more different cells if it took the best candidate of each geometry.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Default model
     - ``rfmode=1``
     - Worst condition
   * - Hold
     - at most 0.6 V
     - 0.081 V
     -
     - SF, 0 C, 1.32 V
   * - Read margin at ``vread`` plus 10 mV
     - at least 80 mV
     - 107.0 mV
     -
     - FS, 85 C, 1.08 V
   * - Read current at ``vread`` less 20 mV
     - at least 1.0 uA
     - 1.237 uA
     -
     - SS, 0 C, 1.08 V
   * - Write 0 and write 1
     - at most 1 ns
     - 0.245 ns
     - 0.374 ns
     - SS, 85 C, 1.08 V
   * - Read disturb
     - at least 0.1 V
     - 0.540 V
     - 0.540 V
     - FF, 85 C, 1.08 V
   * - Device voltage
     - at most 1.65 V
     - 1.614 V
     - 1.616 V
     - SS, 0 C, 1.32 V, write
   * - Hold at four sigma
     - at most 0.6 V
     - 0.207 V, solver 0.207 V
     -
     - SF, 0 C, 1.32 V
   * - ``hold_access`` at four sigma
     - at most 0.6 V
     - solver 0.315 V, 0.157 V nominal
     -
     - SF, 0 C, 1.32 V
   * - Read disturb at the four-sigma point of hold
     - at least 0.1 V
     - 0.540 V
     - 0.540 V
     - FF, 85 C, 1.08 V
   * - Solver against ngspice, stored-0 node
     - 
     - 1.39 mV nominal, 0.27 mV at four sigma
     -
     - over the 45 conditions

The results file keeps the worst condition of hold, the read margin and the read current. The write, read disturb and device voltage conditions come from the run folders of pass 3. The ``disturb`` bench rises over the 2 ns read edge to ``vread`` plus 10 mV, 0.408 V, and read disturb kept its data at the four-sigma point of hold and in every sample. The sign-off row ``disturb_mismatch`` takes the four-sigma point of read disturb itself (Read disturb under mismatch), and the word-line driver's ``wl_edge`` row will bound the real edge.

Chosen cell against the probes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's review named two probe cells, and the search reached both. The table gives pass 1's figures of each at its ``vneg``, beside the chosen cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - First probe
     - Second probe
     - Chosen
   * - Access W/L (um)
     - 0.60/3.0
     - 1.0/3.0
     - 1.5/2.0
   * - Latch W/L (um)
     - 0.22/0.40
     - 0.22/0.40
     - 0.15/0.40
   * - ``vneg``
     - -25 mV
     - -30 mV
     - -39 mV
   * - Window of ``vneg``
     - none
     - 6 mV each side
     - 16 mV each side, -23 mV to -55 mV
   * - Hold at four sigma
     - 0.576 V
     - 0.399 V
     - 0.207 V
   * - ``hold_access`` at four sigma
     - 0.729 V
     - 0.503 V
     - 0.315 V
   * - Standby ratio at 1.08, 1.2 and 1.32 V
     - 0.476, 0.484, 0.494
     - 0.404, 0.409, 0.417
     - 0.299, 0.301, 0.304
   * - Standby current per bit at 1.2 V
     - 60.5 pA
     - 85.0 pA
     - 115.3 pA
   * - Pass-1 rank
     - misses ``hold_access``
     - 21 of 47
     - 1 of 47

The first probe's four-sigma points, 0.58 V for hold and 0.73 V with the column in use, repeat the review's 0.58 V and 0.75 V, and it has no level that meets ``hold_access``. The second probe meets every row of pass 1 close to the review's figures (0.50 V at four sigma with the column in use against the review's 0.53 V, and a ratio of 0.42 as there), but only in a window of 6 mV each side of -30 mV. The search found a better cell. The chosen cell holds its four-sigma points 0.2 V to 0.3 V lower, its standby ratio is 0.30 instead of 0.41, and its window is 16 mV each side. Its window ends at -23 mV, where the standby ratio at 1.32 V falls to 0.492, and at -55 mV, where ``hold_access`` at four sigma reaches 0.579 V. It ranked first because, among cells that miss no row, the ranking takes the widest window first. The plan's review found the window a few millivolts wide for the first cell (finding 2), and the window has to take the driver's error on ``vneg`` and the process spread. The price is standby current. The chosen cell draws 115 pA per bit at TT, 27 C and 1.2 V, a third more than the second probe's 85 pA, and its wider access device makes the cell 22.2 um2 against 17.0 um2 for the second probe, both drawn by today's ``bitcell4t``.

Standby
~~~~~~~

The standby current of one bit of the chosen cell at TT and 27 C, and the ratio of that current at -39 mV to the current at 0 V. The extracted figures come from the ``solver`` bench of the clean-clone CI run, which solves the extracted devices' tables and runs ngspice's operating point of the extracted cell. Pass 1 of the search gave the same figures as the extracted tables to the last digit, since both hold the devices with ``pre_layout=0``. The schematic tables are those of ``make leakage`` (``bin/bonsize standby --corner tt --temp 27``) before it took ``pre_layout=0``, with the kit's default ``pre_layout=1``. With ``pre_layout=0`` it now gives the extracted figures (Standby estimate).

.. list-table::
   :header-rows: 1

   * - Supply
     - Extracted, solver
     - Extracted, ngspice
     - Schematic tables
   * - 1.08 V
     - 109.3 pA, 0.299
     - 109.3 pA, 0.299
     - 109.9 pA, 0.300
   * - 1.2 V
     - 115.3 pA, 0.301
     - 115.3 pA, 0.301
     - 116.2 pA, 0.303
   * - 1.32 V
     - 121.7 pA, 0.304
     - 121.7 pA, 0.304
     - 123.0 pA, 0.307

The ratio is that of one cell at ``vneg`` against 0 V. The specification's ``standby`` row takes the macro's ``vdda`` current with both data states and the bitlines' leakage, and waits for the macro.

Mismatch
~~~~~~~~

At SF, 0 C and 1.32 V the stored-0 node of the chosen cell sits at 0.081 V nominally and at 0.207 V at the four-sigma point. The 40 fixed-seed samples of pass 3 at the same condition all held, with a mean of 0.096 V and a standard deviation of 0.021 V. Their mean plus four standard deviations, 0.179 V, lies 28 mV below the four-sigma point, because the stored-0 voltage curves upward along the failing direction. The gap is smaller than the 50 mV to 100 mV of the plan's probes, since this node sits far below the steep part of that curve. The 40 samples of read disturb at FF, 85 C and 1.08 V all kept their data, 0.540 V from ``vdd/2``.

On the extracted cell, 40 samples of the hold bench at the same condition also all held, with the stored-0 node between 0.065 V and 0.150 V and a standard deviation of 0.021 V::

    signoff sim signoff/sram4t.toml hold --samples 40 --corner sf --at vdd=1.32 --at temp=0

The first cell put 31 of 40 such samples above 0.6 V (Hold with mismatch). The project rows ``hold_mismatch`` and ``disturb_mismatch`` now run these samples and the four-sigma points on the extracted cell in every sign-off (Hold and read disturb under mismatch).

Findings on the way
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Finding
     - What was done
   * - The first run took the read margin of pass 2 at FS, 0 C, 1.08 V and at 85 C, 1.08 V, where the full-swing hand sweep had found it tightest. Pass 3 then found the chosen cell's worst margin at FF, 85 C, 1.32 V, 173.5 mV against 221 mV in pass 2, because the clamped read level rises with the supply
     - Pass 2 now also reads at FF and FS, 85 C, 1.32 V. The run above is the rerun with this change
   * - The results file labelled the chosen candidate ``ranked_out``
     - The candidate that pass 3 ranks first is ``chosen``, those sent on to the next pass are ``simulated`` or ``confirmed``, and the test ``verdict-order`` covers the order of the labels
   * - At a read level of 0.088 V, the N-curve's 1 nA band swallowed a whole lobe of the curve. At read levels of 0.62 V to 0.87 V, and with the doubled-width fault at TT, 85 C, 1.32 V, the butterfly curves cross five times, and ``bin/bonsize snm`` refused them
     - ``bonsize/margins.tcl`` scales the N-curve's band with the curve's largest current, down to 1 pA, and takes the margin of five crossings from the lobe between each data state and its nearest unstable crossing. It fails with a message where the middle stable point sits beside a data state. The tests ``snm-low-read``, ``snm-five-crossings``, ``snm-five-uneven`` and ``snm-five-fault`` run on the saved sweeps of such cases
   * - The read current at the clamped level was not measured. The ``access`` row needs it at SS with the slowest read edge (plan's review, finding 18)
     - The ``disturb`` bench printed it, and it was far too small at cold, slow corners (Read current). The read level now comes from ``vread``, the search chooses it by its window, and ``read_current`` is a row (Read level)
   * - In a trial search the map of read levels of the chosen cell at SS, 0 C, 1.08 V failed at 0.53 V, where the butterfly found 3 equilibrium points and the N-curve 5, with 60 mV of margin left one level lower. The whole geometry then had no window
     - A level whose two views disagree in this way is undecided, and the window counts it as a miss of the margin, so the margin's end lies below it. The tests ``highest-undecided`` and ``margin-before-undecided`` cover it. Any other failure of a level still fails the map
   * - A window whose read disturb held at its top kept its high end only if that end was a whole millivolt, because read disturb is tried at the ends rounded inward to 1 mV
     - The high end is lowered only where a tried level below the highest one tried is the last to keep the data (test ``disturbed-kept``)

Search by area
--------------

The first search ranked the cells that meet every row by the widest window of ``vneg`` and chose the largest access device of its grid. The plan now ranks by the drawn area (Search). ``bonsize search`` ran again over a wider grid, with folded access devices, and chose the cell that ``design/sizes.tcl`` now holds. Every figure in this section comes from that run and its ``results/search.csv`` unless the text names another run. The first search's results are kept in ``results/search_first.csv``.

::

    tclsh bin/bonsize search --limit 12000000 --workers 8

Folded access devices
~~~~~~~~~~~~~~~~~~~~~

``bitcell4t`` now draws each access device in one or two fingers, set by ``access_fingers`` in the parameter file, with ``access_w`` the total width. Two fingers of half the width stack in the column and share the storage row between them: a bitline row at the bottom, the lower gate under the word-line strap, the storage row, the upper gate and a second bitline row. Poly between the columns joins the two gates, and the storage node runs on Metal1 up the inner side of its column, past the upper bitline pad, to the latch. The schematic gives the device ``ng=2``, and signoff's ``lvs`` merges the two drawn fingers into it.

The drawing declares access widths from 0.15 um to 6.0 um in either finger count, access lengths from 0.13 um to 5.0 um and latch lengths up to 2.0 um. A run of ``layout/corners.sh bitcell4t tests/cases/bitcell4t/corners.txt FOLDER`` drew the cell at the 26 sizes of that list, which hold both ends of every range with both finger counts, and signoff's ``drc`` and ``lvs`` passed on each. The one-finger drawing is unchanged: KLayout's layout diff found the GDS of the first search's sizes identical to the one drawn before the change. ``tests/bitcell4t.test`` compares the area arithmetic with Magic's bounding box and outline for five sizes, two of them folded.

Two fingers save area when the access device is wide and short, since the fold halves the column's width and adds one gate length and one contact row to its height. At access 3.0/0.5 um with a 0.15/1.0 um latch the folded cell paints 24.1 um2 against 27.4 um2 in one finger, and at access 0.6/3.0 um with a 0.15/0.40 um latch it paints 26.0 um2 against 18.8 um2.

Grid
~~~~

The grid in ``design/grid.tcl`` reaches past each edge that the first search's choice touched. Its full lists hold 1,800 geometries, and 1,187 are left once every folded geometry that does not draw a smaller cell than one finger is dropped. With a map of 26 read levels, 6 edge sets and ``vneg`` in 1 mV steps, they make 61,291,932 candidates.

.. list-table::
   :header-rows: 1

   * - Variable
     - Values
     - Coarse stage
   * - Access W (um)
     - 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0
     - 0.3, 0.6, 1.0, 1.5, 2.0, 3.0
   * - Access L (um)
     - 0.5, 0.75, 1.0, 1.5, 2.0, 3.0
     - 0.5, 1.0, 2.0, 3.0
   * - Access fingers
     - 1, 2
     - 1, 2
   * - Latch W (um)
     - 0.15, 0.22, 0.30
     - 0.15, 0.30
   * - Latch L (um)
     - 0.13, 0.25, 0.40, 0.60, 1.0
     - 0.13, 0.40, 1.0
   * - Word-line fall (ns)
     - 1.0, 1.5, 2.0, 3.0, 4.0, 6.0
     -
   * - Map of read levels, edges, ``vneg``
     - as in the first search
     -

The coarse stage's pass 1 took 1,155 s for 190 geometries, so pass 1 of the full lists alone would take about two hours. The search therefore screens in stages. The coarse stage screens the 190 geometries of the coarse lists. Pass 2 then simulates the best of them, eight at a time in up to three rounds, until three geometries meet every row. The fine stage screens, around each of the two smallest cells that meet every row, the geometries of the full lists whose sizes lie between the coarse values on either side of the seed's and whose area is within 5% of the seed's or less, and pass 2 simulates the best eight of them. Pass 3 confirms the best candidate of each of the three best geometries.

Run
~~~

The run that wrote ``results/search.csv`` is the third of this grid, on the 8-core machine with eight workers, and it took 2,319 s. The first started from an empty ``build/search`` and characterised the 41 devices of the coarse stage in 1,117 s and screened its 190 geometries in 1,155 s. Its pass 2 then took only the eight best geometries of pass 1, and seven of them had no window of ``vread``, which is why pass 2 now works in rounds. It chose access 1.2/1.5 um with a 0.15/0.40 um latch, 17.28 um2 painted and 109.9 pA per bit. The second and third runs kept the first run's tables and pass-1 summaries of the coarse stage, since their jobs had not changed, and the third kept the second's fine stage too. The first run's grid had falls of 4, 6 and 8 ns and the second added 3 ns. The third added 1.0 ns, 1.5 ns and 2.0 ns after the second chose 3 ns, the shortest of its grid (Edges of the grid).

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - Work
     - Run
   * - Characterise the coarse stage
     - 1,117 s
     - 41 devices at 45 conditions
     - first
   * - Pass 1, coarse stage
     - 1,155 s
     - 190 geometries
     - first
   * - Pass 2, coarse stage
     - about 1,360 s
     - 2 rounds of 8 geometries
     - third
   * - Characterise the fine stage
     - 406 s
     - 16 devices at 45 conditions
     - second
   * - Pass 1, fine stage
     - 572 s
     - 59 geometries
     - second
   * - Pass 2, fine stage
     - about 720 s
     - 8 geometries
     - third
   * - Pass 3
     - about 200 s
     - 3 candidates
     - third

Counting every ``vneg`` level in 1 mV steps, every level of the map and all 6 edge sets, the 249 geometries screened hold 12,857,364 of the grid's 61,291,932 candidates, within the limit of 16,000,000. 99.97% of them were decided by the solver alone.

Pass 1
~~~~~~

149 of the 249 geometries have a window of ``vneg`` that meets hold at 45 conditions, the standby ratio and both four-sigma rows, and 91 of those leave 10 mV on each side of its middle. The other 58 windows are narrower, so the rail's error rule drops them. The rows that the closest level misses elsewhere are ``hold_access`` in 69 geometries, ``hold_mismatch`` in 46, the standby ratio in 28 and nominal hold in 13. Every access width of 0.3 um to 0.8 um misses, and the 91 that meet every row have access widths of 1.0 um or more. 34 of them are folded.

.. image:: front.png

The front of area against standby current per bit holds the geometries that no other beats in both. ``doc/front.py`` draws it from ``results/search.csv``, and ``make plots`` runs it with the project's Python::

    make plots

.. list-table::
   :header-rows: 1

   * - Access W/L (um)
     - Latch W/L (um)
     - Painted area (um2)
     - Standby per bit, TT, 27 C, 1.2 V (pA)
     - ``vneg``
   * - 2.0/0.5, two fingers
     - 0.15/0.40
     - 16.47
     - 169.5
     - -35 mV
   * - 1.5/0.75
     - 0.22/0.40
     - 17.18
     - 153.1
     - -36 mV
   * - 1.2/1.0
     - 0.22/0.60
     - 17.51
     - 123.7
     - -35 mV
   * - 1.2/1.5
     - 0.22/0.40
     - 17.53
     - 116.2
     - -34 mV
   * - 1.0/1.0
     - 0.15/1.0
     - 19.83
     - 98.4
     - -36 mV
   * - 1.0/2.0
     - 0.15/1.0
     - 24.40
     - 78.0
     - -39 mV
   * - 1.0/3.0
     - 0.15/1.0
     - 28.97
     - 67.7
     - -39 mV

The front runs from 16.5 um2 at 170 pA to 29.0 um2 at 68 pA. Below 17.5 um2 a cell saves area only by passing more current, and the three cells smaller than the chosen one have no window of ``vread`` (Passes 2 and 3). The chosen cell is on the front.

The smallest cells of pass 1 have short access gates and the weakest latch, and pass 2 finds that they cannot read. A short access gate has the higher threshold of the kit's reverse short-channel effect, so it needs a high ``vread`` for its current at SS, 0 C, 1.08 V, and it is strong against a 0.15 um latch pMOS at a high ``vread``, so the read margin at FS or FF, 85 C, 1.08 V needs a low one. Of the 24 geometries that pass 2 simulated, 17 have no window of ``vread``. The smallest, access 2.0/0.5 um in two fingers with a 0.15/0.40 um latch at 16.47 um2, needs 0.3746 V for its read current and allows at most 0.3028 V for its read margin. A 0.22 um latch pMOS opens the window at access 1.2/1.5 um, and a 0.30 um one at access 1.5/1.0 um.

Passes 2 and 3
~~~~~~~~~~~~~~

Pass 2 simulated 24 geometries, 16 of the coarse stage in two rounds and 8 of the fine stage, each with the 6 falls, 144 candidates. 17 geometries have no window of ``vread`` and 7 meet every row with at least one fall. The first search's cell is among them, with falls of 3 ns or more. Pass 3 confirmed the best candidate of each of the three best geometries, the chosen one, access 1.5/1.0 um in two fingers with a 0.22/0.40 um latch (18.06 um2) and the same device in one finger (18.21 um2), and all three met every row at all 45 conditions under both models. The table gives the chosen cell's figures from pass 3, on its schematic. Its read rows hold both bitlines at 20 mV, the most favourable level that the sense amplifier allows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Default model
     - ``rfmode=1``
     - Worst condition
   * - Hold
     - at most 0.6 V
     - 0.252 V
     -
     - SF, 0 C, 1.32 V
   * - Read margin at ``vread`` plus 10 mV
     - at least 80 mV
     - 136.7 mV
     -
     - FS, 85 C, 1.08 V
   * - Read current at ``vread`` less 20 mV
     - at least 1.0 uA
     - 1.689 uA
     -
     - SS, 0 C, 1.08 V
   * - Write 0 and write 1
     - at most 1 ns
     - 0.211 ns
     - 0.328 ns
     - SS, 85 C, 1.08 V
   * - Read disturb
     - at least 0.1 V
     - 0.540 V
     - 0.540 V
     - FF, 85 C, 1.08 V
   * - Device voltage
     - at most 1.65 V
     - 1.635 V
     - 1.640 V
     - SS, 0 C, 1.32 V, write
   * - Hold at four sigma
     - at most 0.6 V
     - 0.374 V, solver 0.374 V
     -
     - SF, 0 C, 1.32 V
   * - Read disturb at its own four-sigma point
     - at least 0.1 V
     - 0.540 V, nodes 0.786 V apart at closest
     - 0.540 V
     - FS, 85 C, 1.08 V
   * - Solver against ngspice, stored-0 node
     -
     - 2.08 mV nominal, 0.005 mV at four sigma
     -
     - over the 45 conditions

Read disturb now takes its own four-sigma point, found on the schematic as ``bonsize sigma4 disturb`` finds it, at the condition where nominal reads come closest. Hold and read disturb kept their limits in all 40 fixed-seed samples at their tightest conditions.

Pass 3 now runs its read margin with the devices as drawn (``pre_layout=0``), as pass 2's read-level maps and the extracted cell do, where it ran the kit's default before. The setting moves only the kit's charge model, through the overlap length, the charge length offset and the fringe capacitance, so no static figure moves. The chosen cell's read margin came out the same to 0.01 mV at all 45 conditions with either setting, 136.69 mV at FS, 85 C, 1.08 V (one-off runs of the ``snm`` bench on the schematic, not kept). Writes and read disturb in passes 2 and 3 still run with the default.

Pass 3 searches read disturb's four-sigma point only where the nominal reads come closest, as a screen. The row ``disturb_mismatch`` holds a point of its own at each of ten conditions (Read disturb under mismatch), and for the chosen cell its closest four-sigma read lies at SF, 0 C, 1.08 V and not at the nominal reads' FS, 85 C, 1.08 V, so the row, not pass 3, judges the tightest case.

Edges of the grid
~~~~~~~~~~~~~~~~~

The second run chose a fall of 3.0 ns, the shortest of its list of 3, 4, 6 and 8 ns. The fall is neither a rule nor a drawing limit, so the third run added 1.0 ns, 1.5 ns and 2.0 ns. It chose 1.5 ns. At 1.0 ns the write at SS, 0 C, 1.32 V puts 1.669 V across a device (1.689 V with ``rfmode=1`` at SS, 85 C, 1.32 V), past the 1.65 V limit, so the grid's low end of the fall is where the device-voltage row binds. The choice now sits inside the grid in every variable. Its access width, access length and latch length lie between values that the grid holds on both sides, and its 0.22 um latch width lies between 0.15 um, the SG13G2 minimum active width, and 0.30 um. ``vneg`` and ``vread`` lie inside the walk and the map.

Chosen cell against the first search's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first search's cell is the one that ``results/search_first.csv`` chose. Both columns give pass 1's solver figures and pass 3's schematic figures of each search, and the areas are signoff's bounding boxes of the drawn cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - First search
     - Search by area
     - Ratio
   * - Access W/L (um)
     - 1.5/2.0
     - 1.2/1.5
     -
   * - Latch W/L (um)
     - 0.15/0.40
     - 0.22/0.40
     -
   * - Area, signoff's bounding box
     - 22.18 um2
     - 17.64 um2
     - 0.80
   * - Standby current per bit, TT, 27 C, 1.2 V
     - 115.3 pA
     - 116.2 pA
     - 1.01
   * - Standby ratio at 1.08, 1.2 and 1.32 V
     - 0.299, 0.301, 0.304
     - 0.354, 0.358, 0.363
     -
   * - ``vneg`` and its window
     - -39 mV, -23 mV to -55 mV, 16 mV each side
     - -34 mV, -24 mV to -44 mV, 10 mV each side
     -
   * - Hold at four sigma, SF, 0 C, 1.32 V
     - 0.207 V
     - 0.374 V
     -
   * - ``hold_access`` at four sigma, SF, 0 C, 1.32 V
     - 0.315 V
     - 0.466 V
     -
   * - Read current at ``vread`` less 20 mV, SS, 0 C, 1.08 V
     - 1.237 uA
     - 1.689 uA
     - 
   * - ``vread`` and its window with both bitlines at 20 mV
     - 0.398 V, 0.3856 V to 0.4115 V
     - 0.425 V, 0.3932 V to 0.4568 V
     -

The search by area bought 20% of area with the margins that the first search kept and no row asked for. Hold at four sigma rose from 0.207 V to 0.374 V and ``hold_access`` from 0.315 V to 0.466 V, both still below 0.6 V, and the window of ``vneg`` shrank to the 10 mV on each side that the ranking requires. It bought nothing in standby current. With the word line at 0 V the new cell draws less, 324 pA against 383 pA at TT, 27 C, 1.2 V, but it holds only down to -44 mV, so ``vneg`` sits at -34 mV instead of -39 mV, and the ratio is 0.358 against 0.301. The front shows the trade: the least standby current among cells that meet every pass-1 row, 67.7 pA, needs a 1.0/3.0 um access device and a 1.0 um latch length, at 29 um2. The window of ``vread`` is more than twice as wide as the first cell's, because the 0.22 um latch pMOS holds the read margin to a higher level.

Area against the 6T cell
~~~~~~~~~~~~~~~~~~~~~~~~

The specification's area row asks for the 4T cell within 80% of the 6T cell's area. The chosen cell's bounding box is 17.64 um2 against the 6T's 10.61 um2, a ratio of 1.66, against 2.09 for the first search's cell. The smallest cell of the grid that meets every pass-1 row, access 2.0/0.5 um in two fingers with a 0.15/0.40 um latch, paints 16.47 um2 against the 6T's 10.51 um2, a ratio of 1.57, but has no window of ``vread``. Hold with the column in use needs access widths of 1.0 um or more at every length of the grid, so the 4T stays well above the 6T at these rows, and the row stays listed under ``study:area_4t``. Added storage-node capacitance, the other route the plan names, is not drawn yet.

The fine stage missed a cell that the first run had confirmed. Its seeds, the two smallest coarse cells that meet every row, both have 0.30 um latches, and their neighbourhood takes the latch widths between 0.15 um and the top of the list, not 0.15 um itself. The first run's choice, access 1.2/1.5 um with a 0.15/0.40 um latch, met every row in that run's pass 3 with a read margin of 98.7 mV and a read current of 1.164 uA. It paints 1.4% less than the chosen cell and draws 109.9 pA against 116.2 pA, so the ranking would put it first, although its window of ``vread``, 0.3934 V to 0.4112 V, is less than a third as wide. A neighbourhood that reaches the coarse values on either side of each seed would screen it. That is not run yet, and it stands under ``bonsize:fine_stage``.

After extraction
~~~~~~~~~~~~~~~~

The redrawn cell is 3.09 um by 4.37 um, and signoff's ``drc``, ``lvs`` and ``pex`` pass on it. The table gives the worst of the 45 conditions of each row on the extracted cell from the clean-clone CI run of the commit that adopted the cell. Every project row is met, and the planted double-width fault is still caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Worst condition
   * - ``hold``
     - at most 0.6 V
     - 0.252 V
     - SF, 0 C, 1.32 V
   * - ``read_snm``
     - at least 80 mV
     - 136.7 mV
     - FS, 85 C, 1.08 V
   * - ``read_current``
     - at least 1.0 uA
     - 1.689 uA
     - SS, 0 C, 1.08 V
   * - ``write0``, ``write1``
     - at most 1 ns
     - 0.228 ns, 0.231 ns
     - SS, 85 C, 1.08 V
   * - ``read_disturb``
     - at least 0.1 V
     - 0.540 V
     - FF, 85 C, 1.08 V
   * - ``solver_agree``
     - at most 50 mV
     - 2.06 mV
     - SS, 0 C, 1.2 V
   * - ``hold_mismatch``
     - at most 0.6 V
     - 0.374 V
     - SF, 0 C, 1.32 V, four-sigma point
   * - ``hold_access``
     - at most 0.6 V
     - 0.488 V
     - SF, 0 C, 1.32 V, four-sigma point
   * - ``disturb_mismatch``
     - at least 0.1 V
     - 0.540 V
     - FS, 85 C, 1.08 V
   * - ``standby_bit_4t``, stretch
     -
     - 116.1 pA at TT, 27 C, 1.2 V, 5,002 pA at worst
     - FF, 85 C, 1.32 V
   * - ``area_4t``, stretch
     -
     - 17.64 um2
     -

The write bench with the 1.5 ns fall puts at most 1.625 V across a device of the extracted cell, at SS, 0 C, 1.32 V, 25 mV inside the limit. The fast-edge fault stays listed: with the read edge at 0.4 ns the cell still keeps its data, and the nodes of the patched copy's closest read stay 0.702 V apart nominally and 0.678 V at the four-sigma point, at FF, 85 C, 1.08 V, where the row's bench is not held.

Extracted cell
--------------

A whole ``signoff run signoff/sram4t.toml`` judges the rows on the netlist that Magic extracts from the drawn cell, 3.65 um by 4.80 um with 3.72 fF of wiring capacitance. The table gives the worst of the 45 conditions from the clean-clone CI run, beside the schematic's from the third pass of the search.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Worst condition
   * - ``hold``
     - at most 0.6 V
     - 0.081 V
     - 0.081 V
     - SF, 0 C, 1.32 V
   * - ``read_snm``
     - at least 80 mV
     - 107.0 mV
     - 107.0 mV
     - FS, 85 C, 1.08 V
   * - ``read_current``
     - at least 1.0 uA
     - 1.237 uA
     - 1.237 uA
     - SS, 0 C, 1.08 V
   * - ``write0``
     - at most 1 ns
     - 0.245 ns
     - 0.265 ns
     - SS, 85 C, 1.08 V
   * - ``write1``
     - at most 1 ns
     - 0.245 ns
     - 0.269 ns
     - SS, 85 C, 1.08 V
   * - ``read_disturb``
     - at least 0.1 V
     - 0.540 V
     - 0.540 V
     - FF, 85 C, 1.08 V
   * - ``solver_agree``
     - at most 50 mV
     - 1.39 mV
     - 1.40 mV
     - SF, 0 C, 1.08 V

The read rows are those of the read rail, with ``vread`` at 0.398 V. With the clamp the read margin was 173.5 mV at FF, 85 C, 1.32 V on both netlists. The search simulates its schematics with the kit's ``pre_layout=0``, as Magic's netlist sets it, so hold and the read margin agree with the extracted cell to the microvolt. The wiring capacitance slows the writes by about 0.02 ns. The butterfly and the N-curve find the same equilibrium points within 0.006 mV and agree in sign at every condition, in the project's rows ``read_views_agree`` and ``read_views_sign``. The stretch row over 40 mismatch samples at TT gives at least 293 mV at the read rail, against 409 mV with the clamp.

``pre_layout`` matters for hold. On the first cell the extracted stored-0 node sat 36 mV below the schematic's at SF, 0 C and 1.32 V, 0.555 V against 0.591 V. The schematic models add a longer pMOS gate overlap in place of wiring capacitance when ``pre_layout=1``, and the longer overlap carries more gate tunnelling current into the stored-0 node. In a one-off ngspice run of that operating point on the first cell's extracted netlist, not kept in the repository, returning the two pMOS alone to ``pre_layout=1`` moved the node from 0.555 V to 0.592 V, while removing the drawn drain and source areas made no difference. The search therefore characterises and simulates its devices with ``pre_layout=0``.

Device voltages
~~~~~~~~~~~~~~~

The cell benches print ``device_v``, the largest voltage between any two terminals of the checked cells' devices. It is not a row yet (``bonsize:device_voltage``), so these figures come from two runs of the extracted chosen cell at 1.32 V, where the kick and the dip are largest:

::

    signoff sim signoff/sram4t.toml write --at vdd=1.32
    signoff sim signoff/sram4t.toml disturb --at vdd=1.32

.. list-table::
   :header-rows: 1

   * - Bench
     - ``device_v``
     - Condition
     - Storage node
   * - ``write``
     - 1.606 V
     - SS, 0 C, 1.32 V
     - written-0 node dips to -0.286 V
   * - ``disturb``
     - 1.479 V
     - SS, 0 C, 1.32 V
     - stored-0 node peaks at 0.250 V at SF, 0 C, 1.32 V

Both lie within the 1.65 V rating of the SG13G2 Process Specification (Sections 2.1 to 2.3), the write by 44 mV. The schematic gave 1.614 V at the same condition in the search's third pass, and 1.616 V with ``rfmode=1``. On the first cell the write bench's 0.4 ns fall pulled the written-0 node to -0.66 V, 1.98 V across the opposite pMOS, and the 4 ns fall of the chosen edges brings it to -0.29 V.

The ``disturb`` figures come from the sign-off stage of the clean-clone CI run of the read rail, with the word line raised to ``vread`` plus its tolerance at the parameter file's edges (Read disturb under mismatch). The same bench shaped to the clamp's level gave 1.477 V at SF, 85 C, 1.32 V. The stand-in before it, through the pull-up and clamp on a row of 16 cells, rose in 0.94 ns to 2.22 ns and fell in 5.0 ns to 8.0 ns at 1.32 V with the first read path, and gave 1.447 V at SS, 85 C, 1.32 V.

Hold and read disturb under mismatch
------------------------------------

Three project rows hold the extracted cell under mismatch and with its column in use. Each runs as a command bench, ``bin/bonsize bench NAME``, which applies the four-sigma point of the row to the extracted netlist that signoff gives it. The figures below come from the sign-off stage of the clean-clone CI run (CI time).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Four-sigma point
     - Samples
     - Condition
   * - ``hold_mismatch``
     - stored-0 node at most 0.6 V
     - 0.207 V
     - 0.065 V to 0.150 V, all 40 held
     - SF, 0 C, 1.32 V
   * - ``hold_access``
     - stored-0 node at most 0.6 V
     - 0.339 V, nominally 0.179 V
     - not sampled
     - SF, 0 C, 1.32 V
   * - ``disturb_mismatch``
     - every node at least 0.1 V on its own side of ``vdd/2``
     - 0.540 V at each condition's own point
     - 0.540 V in all 400
     - every corner at 1.08 V, at 0 C and 85 C

All three are met. ``hold_mismatch`` and ``hold_access`` run at the tightest condition that ``make sigma4`` finds, and their benches refuse to run anywhere else, so a change of sizes that moves the tightest condition fails those rows until the configuration follows it. ``disturb_mismatch`` runs at ten fixed conditions, each with its own four-sigma point, and its row in this table gives the search by area's cell (Read disturb under mismatch).

Four-sigma points
~~~~~~~~~~~~~~~~~

``make sigma4`` writes the four-sigma points into ``build/sigma4/hold.tcl`` and ``build/sigma4/disturb.tcl``, one line for each row and condition with the solved or simulated figure, the four threshold shifts and the tightest condition. The benches read these files and fail with the file and line named when one is missing or garbled.

For ``hold`` and ``hold_access`` the solver works from the leakage tables of ``make leakage``, which now characterise the devices with ``pre_layout=0`` as the search does. It solves every condition nominally, searches the four-sigma sphere at the five conditions with the highest nominal stored-0 voltage, and takes the highest as the tightest. With the column in use the stored-0 side's bitline is at 20 mV for 20% of the cycle and at ``vdd`` for 15%, and the stored-1 side's at 20 mV in reads and at ground in writes, since a write to another word drives the pair apart. Holding the stored-1 side at ``vdd`` in writes instead, as the search's screen does, moved the solved voltage by less than a microvolt.

.. list-table::
   :header-rows: 1

   * - Row
     - Nominal
     - Four sigma, solved
     - Four sigma, extracted
     - Shifts of access0, access1, latch0, latch1
   * - ``hold``
     - 0.081 V
     - 0.207 V
     - 0.207 V
     - 4.7, 0.0, -30.3, -4.4 mV
   * - ``hold_access``
     - 0.157 V
     - 0.315 V
     - 0.319 V mean
     - 4.0, 0.0, -32.1, -3.1 mV

A positive shift weakens a device. The failing direction at SF, 0 C and 1.32 V is a stronger off pMOS above the stored-0 node, mostly, with a weaker access device below it. The next highest conditions were SF, 0 C at 1.2 V (0.127 V) and 1.08 V (0.066 V).

Read disturb has no solver, so ``bonsize sigma4 disturb`` searches its points on the drawn schematic with the ``disturb`` bench. The kept margin 5 ns after the read is flat until the state is lost, 0.540 V at every condition at 1.08 V, so the search takes the closest approach of the two storage nodes during and after the read instead, which falls smoothly as the cell nears a flip. It reads nominally at all 45 conditions, then searches the sphere at each of the ten conditions of ``disturb_mismatch``, every corner at 1.08 V and at 0 C and 85 C, 60 reads each. Each cell takes the point of its own stored-0 node, as the bench's four-sigma copies do, and the mismatch search sends each group of independent reads to ngspice at once (``bonsize::mismatch::worst -batch 1``). A nominal read that loses the state is kept as a point of no shift, so that the row judges the loss, and the command prints a line when the closest nominal read of all 45 lies outside the ten. It marks as tightest the condition whose four-sigma read comes closest, SF, 0 C, 1.08 V for the search by area's cell. In the clean-clone CI run the four-sigma searches took the stage from about 17 s to 152 s on 8 cores (CI time).

Column in use
~~~~~~~~~~~~~

The ``hold_access`` bench (``benches/hold_access.sp``) drives the stored-0 side's bitline to 20 mV in reads of other words and to ``vdd`` in their writes, and the stored-1 side's to 20 mV and to ground, from stand-in ideal sources until the sense amplifier and the write driver are drawn. The cycle is the shortest one, 10 ns with 2 ns of reads and 1.5 ns of writes, stretched 200 times to 2 us with its shares kept, because the stored-0 node settles with a time constant of about 0.13 ms nominally and 0.25 ms at four sigma (one-off schematic runs at SF, 0 C, 1.32 V, not kept in the repository). The run starts from settled standby and lasts 1,500 stretched cycles, 3 ms. The bench takes each pair's highest stored-0 voltage over three windows of 100 cycles at the end, and judges the node settled when the last step is below 0.1 mV or the steps shrink fast enough that the rise still to come is at most 2 mV. The figure is the last window's highest value plus that rise. A node that has not settled fails the run.

The row's figure is the highest value, not the mean, because each write of another word couples the bitline's full swing onto the stored-0 node through the cell's 41 aF of wiring capacitance between them. The node rides 21 mV above its low point for the write share of every cycle, on the stretched and on the real cycle alike. The solver's duty-weighted balance gives the mean, and the bench's means lie 3 mV and 4 mV above it.

``benches/real_cycle.tcl`` runs the same bench on the real 10 ns cycle for 2,000 cycles, starting from where the stretched run ends. On the extracted cell at SF, 0 C and 1.32 V it gave these figures::

    tclsh benches/real_cycle.tcl build/signoff/sram4t/spec/hold_access/sf_temp_0_vdd_1.32 build/real_cycle

.. list-table::
   :header-rows: 1

   * - Point
     - Mean, stretched
     - Mean, real
     - Highest, stretched
     - Highest, real
     - Drift over the real run
   * - Nominal
     - 0.1599 V
     - 0.1592 V
     - 0.1792 V
     - 0.1789 V
     - -0.20 mV in 20 us
   * - Four sigma
     - 0.3193 V
     - 0.3185 V
     - 0.3389 V
     - 0.3386 V
     - -0.24 mV in 20 us

The real cycle sits 0.3 mV to 0.8 mV below the stretched one and still drifts down by about 0.2 mV in its 20 us, so the stretch errs by millivolts on the safe side, against a margin of 261 mV at four sigma. The test ``sigma-access-real-cycle`` repeats the comparison on the schematic. The starting budget of the plan, the input level at 20 mV for 2 ns of every 10 ns cycle with writes for 1.5 ns, holds with that margin, so neither the input level, its time in the cycle nor the cell has to move.

Read disturb under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``disturb`` bench drives the word line from an ideal source, from ``vneg`` up to ``vread`` plus its tolerance, 0.408 V, and back, with linear ramps that span ``read_edge`` and ``wl_fall`` from 10% to 90%. The source is stiff and feeds the access gates' channel charge at once, so it kicks the storage nodes at least as hard as a driver with the same edges. The rows ``read_disturb`` and ``disturb_mismatch`` both use the bench. Before the read rail the same source rose to the clamp's level, and before that a schematic stand-in of the pull-up and clamp raised the word line itself. The stand-in could not follow ``read_edge``, since its edges were set by the pull-up's current into the row. With the first read path it rose in 2.05 ns at FF, 85 C and 1.08 V with its gate ramp of 1.0 ns, and still in 1.79 ns with a ramp of 0.2 ns, so neither the plan's edge nor a fault in it reached the cell.

``disturb_mismatch`` reads at ten conditions, every corner at 1.08 V and at 0 C and 85 C, each with its own four-sigma point, at the parameter file's 2.0 ns read edge, from the written state and from settled standby, once at the point and once in each of 40 fixed-seed samples. The read level is a rail of its own, so the latch pMOS is weakest against the access device at the lowest supply. For the search by area's cell the nominal reads came closest at 1.08 V at every corner, and at 0 C or 85 C, never at 27 C. Four-sigma searches of the same cell at SF, 0 C, 1.2 V and 1.32 V, SS, 0 C, 1.32 V and FF, 85 C, 1.2 V left the nodes 0.802 V, 0.837 V, 1.038 V and 0.952 V apart, none closer than the ten conditions' least (one-off runs of ``bonsize::sigma::disturb`` with those conditions, not kept). Until this change the row read only at FS, 85 C, 1.08 V and its bench refused a point found anywhere else. A random draw of faults on the parameter file, which doubled the access length to 3.0 um, moved the tightest read to SF, 0 C, 1.08 V, and the planted fast read edge moved it to FF, 85 C, 1.08 V, so both ended in that refusal and neither was judged.

For the search by area's cell the nominal reads come closest at FS, 85 C, 1.08 V, but the four-sigma point comes closest at SF, 0 C, 1.08 V, where a stronger off pMOS above the stored-0 node and a weaker access device below it (shifts of 8.2, -0.3, -20.7 and -3.3 mV) leave the nodes 0.762 V apart on the schematic against 0.883 V nominally. The figures below come from the clean-clone CI run of commit 87ec6ba (CI time), the extracted cell's from its sign-off stage and the schematic's from its ``make sigma4`` stage.

.. list-table::
   :header-rows: 1

   * - Condition
     - Nominal, schematic
     - Four sigma, schematic
     - Four sigma, extracted
     - 40 samples, extracted
   * - TT, 0 C
     - 0.909 V
     - 0.891 V
     - 0.896 V
     - 0.902 V to 0.914 V
   * - TT, 85 C
     - 0.861 V
     - 0.841 V
     - 0.847 V
     - 0.852 V to 0.867 V
   * - SS, 0 C
     - 0.922 V
     - 0.905 V
     - 0.914 V
     - 0.923 V to 0.931 V
   * - SS, 85 C
     - 0.889 V
     - 0.873 V
     - 0.881 V
     - 0.885 V to 0.896 V
   * - FF, 0 C
     - 0.875 V
     - 0.852 V
     - 0.856 V
     - 0.862 V to 0.879 V
   * - FF, 85 C
     - 0.825 V
     - 0.801 V
     - 0.806 V
     - 0.810 V to 0.831 V
   * - SF, 0 C
     - 0.883 V
     - 0.762 V
     - 0.775 V
     - 0.831 V to 0.915 V
   * - SF, 85 C
     - 0.892 V
     - 0.877 V
     - 0.882 V
     - 0.886 V to 0.897 V
   * - FS, 0 C
     - 0.878 V
     - 0.853 V
     - 0.859 V
     - 0.865 V to 0.883 V
   * - FS, 85 C
     - 0.816 V
     - 0.786 V
     - 0.794 V
     - 0.799 V to 0.824 V

The figures are the closest approach of the checked cells' storage nodes, all at 1.08 V. Every node ended 0.540 V on its own side of ``vdd/2`` at all ten points and in all 400 samples, and the stored-0 nodes were kicked to 0.294 V at most, at SF, 0 C. The row adds 360 command runs of two reads each to the sign-off stage and nine four-sigma searches to ``make sigma4`` (CI time).

The planted fault ``fast_read_edge`` sets ``read_edge`` back to 0.4 ns, the edge at which the plan's probe cell lost 12 of 40 samples. The row now judges the fault's copy at all ten conditions, and the search by area's cell keeps its data there too (the fault's copy in the same CI run). Every node ended 0.540 V on its own side in every sample and at every point. The nodes came closest at SF, 0 C, 1.08 V, 0.697 V apart at the four-sigma point on the extracted cell (0.650 V on the schematic), and the stored-0 nodes were kicked to 0.422 V at most. The fault is not caught and stays open as ``sram4t:faults:fast_read_edge``, now as a miss with these figures rather than an error.

Read current
~~~~~~~~~~~~

The project row ``read_current`` runs the ``read_current`` bench at the 45 conditions. Its operating point holds the word line at ``vread`` less 20 mV, 0.378 V, and the bitlines at 20 mV, and ``bin/bonsize read_current`` prints the lesser of the two data states' currents into the stored-1 bitline. In the clean-clone CI run the extracted cell gave 1.237 uA at SS, 0 C, 1.08 V, its least, up to 4.894 uA at FF, 85 C, 1.32 V, and met the 1.0 uA floor at every condition (Read level).

Two tests compare the figure with simulations written another way, on the schematic at TT, 27 C, 1.2 V. The ``disturb`` bench, with its word line set to the same 0.378 V, gave a transient ``read_ua`` of 2.8194 uA over the last 0.5 ns at the level, against 2.8194 uA from the operating point (``benches-read-current-transient``, within 5%). A DC sweep of one cell's word line from 0 V to 0.6 V in 5 mV steps, read at 0.378 V, gave 2.8166 uA (``benches-read-current-sweep``, within 1%). The test ``map-against-benches`` holds the search's map of read levels to the ``snm`` and ``read_current`` benches at the same levels.

The first read path, the clamp, gave these figures in one run of the ``disturb`` bench on the extracted chosen cell at all 45 conditions::

    signoff sim signoff/sram4t.toml disturb

.. list-table::
   :header-rows: 1

   * - Condition
     - Read level
     - ``read_ua``
   * - SS, 0 C, 1.08 V
     - 0.240 V
     - 0.037 uA
   * - SS, 27 C, 1.08 V
     - 0.262 V
     - 0.150 uA
   * - FS, 0 C, 1.08 V
     - 0.223 V
     - 0.166 uA
   * - SF, 85 C, 1.32 V
     - 0.512 V
     - 7.7 uA
   * - FF, 85 C, 1.32 V
     - 0.477 V
     - 9.5 uA

The clamp held the read level between 0.22 V and 0.51 V, near or below the threshold of the 1.5/2.0 um access device, so the read current spread 250 times over the 45 conditions and fell to 37 nA at SS, 0 C and 1.08 V, against the 1.0 uA that the sense budget needs (plan, Read timing). That is why the read level now comes from ``vread`` (Read level).

Read level
----------

The word line reads at the rail ``vread``, 0.398 V, which the search chose in the middle of the chosen cell's window (Search, Pass 2). The read rows run at ``vread`` plus its tolerance of 10 mV, 0.408 V, and ``read_current`` at ``vread`` less 20 mV, 0.378 V. The figures below come from one run of ``benches/read_window.tcl``, with both bitlines at 20 mV, on the extracted ``bitcell4t`` that the sign-off built from the chosen sizes, which wrote ``results/read_window.csv``::

    tclsh benches/read_window.tcl build/signoff/sram4t/netlists/bitcell4t.spice build/read_window

The clamp's figures are those of the first read path, from one run of the ``disturb`` bench on the extracted cell at all 45 conditions (Read current).

.. list-table::
   :header-rows: 1

   * - Condition
     - Clamp's level
     - Clamp's ``read_ua``
     - ``read_ua`` at 0.378 V
     - Read margin at 0.408 V
   * - SS, 0 C, 1.08 V
     - 0.240 V
     - 0.037 uA
     - 1.237 uA
     - 293.7 mV
   * - SS, 27 C, 1.08 V
     - 0.262 V
     - 0.150 uA
     - 1.502 uA
     - 267.2 mV
   * - FS, 0 C, 1.08 V
     - 0.223 V
     - 0.166 uA
     - 3.151 uA
     - 180.8 mV
   * - FS, 85 C, 1.08 V
     -
     -
     - 3.894 uA
     - 107.0 mV
   * - SF, 85 C, 1.32 V
     - 0.512 V
     - 7.7 uA
     - 2.721 uA
     - 388.8 mV
   * - FF, 85 C, 1.32 V
     - 0.477 V
     - 9.5 uA
     - 4.894 uA
     - 302.0 mV

Over the 45 conditions the clamp's level ran from 0.22 V to 0.51 V and its read current spread 250 times. At the fixed rail the read current runs from 1.237 uA at SS, 0 C, 1.08 V to 4.894 uA at FF, 85 C, 1.32 V, four times, and the read margin from 107.0 mV at FS, 85 C, 1.08 V to 465.5 mV at SS, 0 C, 1.32 V.

Each end of the window comes from one condition. The read margin at FS, 85 C, 1.08 V falls by about 2 mV for each millivolt of word line, and the read current at SS, 0 C, 1.08 V rises by about 1.7% for each millivolt.

.. list-table::
   :header-rows: 1

   * - Word line
     - Read margin at FS, 85 C, 1.08 V
     - Read current at SS, 0 C, 1.08 V
   * - 0.36 V
     - 200 mV
     - 0.904 uA
   * - 0.37 V
     - 181 mV
     - 1.08 uA
   * - 0.38 V
     - 162 mV
     - 1.28 uA
   * - 0.39 V
     - 142 mV
     - 1.50 uA
   * - 0.40 V
     - 123 mV
     - 1.74 uA
   * - 0.41 V
     - 103 mV
     - 2.01 uA
   * - 0.42 V
     - 83 mV
     - 2.29 uA
   * - 0.43 V
     - 63 mV
     - 2.61 uA
   * - 0.44 V
     - 43 mV
     - 2.94 uA

The read current reaches 1.0 uA at 0.3656 V, so with 10 mV of tolerance and 10 mV of settling ``vread`` may go down to 0.3856 V. The read margin falls to 80 mV at 0.4215 V, so with 10 mV of tolerance ``vread`` may go up to 0.4115 V. The window is 25.9 mV wide and its middle 0.398 V, the same as on the schematic in the search, since extraction adds only capacitance and the operating points do not see it. The figures at 0.38 V, 0.40 V and 0.42 V repeat the plan's probe (plan, Read timing).

At 0.408 V the ``disturb`` bench kept every node at least 0.540 V from ``vdd/2`` at all 45 conditions under both transistor models. The nodes came closest at FS, 85 C, 1.08 V, 0.744 V apart with the default model and 0.767 V with ``rfmode=1``, and the largest device voltage of a read was 1.479 V and 1.470 V. With the clamp the nodes came within 0.811 V at the four-sigma point at FF, 85 C, 1.08 V (Read disturb under mismatch). The higher level at hot corners reads harder, and nominal read disturb is now closest at FS, 85 C, 1.08 V, one of the ten conditions of ``disturb_mismatch``.

Leakage tables
--------------

``make leakage`` writes the tables of the chosen access and latch devices at the 45 cell conditions into ``build/leakage/``, which is the command ``bin/bonsize characterise --tables build/leakage``. It characterises the devices with ``pre_layout=0``, as the search and the extracted cell take them, and the Knee, Drift, Standby estimate and Solver speed sections below use those tables of the chosen cell. The README gives the grid. Three findings on the way shaped it, each from one-off runs at TT, 27 C, 1.2 V and SF, 0 C, 1.32 V that are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Finding
     - Effect
     - What the tables do
   * - At ngspice's default ``abstol`` of 1 pA, a DC sweep accepts each gate step after one Newton step from the last point's linearisation
     - Picoampere drain currents came out 15% to 20% below an operating point at the same bias, and the solved stored-0 node at SF, 0 C, 1.32 V fell 35 mV below ngspice's
     - Each deck sets ``abstol=1e-15``
   * - At ``abstol=1e-18`` the first operating point of the pMOS deck failed all its stepping, and from then on the gate ammeter carried an extra 1 pS times the gate voltage
     - The gate current of the off pMOS read 1.38 pA instead of 0.063 pA, and the stored-0 node moved 118 mV
     - A run fails on any stepping or convergence failure in its log, and on any point whose four terminal currents do not add up to zero
   * - Near its source the drain current is far from exponential in the drain voltage, while the solver interpolates on the logarithm
     - With drain points only out to 1 mV from the source, the stored-0 node at TT, 27 C, 1.2 V came out at 11 mV against 4.8 mV in ngspice, and the array current a factor of ten low
     - The grid adds points at 2 mV, 5 mV and 10 mV from each source, and the solver takes the array current from the latch devices' drain and gate currents, since the on pMOS's source current keeps its sign but is linear within a microvolt of ``vdda``

``make leakage`` took 75 s for the chosen cell's devices in the clean-clone CI run on 8 cores. One table holds about 45,000 points and loads in about 0.5 s (Solver speed).

The tables that ``make`` built at first held the schematic devices with the kit's default ``pre_layout=1``, while the extracted cell's devices take ``pre_layout=0`` and their drawn diffusion areas. For the first cell the solver's stored-0 node at SF, 0 C, 1.32 V was 590.6 mV from the first and 555.0 mV from the second, the same 36 mV as between its schematic and its extracted cell (Extracted cell). The search and ``make leakage`` therefore characterise their devices with ``pre_layout=0``.

Solver against the extracted cell
---------------------------------

The project row ``solver_agree`` runs ``bin/bonsize agree`` at the 45 conditions. It characterises the four devices of the extracted netlist with signoff's model lines, runs the hold operating points of both data states, and solves the same states. The table is of the first cell, from the command logs of the clean-clone CI run of that cell (``signoff run signoff/sram4t.toml``, bench ``solver``), state a, which equals state b to the last digit. For the chosen cell the same row gives at most 1.40 mV, at SF, 0 C, 1.08 V (Extracted cell).

    =======  ====  ======  ===========  ===========  ===========  ===========
    Corner   Temp  Supply  Solver       ngspice      Stored-0     Stored-1
             (C)   (V)     stored-0     stored-0     apart (mV)   apart (mV)
                           (mV)         (mV)
    =======  ====  ======  ===========  ===========  ===========  ===========
    TT       0     1.08    4.87         4.80         0.07         0.0001     
    TT       0     1.20    6.85         6.43         0.43         0.0001     
    TT       0     1.32    9.10         8.79         0.31         0.0000     
    TT       27    1.08    3.94         3.60         0.34         0.0003     
    TT       27    1.20    4.53         4.31         0.21         0.0002     
    TT       27    1.32    5.38         5.26         0.12         0.0002     
    TT       85    1.08    5.40         5.28         0.13         0.0021     
    TT       85    1.20    6.17         5.85         0.32         0.0027     
    TT       85    1.32    6.97         6.52         0.44         0.0024     
    SS       0     1.08    8.43         8.01         0.42         0.0000     
    SS       0     1.20    13.99        13.05        0.94         0.0000     
    SS       0     1.32    23.71        22.49        1.22         0.0000     
    SS       27    1.08    2.49         2.32         0.17         0.0000     
    SS       27    1.20    3.70         3.35         0.35         0.0000     
    SS       27    1.32    4.99         4.98         0.00         0.0000     
    SS       85    1.08    2.01         2.01         0.00         0.0001     
    SS       85    1.20    2.45         2.29         0.16         0.0002     
    SS       85    1.32    2.95         2.67         0.29         0.0003     
    FF       0     1.08    15.04        13.95        1.09         0.0004     
    FF       0     1.20    17.59        16.70        0.89         0.0003     
    FF       0     1.32    20.53        20.31        0.22         0.0003     
    FF       27    1.08    15.83        14.75        1.08         0.0012     
    FF       27    1.20    17.90        17.09        0.81         0.0009     
    FF       27    1.32    19.99        19.98        0.01         0.0006     
    FF       85    1.08    22.30        21.45        0.86         0.0101     
    FF       85    1.20    26.18        24.26        1.93         0.0077     
    FF       85    1.32    30.08        27.61        2.47         0.0061     
    SF       0     1.08    380.89       381.15       0.26         0.0000     
    SF       0     1.20    466.67       466.97       0.30         0.0000     
    SF       0     1.32    555.00       555.36       0.36         0.0000     
    SF       27    1.08    286.46       286.58       0.12         0.0001     
    SF       27    1.20    363.29       363.09       0.19         0.0001     
    SF       27    1.32    442.99       443.14       0.15         0.0001     
    SF       85    1.08    266.11       266.12       0.01         0.0021     
    SF       85    1.20    334.99       335.00       0.01         0.0019     
    SF       85    1.32    406.47       406.12       0.34         0.0016     
    FS       0     1.08    0.80         0.60         0.20         0.0002     
    FS       0     1.20    0.94         0.86         0.08         0.0002     
    FS       0     1.32    1.32         1.24         0.07         0.0001     
    FS       27    1.08    0.60         0.36         0.24         0.0003     
    FS       27    1.20    0.70         0.46         0.24         0.0004     
    FS       27    1.32    0.80         0.60         0.20         0.0004     
    FS       85    1.08    0.80         0.60         0.20         0.0005     
    FS       85    1.20    0.84         0.67         0.18         0.0010     
    FS       85    1.32    0.89         0.75         0.14         0.0017     
    =======  ====  ======  ===========  ===========  ===========  ===========

The stored-0 node agrees within 2.5 mV at every condition, the largest difference at FF, 85 C, 1.32 V, where the node sits at 30 mV on the steep part of the access device's drain curve. The stored-1 node agrees within 0.01 mV. The row's 50 mV aim is met with a margin of 20 times. The bit's ``vdda`` current agrees within 0.3% and the standby ratio within 0.002 at every condition.

The test file ``tests/agreement.test`` compares the solver with ngspice on the schematic at one or two conditions, each for a kind of figure that the row does not cover.

.. list-table::
   :header-rows: 1

   * - Test
     - Condition
     - Solver
     - ngspice
   * - ``agreement-shift``, access0 +5 mV
     - SF, 0 C, 1.32 V
     - moves the node +97.8 mV
     - +98.1 mV
   * - ``agreement-shift``, latch0 -20 mV
     - SF, 0 C, 1.32 V
     - +324.2 mV
     - +324.8 mV
   * - ``agreement-shift``, latch1 +20 mV
     - SF, 0 C, 1.32 V
     - -5.8 mV
     - -5.8 mV
   * - ``agreement-drift``, ``vneg`` 0 V to -50 mV
     - SF, 0 C, 1.32 V
     - 162.6 mV to 1086.5 mV
     - 162.8 mV to 1090.2 mV, lost together at -70 mV
   * - ``agreement-duty``, bitline at 0.1 V for 30% of a 100 ns cycle
     - SF, 85 C, 1.32 V
     - 701.7 mV
     - 702.7 mV after 600 cycles, from 0.1 V below and above
   * - ``agreement-knee``
     - SF, 0 C and 85 C, 1.32 V
     - -0.141 V and -0.282 V
     - -0.139 V and -0.280 V

The shifts are independent sources in series with the gates, since the kit's device subcircuits fix ``delvto`` at 0. In the duty test the node sits at 409 mV with the bitline held at 0 V, and the state is lost with it held at 0.1 V or at the cycle's mean of 30 mV, so a solver that averaged levels or did not average at all would miss by far.

When a state counts as lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Far below the knee both storage nodes drift up towards ``vdd``, a few millivolts apart, and whether the state survives there turns on currents that the tables give only to a few percent. The solver therefore counts the stored-1 node as collapsed once it lies within a tenth of ``vdd`` of the stored-0 node, and ``solver_agree`` holds ngspice's operating point to the same rule. In one-off operating points at TT, 27 C, 1.32 V, not kept in the repository, ngspice's nodes lay 92 mV and 108 mV apart at -0.20 V and -0.25 V, where the solver reports lost, and at -0.30 V ngspice and the solver both hold with the stored-0 node at 1.171 V. At SF, 0 C, 1.32 V and -60 mV ngspice's nodes lay 2 mV apart, and the solver had held them 18 mV apart before the rule.

Knee
----

For the chosen cell's 1.5/2.0 um access device, ``bin/bonsize knee --vdd 1.2`` on the tables of ``make leakage`` gives the word-line level below which the access device's drain current at ``vdd`` stops falling.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 85 C
   * - TT
     - -0.185 V
     - -0.230 V
     - -0.329 V
   * - SS
     - -0.173 V
     - -0.221 V
     - -0.324 V
   * - FF
     - -0.191 V
     - -0.235 V
     - -0.328 V
   * - SF
     - -0.180 V
     - -0.226 V
     - -0.327 V
   * - FS
     - -0.188 V
     - -0.233 V
     - -0.329 V

The 4-kb negative word-line paper (Section II-A) gives -0.4 V for its 0.18 um process at 1.8 V, and the command prints that figure beside each of ours for comparison only. On this kit the knee lies between -0.173 V and -0.329 V, and the paper's level would lie below the kit's -0.33 V floor. Every knee stays above the floor, but at 85 C only by 1 mV to 6 mV, so the knee, not the floor, is the deepest useful word-line level at every condition. The chosen -39 mV lies 134 mV above the shallowest knee, at SS and 0 C, so the floor does not limit ``vneg``. CI's estimates stage prints the 27 C column on every run.

Drift
-----

For the chosen cell, ``bin/bonsize drift --corner tt --temp 27 --vdd 1.2 --vdd 1.32 --levels 0,-0.025,-0.05,-0.075,-0.1,-0.125,-0.15,-0.2,-0.25,-0.3,-0.33`` gives the stored-0 voltage against ``vneg``.

.. list-table::
   :header-rows: 1

   * - ``vneg`` (V)
     - 1.2 V
     - 1.32 V
   * - 0
     - 0.8 mV
     - 0.9 mV
   * - -0.025
     - 1.4 mV
     - 1.9 mV
   * - -0.05
     - 3.4 mV
     - 4.4 mV
   * - -0.075
     - 7.4 mV
     - 10.0 mV
   * - -0.1
     - 18.2 mV
     - 29.5 mV
   * - -0.125
     - 61.4 mV
     - 126 mV
   * - -0.15
     - 266 mV
     - 352 mV
   * - -0.2
     - 790 mV
     - 811 mV
   * - -0.25
     - 903 mV
     - 911 mV
   * - -0.3
     - 885 mV
     - 893 mV
   * - -0.33
     - 861 mV
     - 871 mV

The paper (Section II-C) reports the stored-0 node settling at 1.23 V, 68% of its 1.8 V supply, and the command prints that figure beside each of ours for comparison only. At TT and 27 C the state holds at every level of the table, down to the floor. The node rises steeply below -0.1 V, peaks near -0.26 V at 905 mV, 75% of ``vdd``, at 1.2 V and at 913 mV, 69%, at 1.32 V, and falls a little towards the floor. The same command with levels from -0.15 V to -0.3 V in 5 mV steps places the crossings. The hold row's 0.6 V is reached between -0.175 V and -0.180 V at 1.2 V and between -0.170 V and -0.175 V at 1.32 V. The node passes 68% of ``vdd`` between -0.205 V and -0.210 V at 1.2 V, and between -0.230 V and -0.235 V at 1.32 V, where it drops back below 68% between -0.290 V and -0.295 V.

Hold is tightest at SF, 0 C, 1.32 V. There, ``bin/bonsize drift --corner sf --temp 0 --vdd 1.32`` with levels from 0 V to -0.2 V in 5 mV steps puts the node at 0.6 V near -91 mV and at 68% of ``vdd``, 0.898 V, near -111 mV, interpolating between the steps. The state holds at 1.182 V at -145 mV and is lost from -150 mV. At the chosen -39 mV the node sits at 81 mV (``bin/bonsize solve --corner sf --temp 0 --vdd 1.32``), so nominal hold leaves about 52 mV of ``vneg`` to the 0.6 V limit and no longer pins ``vneg``. The chosen cell's window ends at -23 mV on the standby ratio and at -55 mV on ``hold_access`` at four sigma (Search, Chosen cell against the probes).

Standby estimate
----------------

At TT and 27 C, the chosen cell's ``vdda`` current and the ratio of the current at -39 mV to that at 0 V, from three sources. The schematic tables are those of ``make leakage`` (``bin/bonsize standby --corner tt --temp 27``). The extracted tables and the extracted operating point come from the ``solver`` bench, which characterises the four devices as Magic extracted them and runs ngspice's hold operating point of the extracted cell. You run it after ``make`` with these commands, and each prints ``idda_solver_pa`` and ``ratio_solver`` from the tables and ``idda_op_pa`` and ``ratio_op`` from the operating point.

::

    signoff sim signoff/sram4t.toml solver --corner tt --at vdd=1.08
    signoff sim signoff/sram4t.toml solver --corner tt --at vdd=1.2
    signoff sim signoff/sram4t.toml solver --corner tt --at vdd=1.32

.. list-table::
   :header-rows: 1

   * - Supply
     - Schematic tables
     - Extracted tables
     - Extracted operating point
   * - 1.08 V
     - 109.3 pA, 0.299
     - 109.3 pA, 0.299
     - 109.3 pA, 0.299
   * - 1.2 V
     - 115.3 pA, 0.301
     - 115.3 pA, 0.301
     - 115.3 pA, 0.301
   * - 1.32 V
     - 121.7 pA, 0.304
     - 121.7 pA, 0.304
     - 121.7 pA, 0.304

The three sources agree to the digits shown, and the operating point lies within 0.02 pA and 0.0001 of the extracted tables at every supply. ``make leakage`` characterises the schematic's devices with ``pre_layout=0``, as Magic's netlist sets it, so only the drawn diffusion areas separate its tables from the extracted ones, and they make no visible difference here. These are one cell's figures. The ``standby`` row takes the macro's ``vdda`` current, with both data states and the bitlines' leakage, and waits for the macro.

Solver speed
------------

``tclsh benches/solver_benchmark.tcl`` solves the chosen cell at the 45 conditions from the tables of ``make leakage`` and then runs the same 45 hold operating points of the schematic in ngspice, one at a time, on one core each. Its schematic takes ``pre_layout=0`` on every device, as the tables do. One run with ``nice tclsh benches/solver_benchmark.tcl`` on the 8-core machine gave these figures. The run shared the machine with a search using eight workers, so the times are upper bounds.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - For each condition
   * - Loading the 45 tables
     - 22.9 s
     - 508 ms
   * - Solving
     - 0.72 s
     - 15.9 ms
   * - ngspice operating points
     - 4.20 s
     - 93.3 ms

ngspice takes 5.9 times as long as the solver, and 0.2 times as long as the solver with its loading. The search loads each condition's tables once for all its candidates, so the solving time is what scales with the grid. The largest stored-0 difference in the same run was 1.40 mV at SF, 0 C, 1.08 V.

An earlier run gave the schematic the kit's default ``pre_layout=1`` against tables of ``pre_layout=0``, and its largest difference was 19.94 mV at SF, 0 C, 1.32 V, where the stored-0 node sat at 101.2 mV with ``pre_layout=1`` and at 81.1 mV with ``pre_layout=0``, against the solver's 81.3 mV. The benchmark now compares like with like.

CI time
-------

One run of ``.ci/run`` on a clean clone of the commit that added ``bitcell6t``, with an empty ``HOME`` on the 8-core machine, gave the first column, and a run of the next commit, which added the drawable-range script ``layout/corners.sh`` and changed only documents besides, pinned to two processors with ``taskset -c 0,1``, the second. The other two come from earlier commits: the one that moved the read benches onto ``vread``, on 8 cores, and the one before it, which reran the search with the clamp, on 2. Every run ended ``SIGNOFF OPEN`` with every failing item on the pending list, and exit 0.

.. list-table::
   :header-rows: 1

   * - Stage
     - 6T cell, 8 cores
     - 6T cell, 2 cores
     - Read rail, 8 cores
     - Clamp, 2 cores
   * - Build
     - 1 s
     - 1 s
     - 1 s
     - 0 s
   * - Leakage tables
     - 61 s
     - 63 s
     - 63 s
     - 92 s
   * - Four-sigma points
     - 58 s
     - 70 s
     - 53 s
     - 90 s
   * - Solver estimates
     - 6 s
     - 5 s
     - 7 s
     - 6 s
   * - Tests
     - 82 s
     - 95 s
     - 66 s
     - 71 s
   * - Sign-off
     - 184 s
     - 446 s
     - 189 s
     - 598 s
   * - Whole run
     - 6 min 32 s
     - 11 min 20 s
     - 6 min 19 s
     - 14 min 17 s

With the 6T cell the sign-off stage spent 59 s on 8 cores and 214 s on 2 on the rows, and 126 s and 232 s on the two planted faults, each of which then rebuilt a copy with its leakage tables and four-sigma points. The 6T rows add 135 short runs at the 45 conditions and 40 mismatch samples of its read margin, and ``tests/bitcell6t.test`` adds four Magic drawings and one candidate of the 6T sizing at the 45 conditions, 16 s on the idle 8-core machine. The ``fast_read_edge`` copy ended early then, because its ``disturb_mismatch`` runs stopped at the bench's check of the condition, which the row's ten conditions have since replaced (Read disturb under mismatch). With the clamp, the sign-off stage spent 241 s on the rows and 356 s on the faults on two processors.

A run of ``.ci/run`` on a clean clone of the commit that adopted the search by area's cell, on the 8-core machine with an empty ``HOME``, took 6 min 26 s: 0 s to build, 60 s for the leakage tables, 53 s for the four-sigma points, 5 s for the solver estimates, 84 s for the tests and 183 s for sign-off, of which 128 s went on the planted faults. It ended ``SIGNOFF OPEN`` with exit 0. That commit was not run on two processors.

A run of ``.ci/run`` on a clean clone of commit 87ec6ba, which judges ``disturb_mismatch`` at its ten conditions, on the 8-core machine with an empty ``HOME`` and a ``python3`` first on ``PATH`` from a virtual environment made without matplotlib, took 12 min 49 s and ended ``SIGNOFF OPEN`` with exit 0. It installed matplotlib and numpy into that environment from the package registry in 9 s, then took 1 s to build, 66 s for the leakage tables, 167 s for the four-sigma points, 7 s for the solver estimates, 112 s for the tests and 407 s for sign-off, of which 141 s went on the rows and 265 s on the planted faults. Against the run of the adopted cell, the four-sigma points took 114 s more for the nine added searches of 60 reads, and the rows 73 s more and the faults 137 s more for the 360 added command runs of ``disturb_mismatch`` in the clean reference and the ``fast_read_edge`` copy. Each fault's copy now rebuilds only what its row reads, so neither characterises its devices again, and only ``fast_read_edge`` repeats the read-disturb searches of ``make sigma4``. Two runs of commit 1476017, which differs from 87ec6ba only in marking the tightest condition and in documents, ended ``SIGNOFF OPEN`` with exit 0 and all 647 tests passing. On the 8-core machine with the system's interpreter first on ``PATH`` it took 13 min 16 s, with 177 s for the four-sigma points and 423 s for sign-off. Pinned to two processors with ``taskset -c 0,1``, with a virtual environment made without matplotlib first on ``PATH``, it took 28 min 35 s: 13 s to install matplotlib and numpy, 75 s for the leakage tables, 292 s for the four-sigma points, 115 s for the tests and 1,213 s for sign-off, of which 490 s went on the rows and 722 s on the planted faults. The two-processor run took 2.5 times as long as the 6T cell's, and ``disturb_mismatch`` with its searches and its copy in the ``fast_read_edge`` fault is most of the difference.

The mismatch rows added these runs to each CI run.

.. list-table::
   :header-rows: 1

   * - Where
     - ngspice runs
   * - ``make sigma4``, read disturb
     - 45 nominal reads and 60 reads of the four-sigma search at each of ten conditions
   * - ``hold_mismatch``
     - 80 operating points and sweeps, a sample and the four-sigma point in each of 40 runs
   * - ``hold_access``
     - 1 transient of 3 ms, about 15 s
   * - ``disturb_mismatch``
     - 800 reads, a sample and the four-sigma point in each of 40 runs at each of ten conditions
   * - The ``fast_read_edge`` fault
     - a copy's 645 reads of ``make sigma4`` for read disturb and the 800 reads of ``disturb_mismatch``, besides the 800 of the clean reference
   * - Tests
     - 13, in ``sigma.test`` and ``benches.test``

Before these rows, with the chosen cell, the whole run took 4 min 21 s on 8 cores and 8 min 2 s on 2, with 131 s and 347 s for the sign-off stage. The first cell's run took 2 min 56 s and 5 min 53 s. CI does not run the search. The ``_nqs`` twins and the macro are not in these times.

4T against 6T
-------------

``bitcell6t`` is a conventional 6T cell of the same ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices, drawn by ``cells/bitcell6t.tcl`` under the SG13G2 rules that ``bitcell4t`` uses, with the same substrate and n-well ties and rails on its bottom and top edges and the word-line strap at the same place. Its bitlines are precharged to ``vdd``, as a 6T cell reads, and its word line rests at 0 V. The figures below are of both extracted cells, from ``signoff run signoff/sram4t.toml`` at the commit that added the 6T cell, and the sizing figures are from the schematic.

Sizing the 6T cell
~~~~~~~~~~~~~~~~~~

``tclsh bin/bonsize size6t --limit 60 --workers 8`` ordered the 1,600 candidates of ``design/grid6t.tcl`` by painted area and simulated them at the 45 conditions, smallest first. The first candidate, with every device at 0.30/0.13 um, met both rows: a least read margin of 166.2 mV at FS, 85 C, 1.08 V and a slowest write of 0.378 ns at SF, 0 C, 1.08 V. The run took 15 s on 8 workers. Its cell ratio and pull-up ratio are both 1.0. Every channel equals the 0.30 um contact pad, because a narrower channel moves the contacts beside it 30 nm further from its gate and a wider one raises its strip. A cell ratio of 1.5, with a 0.20 um access device, paints 10.93 um2 against 10.51 um2, 4% more, and the rows do not ask for it. The lengths sit at the kit's 0.13 um minimum, which is a rule limit, not an edge of the grid.

The drawing declares the sizes it can draw, 0.15 um to 0.6 um for the access and pull-up widths, 0.15 um to 0.8 um for the pull-down width and 0.13 um to 0.5 um for every length. ``layout/corners.sh bitcell6t tests/cases/bitcell6t/corners.txt build/corners`` drew the cell at the 12 sizes of that list, which hold both ends of every size and lengths unequal between the strips, and signoff's ``drc`` and ``lvs`` passed on each. An earlier run of the same check at eight sizes, before the script was written, failed ``drc`` at five of them on two faults in the drawing, both since mended: the word-line poly took the access device's length and reached the substrate tie at 0.5 um, and unequal inverter lengths left a poly notch, then a poly too close to a contact column, beside a contact pad.

Areas
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ``bitcell4t``
     - ``bitcell6t``
     - Ratio
   * - Outline, the cell's pitch in an array
     - 3.65 um by 4.80 um, 17.52 um2
     - 2.55 um by 2.93 um, 7.47 um2
     - 2.34
   * - Bounding box, the stretch rows ``area_4t`` and ``area_6t``
     - 22.18 um2
     - 10.61 um2
     - 2.09

The specification asks for the 4T at least 20% below the 6T, a ratio of at most 0.8, so the 4T misses the area row by a factor of 2.6 on signoff's figures. signoff measures the whole drawn bounding box, which holds the n-well 0.24 um beyond each side and above the n-well tie, and 0.03 um of pSD that Magic grows below the substrate tie. The drawing scripts' own arithmetic gives the painted box without that pSD, 22.05 um2 and 10.51 um2, equal to Magic's bounding box (``tests/bitcell6t.test``). The goal ``area_ratio_4t_6t`` prints the ratio on every run.

Margins side by side
~~~~~~~~~~~~~~~~~~~~

The 4T reads with its word line at ``vread`` plus its tolerance, 0.408 V, and its bitlines at 20 mV, the 6T with its word line and bitlines at ``vdd``. Both write with the word-line pulse of the ``write`` bench, the 4T from ``vneg`` and the 6T from 0 V. Standby per bit is the current from the sources at ``vdd``: ``vdda`` for the 4T, whose bitlines sit at 0 V, and ``vdda`` with the precharged bitlines for the 6T. The worst condition is the least margin, the slowest write and the largest current over the 45 conditions.

.. list-table::
   :header-rows: 1

   * - Figure
     - 4T at TT, 27 C, 1.2 V
     - 4T worst
     - 6T at TT, 27 C, 1.2 V
     - 6T worst
   * - Read margin
     - 314.4 mV
     - 107.0 mV, FS, 85 C, 1.08 V
     - 217.7 mV
     - 166.2 mV, FS, 85 C, 1.08 V
   * - Read margin, least of 40 mismatch samples at TT
     - 293.2 mV
     -
     - 184.2 mV
     -
   * - Write 0
     - 0.168 ns
     - 0.265 ns, SS, 85 C, 1.08 V
     - 0.317 ns
     - 0.403 ns, SF, 0 C, 1.08 V
   * - Write 1
     - 0.171 ns
     - 0.269 ns, SS, 85 C, 1.08 V
     - 0.317 ns
     - 0.402 ns, SF, 0 C, 1.08 V
   * - Stored-0 node in standby
     - 2.1 mV
     - 81.1 mV, SF, 0 C, 1.32 V
     - below 1 uV
     - 5.5 uV, FF, 85 C, 1.08 V
   * - Standby per bit
     - 115.3 pA
     - 4,630 pA, FF, 85 C, 1.32 V
     - 34.3 pA
     - 2,721 pA, FF, 85 C, 1.32 V

The 4T has the wider read margin at every condition, because its word line rises only to 0.408 V, and it writes faster, because its loads are long and narrow and it has no pull-down to overcome. It pays for both with a read current of 1.24 uA at SS, 0 C, 1.08 V (Read current) and with standby current. At TT, 27 C and 1.2 V one 4T bit draws 3.4 times the 6T's current, and 1.7 times at FF, 85 C and 1.32 V. The 4T's access devices of 1.5/2.0 um must leak more than the off pMOS above each stored-0 node, and their leakage to the grounded bitlines is the larger part of its current. The negative word line, which acts on the access devices alone, cuts the current to 0.30 of its value at 0 V (Standby estimate), so at 0 V at least 70% of it passes the access devices. That ratio is what the ``standby`` row measures, and it does not bring the 4T below the 6T. The 6T's worst read lies at FS, 85 C, 1.08 V, as the 4T's does, and its slowest write at SF, 0 C, 1.08 V, where a slow access device works against a fast pull-up.

What the 4T would need
~~~~~~~~~~~~~~~~~~~~~~

``tclsh benches/area_target.tcl`` scans 1,728 sizes of ``bitcell4t`` with the drawing's own arithmetic and keeps those that paint at most 80% of the 6T's 10.51 um2, 8.41 um2. It writes ``results/area_target.csv``.

.. list-table::
   :header-rows: 1

   * - Latch pMOS W/L
     - Largest access nMOS that fits
     - Access gate area
     - Painted area
   * - 0.15/0.13 um
     - 0.30/0.60 um
     - 0.180 um2
     - 8.39 um2
   * - 0.15/0.20 um
     - 0.30/0.30 um
     - 0.090 um2
     - 8.41 um2
   * - 0.20/0.13 um
     - 0.30/0.50 um
     - 0.150 um2
     - 8.29 um2
   * - 0.30/0.13 um
     - 0.30/0.60 um
     - 0.180 um2
     - 8.22 um2
   * - 0.30/0.20 um
     - 0.30/0.40 um
     - 0.120 um2
     - 8.36 um2

No latch of 0.30 um length or more fits with any access device. The 4T would therefore need an access gate of at most 0.18 um2 and a latch gate of at most 0.06 um2, against the chosen cell's 3.0 um2 and 0.06 um2. Even its smallest drawing, with every device at its minimum, paints 7.75 um2, 74% of the 6T, because the latch's poly runs over and under the p strip to cross-couple the loads and the access devices stand in a column of their own.

Such a cell does not hold. On tables of an access device of 0.30/0.60 um and a latch of 0.30/0.13 um, ``bin/bonsize characterise`` and ``bin/bonsize solve`` with ``BONSIZE_SIZES`` naming a copy of ``design/sizes.tcl`` with those four sizes lose the stored state at SF, 0 C and 27 C at every supply with the word line at 0 V, and at all nine SF conditions at -39 mV. The off pMOS of 0.13 um length leaks 42.6 pA per um of width at SF, 0 C, 1.32 V (plan, Known risks), far more than so small an access device carries. The area row is therefore out of reach for this cell as drawn, and the search by area will say how close a cell that meets every row comes. The row stays open as ``study:area_4t``.

Not run yet
-----------

Hold and standby of the extracted cell at both ends of the driver's tolerance on ``vneg`` are not run yet. Added storage-node capacitance is not in the search's grid, the fine stage's wider neighbourhood is not run (Search by area), and the 4T misses the area row (4T against 6T). Each is listed in ``signoff/pending``. The 6T cell's read margin under mismatch is taken at TT only, in the stretch row ``read_snm_mc_6t``, and not at its worst condition.
