# bonsize

bonsize sizes and builds a low-standby SRAM on IHP SG13G2. The memory uses the loadless four-transistor cell, with a cross-coupled pair of `sg13_lv_pmos` loads and two `sg13_lv_nmos` access devices, and holds its word lines slightly below ground in standby. The negative level cuts the access devices' leakage towards the grounded bitlines, while the same leakage still has to hold each stored-0 node against the off pMOS above it.

bonsize is a Tcl package that runs from `tclsh` and from Magic's console. It reads and writes the parameter file `design/sizes.tcl`, which the hand-drawn Magic leaf cells and their schematics both take their sizes from, characterises the kit's thin-oxide devices in ngspice, solves the cell's standby state from those tables, measures the cell's static margins from the benches' sweeps, and searches the sizes, `vneg` and the read rail `vread` against the specification. The first block is `sram4t_16x16`, a 16-word by 16-bit macro. This release builds its cell, `bitcell4t`, and signs it off on its own, together with `bitcell6t`, a conventional 6T cell drawn under the same rules, against which the specification measures the 4T cell's area.

## The macro

`sram4t_16x16` will have the ports below. It is not built yet, and the table fixes the names that every view will use.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | Inputs are captured and an access starts on the rising edge |
| `men` | input | Memory enable, active high. With `men` low the macro stays in standby |
| `wen` | input | Write enable, active high |
| `addr0` to `addr3` | input | Word address |
| `din0` to `din15` | input | Write data |
| `dout0` to `dout15` | output | Read data, held until the next read |
| `vdd` | supply | Periphery supply, 1.08 V to 1.32 V |
| `vdda` | supply | Array supply, the sources of the cells' pMOS loads |
| `vss` | supply | Ground and substrate |
| `vneg` | supply | Negative word-line rail at the level that the search chooses |
| `vread` | supply | Word-line read rail, a fixed level near 0.4 V that the search chooses, independent of `vdd` |

## Setting up

You need the tools below on `PATH` and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Version used |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| KLayout | 0.30.8 |
| netgen | 1.5.321 |
| tclsh with tcllib and tcltest | 8.6.16 |
| Python 3 with matplotlib and numpy | 3.11 or later |
| signoff | the project's sign-off |

From the repository's root, two commands build and test everything.

    make
    make test

The study's plots and their tests run with the project's Python, which the Makefile names once as `BONSIZE_PYTHON`. It is `python3`, the first on `PATH`, unless you set the variable in the environment or on make's command line, for example `make test BONSIZE_PYTHON=/usr/bin/python3`. `make python` prints the interpreter in use and `make plots` redraws `doc/front.png` and `doc/feasibility_map.png` with it.

`make` draws every leaf cell in Magic batch mode with the kit's `.magicrc`, writing `build/mag/CELL.mag` and `build/gds/CELL.gds`, fills the sizes into the schematics (`build/netlist/CELL.spice`, `bitcell6t` from `design/sizes6t.tcl`), fills `vneg` into the benches (`build/benches/`), writes the leakage tables of the chosen access and latch devices at the 45 cell conditions (`build/leakage/`, about a minute on 8 cores) and writes the four-sigma points of the mismatch rows (`build/sigma4/`, about a minute). `make test` runs the tcltest suite in `tests/`, which ends with a line `N passed, N failed`.

## Signing off

`signoff` is the project's sign-off, and its verdict is the only one that counts. Run it after `make`:

    signoff run signoff/sram4t.toml

The last line must be `SIGNOFF PASS`. While items stand in `signoff/pending`, the run ends with `SIGNOFF OPEN`, and every open item is printed with its reason. `signoff/sram4t.limits.toml` is an unchanged copy of the locked specification. The cells, benches, the project's own rows and the planted faults are in `signoff/sram4t.toml`.

`.ci/run` is the CI script. It installs the small tools it calls, installs matplotlib and numpy into the project's Python where it lacks them (from Debian's packages for the system's interpreter, from the package registry for any other) and stops naming the interpreter and the module if one still fails to import, runs `make` with the leakage tables and the four-sigma points as stages of their own, prints the solver's standby estimate, knees and hold voltages from those tables, runs `make test` and the whole sign-off run, then prints `signoff/pending` and the time each stage took. The study (CI time) gives the times of a run on 8 cores and on 2.

## The cell

`bitcell4t` has the ports below, all labelled on metal.

| Port | Function |
|---|---|
| `bl`, `blb` | Bitline pair, grounded in standby and held at 20 mV or less by the sense amplifier during a read. While other words of the column are written, a bitline may sit at `vdd` for at most 15% of the time, in phases of at most 300 ns, as `hold_access` runs them. A bitline held at `vdd` without a break loses the data of the cells that store 0 on its side |
| `wl` | Word line, at `vneg` in standby, at `vread` during a read and at `vdd` during a write |
| `vdda` | Array supply, the sources and n-well of the pMOS loads |
| `vss` | Ground and substrate |

The cell ties its own n-well and substrate on its top and bottom edges, so rows mirrored about those edges share the ties. Each access device is drawn in one finger or, with `access_fingers 2`, in two fingers stacked about a shared storage row. `bonsize search` chose the sizes below (study, Search by area). The drawn cell is 3.09 um by 4.37 um.

| Parameter | Value |
|---|---|
| `vneg` | -34 mV, with hold, standby and both four-sigma rows met from -24 mV to -44 mV |
| Access nMOS W/L | 1.2 um / 1.5 um, one finger |
| Latch pMOS W/L | 0.22 um / 0.40 um |
| `vread` | 0.425 V. The read rows and `read_current` are met from 0.3932 V to 0.4568 V with both bitlines at 20 mV. With a bitline below 20 mV the read margin fails near the top of that range |
| `vread` tolerance | 10 mV |
| Read edge | 2.0 ns |
| Write rise | 1.0 ns |
| Word-line fall | 1.5 ns |

`vread` is a supply pin, as `vneg` is. The edges belong to the word-line driver, which is not drawn yet, and the benches take them from ideal sources (Benches).

## The 6T comparison cell

`bitcell6t` is a conventional 6T cell of the same thin-oxide devices, with two cross-coupled inverters and two nMOS access devices. It serves the specification's area row and the study's comparison of margins (study, 4T against 6T), and it is not part of the macro. It has the ports of `bitcell4t`, and its bitlines are precharged to `vdd` as a 6T cell reads, with the word line at 0 V in standby and at `vdd` in a read or a write. Its drawing runs one n strip and one p strip across the cell, the inverter gates crossing both, with the access devices at the ends of the n strip and a second `vss` line on Metal2 between the bitlines. The ties, rails and word-line strap lie where `bitcell4t` has them.

The sizes are in `design/sizes6t.tcl`, with the keys `pass_w`, `pass_l`, `pulldown_w`, `pulldown_l`, `pullup_w` and `pullup_l` in um. `bonsize size6t` writes the file. It takes every candidate of the grid `design/grid6t.tcl`, orders them by the painted area that the drawing script's own arithmetic gives, and simulates them on the schematic at the 45 conditions, a group of equal area at a time, until a group holds a candidate with at least 80 mV of read margin and both writes within 1 ns. Of such candidates it takes the one with the widest least read margin. It writes every simulated candidate to `results/size6t.csv`.

    tclsh bin/bonsize size6t --limit 60 --workers 8

| Device | W/L |
|---|---|
| Access nMOS | 0.30 um / 0.13 um |
| Pull-down nMOS | 0.30 um / 0.13 um |
| Pull-up pMOS | 0.30 um / 0.13 um |

The drawn cell is 2.55 um by 2.93 um. `layout/corners.sh bitcell6t LIST FOLDER` draws the cell at each line of sizes in a list, in a clean copy of the repository, and runs signoff's `drc` and `lvs` there. `tests/cases/bitcell6t/corners.txt` holds both ends of every size. Its channels all equal the 0.30 um contact pad, because a narrower channel moves its contacts 30 nm further from the gate and a wider one raises its strip, and both make the cell larger. The 6T rows are the project's own.

| Row | Figure | Limit |
|---|---|---|
| `hold_6t` | `hold6t.stored0_v`, the worse stored-0 node of both states, word line at 0 V and bitlines at `vdd` | at most 0.6 V |
| `read_snm_6t` | `snm6t.read_mv`, the butterfly margin with the word line and bitlines at `vdd` | at least 80 mV |
| `read_views_agree_6t` | `snm6t.points_apart_mv` | at most 5 mV |
| `write0_6t`, `write1_6t` | `write6t.w0_ns`, `write6t.w1_ns`, from the word line's 50% rise until the nodes cross, with the word-line pulse of the `write` bench from 0 V | at most 1 ns |
| `read_snm_mc_6t` | `snm6t.read_mv` in 40 fixed-seed mismatch samples at TT, a stretch row beside `read_snm_mc` | at least 40 mV |
| `standby_bit_6t` | `hold6t.bit_standby_pa`, one bit's current from `vdda` and the precharged bitlines, a stretch row | none |

The stretch row `standby_bit_4t` gives the same figure for `bitcell4t` from its `hold` bench, the current from `vdda` alone, since its bitlines sit at 0 V. The stretch rows `area_4t` and `area_6t` print each cell's bounding box as signoff measures it, and the goal `area_ratio_4t_6t` their ratio, against the specification's 0.8.

## Parameter file

`design/sizes.tcl` holds one line per parameter, `param NAME VALUE UNIT`. `bonsize search` writes it, and its first lines name the command that did. The keys are below.

| Key | Unit | Meaning |
|---|---|---|
| `vneg` | V | Word-line level in standby |
| `access_w`, `access_l` | um | Access nMOS, `access_w` its total width |
| `access_fingers` | fingers | 1, or 2 for an access nMOS folded about its storage row |
| `latch_w`, `latch_l` | um | Latch pMOS |
| `vread` | V | Word-line level in a read, the read rail |
| `vread_tolerance` | V | The read rail's tolerance on each side, within which every read row is met |
| `read_edge` | ns | Word-line rise of a read |
| `write_rise` | ns | Word-line rise of a write |
| `wl_fall` | ns | Word-line fall after either |

bonsize refuses a file with a missing, unknown or repeated key, a value that is not a number, a wrong unit, a size or edge that is not positive, or any other command, and it names the file and the line. It refuses `vneg` below -0.33 V, the level at which a deselected access device at 1.32 V would see more than the 1.65 V gate limit, and a `vread` whose tolerance reaches ground or the lowest supply of 1.08 V. Each drawing script in `cells/` declares the sizes it can draw with `bonsize::drawable`, and bonsize refuses sizes outside that range.

    bin/bonsize check bitcell4t
    bin/bonsize fill cells/bitcell4t.spice build/netlist/bitcell4t.spice

`bitcell6t` reads `design/sizes6t.tcl` instead, which `BONSIZE_SIZES6T` may move as `BONSIZE_SIZES` moves `design/sizes.tcl`, and `fill` takes it with `--cell`.

    bin/bonsize check bitcell6t
    bin/bonsize fill --cell bitcell6t cells/bitcell6t.spice build/netlist/bitcell6t.spice

Each drawing script computes its shapes in a procedure of its own, so bonsize gives a cell's outline and painted area without Magic, as `bonsize::cells::area CELL SIZES`. Drawing a cell prints Magic's bounding box in `build/log/draw_CELL.log`, and tests compare the two for five 4T sizes, two of them folded, and three 6T sizes.

## Leakage tables and the solver

The cell's standby state is set by picoampere currents, so bonsize finds it from tables of the kit's devices instead of simulating every candidate. You build the tables with `bonsize characterise` and solve the cell with `bonsize solve`. Both run from `bin/bonsize` and, after `package require bonsize`, as the command `bonsize` in Magic's console.

    bin/bonsize characterise
    bin/bonsize solve --corner sf --temp 0
    bin/bonsize solve --corner sf --temp 0 --vdd 1.32 --shift access0=0.005 --bl 0:0.7,0.1:0.3

`bonsize characterise` runs ngspice in batch mode, one run folder per corner, temperature, supply and device type under `build/leakage/runs/`, each with the kit's `.spiceinit` and one thread. Each run sweeps the gate at every drain point and writes every terminal current. The table of one condition is `build/leakage/CORNER_TEMP_VDD.csv`, with these columns.

| Column | Contents |
|---|---|
| `device`, `type`, `params`, `w_um`, `l_um` | The device's name, `nmos` or `pmos`, extra instance parameters and size |
| `corner`, `temp_C`, `vdd_V` | The condition |
| `vg_V`, `vd_V`, `vs_V`, `vb_V` | The bias point |
| `id_A`, `ig_A`, `is_A`, `ib_A` | The current into each terminal |
| `legal` | 0 where the gate lies below the -0.33 V floor or two terminals lie more than 1.65 V apart |

| Device | Bias held | Swept |
|---|---|---|
| access nMOS | bulk at 0 V, source at 0, 10, 20, 50 and 100 mV and at `vdd` | gate from -0.6 V to `vdd`, drain from 0 V to `vdd` |
| latch pMOS | source and bulk at `vdd` | gate from -0.2 V to `vdd` + 0.2 V, drain from 0 V to `vdd` |

Both grids step by 20 mV, and the drain grid adds points 1 uV, 10 uV, 100 uV, 1 mV, 2 mV, 5 mV and 10 mV on each side of the source. A bias point with all four terminals at one voltage holds exactly 0 A. The run fails on any ngspice convergence failure, and on any point whose four currents do not add up to zero.

By default the devices are the access and latch devices of `design/sizes.tcl`, named `nmos_W_L` and `pmos_W_L`. You can give others with `--device TYPE:W:L`, and pick conditions with `--corner`, `--temp` and `--vdd`. Each option picks its own values and an option left out takes its standard ones, so `characterise`, `solve`, `knee`, `drift` and `standby` also run off the 45 conditions, at any corner of `cornerMOSlv.lib`, any temperature from -40 C to 125 C and any supply up to 1.65 V.

    bin/bonsize characterise --corner sf --temp 12 --vdd 1.15
    bin/bonsize solve --corner sf --temp 12 --vdd 1.15

`bonsize solve` walks the stored-0 node upward from the written state at 0 V, solving the stored-1 node at each step, and bisects the first point where the node's net current changes sign. It prints both node voltages and the bit's current from `vdda`, or says that the state is lost. The state counts as lost once the stored-1 node has no balance above the stored-0 node, or lies within a tenth of `vdd` of it. Its options are below.

| Option | Meaning |
|---|---|
| `--vneg V` | Word-line level, `design/sizes.tcl` by default |
| `--shift ROLE=V` | Threshold shift of `access0`, `access1`, `latch0` or `latch1`. A positive shift raises the threshold magnitude. Side 0 holds the stored-0 node |
| `--bl LEVEL:SHARE,...` | Levels of the stored-0 side's bitline and their shares of the cycle, which must add up to 1. Levels lie between 0 V and 0.1 V or equal `vdd` |
| `--blb LEVEL:SHARE,...` | The same for the stored-1 side |
| `--tables DIR` | The tables, `build/leakage` by default |

`bonsize knee` prints the word-line level below which the access device's drain current at `vdd` stops falling, `bonsize drift` the stored-0 voltage against `vneg`, and `bonsize standby` one bit's `vdda` current at `vneg` and at 0 V and their ratio. Each prints the figures of the 4-kb negative word-line paper beside its own for comparison only.

## Benches

The cell benches are ngspice decks in `benches/`, filled from `design/sizes.tcl` by `make`. Until the word-line driver, the write driver and the sense amplifier are drawn, the benches drive the word line and the bitlines from ideal sources, and each says so in its title line. The read benches hold the bitlines at 20 mV. This is the most favourable level of the range that the sense amplifier allows, and a bitline below 20 mV gives a lower read margin. The `snm` and `disturb` benches read with the word line at `vread` plus its tolerance, where a read is weakest and disturbs most, and the `read_current` bench at `vread` less its tolerance and less the 10 mV that the word line may still lack when the sense amplifier fires. The `disturb` bench raises the word line from `vneg` over the parameter file's `read_edge` and lowers it over `wl_fall`, each from 10% to 90%. The read benches hold no device of their own, so every device in them is a cell's.

| Bench | Figures | Method |
|---|---|---|
| `hold` | `stored0_v`, `sweep_apart_mv` | Word line at `vneg`, bitlines grounded. The written state is followed by a DC sweep of the word line from 0 V to `vneg`, starting from a nodeset at the written state |
| `snm` | `read_mv`, `svnm_mv`, `sinm_ua`, `read_level_v` | Word line at `vread` plus its tolerance, bitlines at 20 mV. Two forcing sweeps give the butterfly and the N-curve, which `bin/bonsize snm` reads |
| `read_current` | `read_ua`, `read_level_v` | Word line at `vread` less its tolerance and 10 mV, bitlines at 20 mV. The operating point of two cells from their written states, one of each data state, gives each one's current into its stored-1 bitline, and `bin/bonsize read_current` prints the lesser. A cell whose stored-1 node has fallen below `vdd/2`, or whose stored-0 node has risen above it, gives no figure |
| `write` | `w0_ns`, `w1_ns`, `dip_v`, `device_v` | The word line rises over `write_rise`, holds `vdd` until 1 ns after its 50% point and falls over `wl_fall`, while the bitlines hold the new data until it is down. The figure is the time from the word line's 50% rise until the storage nodes cross, printed only if the new state still holds 5 ns after the pulse |
| `disturb` | `kept_v`, `closest_v`, `read_ua`, `peak0_v`, `device_v`, `read_level_v`, `wl_rise_ns`, `wl_fall_ns` | A read pulse that holds `vread` plus its tolerance for 3 ns, two cells starting from the written state and two from the settled standby point. The figure is the smallest distance of any storage node from `vdd/2`, on its own side, 5 ns after the pulse. `closest_v` is the closest approach of any cell's two nodes from the rise on, and `read_ua` the read current into a written cell's stored-1 bitline at the end of the level |
| `hold_access` | `stored0_v` | Word line at `vneg`. The stored-0 side's bitline sits at 20 mV for the read share of the cycle and at `vdd` for the write share, the stored-1 side's at 20 mV and at ground, on the 10 ns cycle stretched 200 times with its shares kept. The run lasts 3 ms from settled standby, and the figure is the highest stored-0 voltage of the last 100 cycles once the node has settled, nominally and at the four-sigma point |

`device_v` is the largest voltage between any two terminals of the checked cells' devices over the transient, leaving out the first 0.5 ns. The kit's thin-oxide devices are rated for 1.65 V (SG13G2 Process Specification, Sections 2.1 to 2.3). The benches print the figure, and it is not a row yet (`bonsize:device_voltage` in `signoff/pending`).

The benches `hold_mismatch`, `hold_access` and `disturb_mismatch` are commands, `bin/bonsize bench NAME`, that signoff runs at the row's condition. Each adds to the extracted netlist two copies of the cell at the row's four-sigma point, one for a stored 0 on `q` and one on `qb`, with a voltage source in series with each device's gate, because the kit's device subcircuits fix `delvto` at 0. In the mismatch samples of `hold_mismatch` and `disturb_mismatch` the bench runs the `hold` or `disturb` deck twice, in separate ngspice runs, once as the sample and once with `mm_ok=0` on every device and the checked cells on the copies, so that the four-sigma run stands alone. Each prints the shifts it applied, both runs' figures with the prefixes `sample_` and `sigma4_`, and the row's figure once for each.

The bench `solver` is a command, `bin/bonsize agree`, that signoff runs at each condition. It characterises the four devices as Magic extracted them, with the model lines that signoff gives, runs the hold operating points of the extracted cell in both data states, and solves the same states from its tables. It prints the difference of each node, and the bit's `vdda` current and standby ratio from both.

Besides the specification's rows, the project holds the cell to rows of its own. The first six run at every corner and condition, the last three at the tightest condition of their four-sigma points.

| Row | Figure | Limit |
|---|---|---|
| `read_disturb` | `disturb.kept_v` | at least 0.1 V |
| `read_current` | `read_current.read_ua` | at least 1.0 uA |
| `solver_agree` | `solver.stored0_apart_mv`, the solver's stored-0 voltage against the extracted cell's, worse of the two data states | at most 50 mV |
| `hold_sweep_agree` | `hold.sweep_apart_mv`, the stored-0 voltage of the operating point against that of the word-line sweep | at most 5 mV |
| `read_views_agree` | `snm.points_apart_mv`, the equilibrium points of the butterfly against the zeros of the N-curve | at most 5 mV |
| `read_views_sign` | `snm.views_agree`, 1 when the butterfly margin and the N-curve voltage margin agree in sign | at least 1 |
| `hold_mismatch` | `hold_mismatch.stored0_v` at the four-sigma point and in 40 fixed-seed samples, at SF, 0 C, 1.32 V | at most 0.6 V |
| `hold_access` | `hold_access.stored0_v`, nominally and at the four-sigma point, at SF, 0 C, 1.32 V | at most 0.6 V |
| `disturb_mismatch` | `disturb_mismatch.kept_v` at each condition's own four-sigma point and in 40 fixed-seed samples, at every corner at 1.08 V and at 0 C and 85 C | at least 0.1 V |

The read edge of 2 ns and the slow fall are requirements on the word-line driver. A faster rise kicks the stored-0 node through the long access gate, and a fast fall pulls a written-0 node below ground far enough to overstress the opposite pMOS (study, Word-line edge and Search).

### Four-sigma points

`make sigma4` writes the most likely failing mismatch points four sigma from nominal into `build/sigma4/hold.tcl`, for `hold` and `hold_access`, and `build/sigma4/disturb.tcl`, for read disturb.

    bin/bonsize sigma4 hold
    bin/bonsize sigma4 disturb --workers 8

`sigma4 hold` solves every condition from the leakage tables and searches the four-sigma sphere at the five conditions with the highest nominal stored-0 voltage, with and without the column in use. `sigma4 disturb` reads at every condition on the schematic with the devices as drawn, and searches the sphere at each of the ten conditions of `disturb_mismatch`, every corner at 1.08 V and at 0 C and 85 C, sending each group of independent reads to ngspice at once. The read level is a rail of its own, so the latch pMOS is weakest against the access device at the lowest supply, and the reads come closest at an end of the temperature range (study, Read disturb under mismatch). `sigma4 disturb` prints a line if the closest nominal read of all 45 conditions lies outside them, and marks as tightest the condition whose four-sigma read comes closest. Each line of a file is one row at one condition.

    point hold sf 0 1.32 nominal 0.081261 sigma4 0.207133 access0 0.004729 access1 -0.000000 latch0 -0.030259 latch1 -0.004394 tightest 1

The shifts are in volts, a positive one raising the threshold magnitude, and side 0 holds the stored-0 node. Exactly one condition of each row is the tightest. The benches of `hold_mismatch` and `hold_access` run only there, and the bench of `disturb_mismatch` takes the point of whichever of its ten conditions signoff runs it at. A nominal read that loses the state keeps its condition in the file as a point of no shift, so that the row judges the loss. `BONSIZE_SIGMA4` names another folder of shift files for tests.

The planted fault `fast_read_edge` sets `read_edge` back to 0.4 ns and must fail `disturb_mismatch`. The row judges the fault's copy at all ten conditions, and the chosen cell keeps its data at that edge in every sample and at every four-sigma point, so the fault stands open in `signoff/pending` as a miss (study, Read disturb under mismatch). Each fault's copy rebuilds only what its row reads, `make netlists layouts benches`, and for `fast_read_edge` also `build/sigma4/disturb.tcl`.

The macro benches `standby`, `access` and `pattern` come with the macro. The pattern bench will give each of the 16 words its own value, with every column differing from the others, write all 16 words before reading any, then repeat with the complements.

## Search

`bonsize search` chooses the cell's sizes, `vneg` and `vread`, and writes them into `design/sizes.tcl`. The grid is `design/grid.tcl`, one line per key, `grid KEY VALUES`. The sizes and edges of the parameter file are lists of values, and `access_fingers` lists 1, 2 or both. A folded geometry is kept only where each finger is drawable and two fingers draw a smaller cell than one. `vneg_low` and `vneg_step` set the coarse walk of `vneg` from 0 V, `vread_low`, `vread_high` and `vread_step` the map of word-line levels from which each geometry's window of `vread` is found, and `vread_tolerance` the rail's tolerance. `survivors` and `confirm` give the number of geometries that go on to the second and third passes. The search refuses a grid outside the cell's drawable ranges, one whose largest access width the cell cannot draw twice over, a `vneg_low` below -0.33 V and a map of read levels with no level in it.

The grid is screened in two stages. `coarse` names a shorter list of values for some of the sizes, and the coarse stage screens every geometry of those lists. The fine stage then takes the `refine` smallest coarse geometries that meet every row of pass 1 and screens, around each, every geometry of the full lists whose sizes lie between the coarse values on either side of the seed's.

    tclsh bin/bonsize search --limit 12000000 --workers 8

The count limit is required. A candidate is one `vneg` level in 1 mV steps from 0 V to `vneg_low`, at one level of the read map, for one geometry and edge set. The search refuses to start if the coarse stage holds more candidates than the limit, and the fine stage stops adding geometries before it would pass the limit. The search prints the grid's count, the limit and the number of candidates it ran.

| Pass | Method | Judged on |
|---|---|---|
| 1 | Solver only, on tables of the grid's devices as Magic draws them (`pre_layout=0`). A coarse walk of `vneg` and bisection of each edge to 1 mV | Hold at 45 conditions, the standby ratio at TT, 27 C and all three supplies, and hold and `hold_access` at the most likely failing mismatch point four sigma from nominal |
| 2 | Schematic runs of the survivors. The `read_level` bench maps the read margin and the read current against the word-line level at all 45 conditions. Writes and read disturb run at the tightest conditions of pass 1 with the default model and with `rfmode=1` | The window of `vread`, hold at the four-sigma point from series gate sources, both writes, read disturb at the ends and the middle of the window, and `device_v` |
| 3 | Schematic runs of the best candidate of each of the best few geometries at all 45 conditions | Every row of pass 2, `read_current`, hold at its four-sigma point, read disturb at its own four-sigma point under both models (found as `bonsize sigma4 disturb` finds it), both in 40 fixed-seed mismatch samples at their tightest conditions, and the solver's node voltages against ngspice |

The window of `vread` holds the levels at which the read margin at the level plus its tolerance stays at or above 80 mV, and the read current at the level less its tolerance and less 10 mV of settling stays at or above 1.0 uA, at all 45 conditions. Its low end is set by the read current, least at cold slow corners, and its high end by the read margin, least at hot fast-n corners. Read disturb at the top of the window lowers the high end where it loses the data. The search takes the middle of the window, rounded down to 1 mV, and a geometry with no window fails with the reason printed and kept in the results' `note` column.

`hold_access` is hold with the stored-0 side's bitline at 20 mV for 20% of the cycle and at `vdd` for 15%, the column in use by reads and writes of other words. Each geometry takes the middle of its window of `vneg`, and a window narrower than 10 mV on either side of it is a miss. Candidates that miss no row rank by the painted area of the drawn cell, from the drawing script's own arithmetic. Among those whose areas lie within 5% of the least area left, the least standby current per bit at TT, 27 C and 1.2 V goes first, then the shorter fall. Candidates with misses follow, the fewest and smallest misses first. After pass 1 the search prints the front of area against standby current per bit, the geometries that no other beats in both, and at the end every variable in which the choice sits on an edge of the grid.

| Option | Meaning |
|---|---|
| `--limit N` | Largest number of candidates |
| `--grid FILE` | The grid, `design/grid.tcl` by default |
| `--workers N` | ngspice runs and pass-1 workers at a time, the number of cores by default |
| `--samples N` | Mismatch samples in pass 3, 40 by default |
| `--work DIR` | Run folder, `build/search` by default. Leakage tables and pass-1 summaries in it are reused while their devices and grid are unchanged |
| `--results FILE` | Every candidate and figure, `results/search.csv` by default |

A search in which no candidate meets every row still finishes. It writes the candidate that misses the fewest rows by the least, and prints each row and condition it misses.

`doc/front.py` draws `doc/front.png`, the front of area against standby current, from `results/search.csv`. `benches/read_map.tcl` finds the window of `vread` of every geometry of a grid from the read margin at FS, 85 C and 1.08 V and the read current at SS, 0 C and 1.08 V, and writes `results/read_map.csv`. `doc/feasibility_map.py` draws `doc/feasibility_map.png` from that file and the first search's `results/search_first.csv` (study, Search). `benches/read_window.tcl` finds the window of the extracted cell at all 45 conditions (study, Read level).

## Repository

| Path | Contents |
|---|---|
| `bonsize/` | The Tcl package |
| `bin/bonsize` | Command-line entry |
| `design/sizes.tcl` | The chosen sizes, `vneg`, `vread` and edges, written by `bonsize search` |
| `design/grid.tcl` | The search grid |
| `design/sizes6t.tcl`, `design/grid6t.tcl` | The 6T cell's sizes, written by `bonsize size6t`, and its sizing grid |
| `results/` | The search's candidates, the read map of the grid, the read window of the extracted cell, the 6T sizing's candidates and the 4T sizes within the area row |
| `cells/` | Leaf cell drawings (`CELL.tcl`) and schematics (`CELL.spice`) |
| `layout/` | The Magic batch driver and its shape helpers |
| `benches/` | ngspice decks, the hand sweep, the read map, the read window, the 4T sizes within the area row, the solver benchmark and the real-cycle comparison of `hold_access` |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Design review table, study, and the feasibility map with its script |
| `tests/` | tcltest suite with its cases and planted faults |
