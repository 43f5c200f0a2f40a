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

Leakage tables
--------------

``make leakage`` writes the tables of the chosen access and latch devices at the 45 cell conditions into ``build/leakage/``, which is the command ``bin/bonsize characterise --tables build/leakage``. The README gives the grid. Three findings on the way shaped it, each from one-off runs at TT, 27 C, 1.2 V and SF, 0 C, 1.32 V that are not kept in the repository.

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

``make leakage`` took 52 s in the clean-clone CI run on 8 cores. One table holds about 42,000 points and loads in about 0.7 s (Solver speed).

The tables that ``make`` builds hold the schematic devices, which take the kit's default ``pre_layout=1``. The extracted cell's devices take ``pre_layout=0`` and their drawn diffusion areas, and the solver's stored-0 node at SF, 0 C, 1.32 V is 590.6 mV from the first and 555.0 mV from the second, the same 36 mV as between the schematic and the extracted cell in the hold row (Extracted cell). The search has to characterise the devices as the drawing gives them, or it judges hold 36 mV too high at that condition.

Solver against the extracted cell
---------------------------------

The project row ``solver_agree`` runs ``bin/bonsize agree`` at the 45 conditions. It characterises the four devices of the extracted netlist with signoff's model lines, runs the hold operating points of both data states, and solves the same states. The table comes from the command logs of the clean-clone CI run (``signoff run signoff/sram4t.toml``, bench ``solver``), state a, which equals state b to the last digit.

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

``bin/bonsize knee --vdd 1.2`` on the tables of ``make leakage`` gives the word-line level below which the access device's drain current at ``vdd`` stops falling.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 85 C
   * - TT
     - -0.168 V
     - -0.214 V
     - -0.310 V
   * - SS
     - -0.144 V
     - -0.190 V
     - -0.292 V
   * - FF
     - -0.190 V
     - -0.233 V
     - -0.325 V
   * - SF
     - -0.157 V
     - -0.203 V
     - -0.302 V
   * - FS
     - -0.180 V
     - -0.224 V
     - -0.318 V

The 4-kb negative word-line paper (Section II-A) gives -0.4 V for its 0.18 um process at 1.8 V. On this kit the knee lies between -0.14 V and -0.33 V, always above the -0.33 V floor, so the floor does not limit ``vneg``. The chosen -25 mV is far above every knee.

Drift
-----

``bin/bonsize drift --corner tt --temp 27 --vdd 1.2 --vdd 1.32 --levels 0,-0.025,-0.05,-0.075,-0.1,-0.125,-0.15,-0.2,-0.25,-0.3,-0.33`` gives the stored-0 voltage against ``vneg``.

.. list-table::
   :header-rows: 1

   * - ``vneg`` (V)
     - 1.2 V
     - 1.32 V
   * - 0
     - 2.1 mV
     - 2.8 mV
   * - -0.025
     - 4.9 mV
     - 6.3 mV
   * - -0.05
     - 12.7 mV
     - 16.4 mV
   * - -0.075
     - 38.7 mV
     - 58.0 mV
   * - -0.1
     - 300 mV
     - 386 mV
   * - -0.125
     - 734 mV
     - 809 mV
   * - -0.15
     - 1038 mV
     - 1082 mV
   * - -0.2 and -0.25
     - lost
     - lost
   * - -0.3
     - lost
     - 1171 mV
   * - -0.33
     - lost
     - 1148 mV

The paper (Section II-C) reports the stored-0 node settling at 1.23 V, 68% of its 1.8 V supply. Here the node passes 68% of ``vdd`` near -0.13 V at TT, and the hold row's 0.6 V is reached near -0.12 V. At SF, 0 C, 1.32 V the same 0.6 V is reached near -25.5 mV (Word-line level), which is what pins ``vneg``.

Standby estimate
----------------

At TT and 27 C, the bit's ``vdda`` current and the ratio of the current at -25 mV to that at 0 V, from three sources. The schematic tables are those of ``make leakage`` (``bin/bonsize standby --corner tt --temp 27``), and the extracted tables and operating points come from the ``solver`` bench of the clean-clone CI run.

.. list-table::
   :header-rows: 1

   * - Supply
     - Schematic tables
     - Extracted tables
     - Extracted operating point
   * - 1.08 V
     - 32.9 pA, 0.471
     - 32.6 pA, 0.469
     - 32.6 pA, 0.469
   * - 1.2 V
     - 34.4 pA, 0.476
     - 34.0 pA, 0.472
     - 34.0 pA, 0.472
   * - 1.32 V
     - 36.2 pA, 0.481
     - 35.5 pA, 0.477
     - 35.5 pA, 0.476

These are one cell's figures. The ``standby`` row takes the macro's ``vdda`` current, with both data states and the bitlines' leakage, and waits for the macro.

Solver speed
------------

``tclsh benches/solver_benchmark.tcl`` solves the chosen cell at the 45 conditions from the tables of ``make leakage`` and then runs the same 45 hold operating points of the schematic in ngspice, one at a time, on one core each. One run on the 8-core machine with nothing else running gave these figures.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - For each condition
   * - Loading the 45 tables
     - 31.1 s
     - 690 ms
   * - Solving
     - 1.00 s
     - 22 ms
   * - ngspice operating points
     - 5.96 s
     - 132 ms

ngspice takes 6.0 times as long as the solver, and 0.2 times as long as the solver with its loading. The search loads each condition's tables once for all its candidates, so the solving time is what scales with the grid. The largest stored-0 difference in the same run was 2.48 mV at FF, 85 C, 1.32 V.

CI time
-------

Two runs of ``.ci/run`` on clean clones with an empty ``HOME``, the second pinned to two processors with ``taskset -c 0,1``, gave these stage times.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores
     - 2 cores
   * - Build
     - 0 s
     - 0 s
   * - Leakage tables
     - 52 s
     - 84 s
   * - Solver estimates
     - 6 s
     - 7 s
   * - Tests
     - 17 s
     - 21 s
   * - Sign-off, with the 45 ``solver`` runs
     - 100 s
     - 241 s
   * - Whole run
     - 2 min 56 s
     - 5 min 53 s

Not run yet
-----------

Hold and standby at both ends of a ``vneg`` tolerance, hold with the bitline at ``vdd`` for the share of time that writes to other rows allow, the 4T against 6T margins and the area comparison are not run yet. Each is listed under ``study:`` in ``signoff/pending``.
