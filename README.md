# bonsize

bonsize sizes and builds a low-standby SRAM on IHP SG13G2. The memory uses the loadless four-transistor cell, with a cross-coupled pair of `sg13_lv_pmos` loads and two `sg13_lv_nmos` access devices, and holds its word lines slightly below ground in standby. The negative level cuts the access devices' leakage towards the grounded bitlines, while the same leakage still has to hold each stored-0 node against the off pMOS above it.

bonsize is a Tcl package that runs from `tclsh` and from Magic's console. It reads and writes the parameter file `design/sizes.tcl`, which the hand-drawn Magic leaf cells and their schematics both take their sizes from, characterises the kit's thin-oxide devices in ngspice, solves the cell's standby state from those tables, and measures the cell's static margins from the benches' sweeps. The first block is `sram4t_16x16`, a 16-word by 16-bit macro. This release builds its cell, `bitcell4t`, and signs it off on its own.

## Setting up

You need the tools below on `PATH` and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Version used |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| KLayout | 0.30.8 |
| netgen | 1.5.321 |
| tclsh with tcllib and tcltest | 8.6.16 |
| signoff | the project's sign-off |

From the repository's root, two commands build and test everything.

    make
    make test

`make` draws every leaf cell in Magic batch mode with the kit's `.magicrc`, writing `build/mag/CELL.mag` and `build/gds/CELL.gds`, fills the sizes into the schematics (`build/netlist/CELL.spice`), fills `vneg` into the benches (`build/benches/`) and writes the leakage tables of the chosen access and latch devices at the 45 cell conditions (`build/leakage/`, about a minute on 8 cores). `make test` runs the tcltest suite in `tests/`, which ends with a line `N passed, N failed`.

## Signing off

`signoff` is the project's sign-off, and its verdict is the only one that counts. Run it after `make`:

    signoff run signoff/sram4t.toml

The last line must be `SIGNOFF PASS`. While items stand in `signoff/pending`, the run ends with `SIGNOFF OPEN`, and every open item is printed with its reason. `signoff/sram4t.limits.toml` is an unchanged copy of the locked specification. The cells, benches, the project's own rows and the planted faults are in `signoff/sram4t.toml`.

`.ci/run` is the CI script. It installs the small tools it calls, runs `make` with the leakage tables as a stage of their own, prints the solver's standby estimate, knees and hold voltages from those tables, runs `make test` and the whole sign-off run, then prints `signoff/pending` and the time each stage took. The study (CI time) gives the times of a run on 8 cores and on 2.

## The cell

`bitcell4t` has the ports below, all labelled on metal.

| Port | Function |
|---|---|
| `bl`, `blb` | Bitline pair, grounded in standby and held near 0.1 V by the sense amplifier during a read |
| `wl` | Word line, at `vneg` in standby and at `vdd` during an access |
| `vdda` | Array supply, the sources and n-well of the pMOS loads |
| `vss` | Ground and substrate |

The cell ties its own n-well and substrate on its top and bottom edges, so rows mirrored about those edges share the ties. The current sizes are in the table below. They were chosen by hand from the sweep in the study (Hand sweep), and the search will replace them.

| Parameter | Value |
|---|---|
| `vneg` | -25 mV |
| Access nMOS W/L | 0.30 um / 2.50 um |
| Latch pMOS W/L | 0.15 um / 0.13 um |

## Parameter file

`design/sizes.tcl` holds one line per parameter, `param NAME VALUE UNIT`, with the keys `vneg` (V), `access_w`, `access_l`, `latch_w` and `latch_l` (um). bonsize refuses a file with a missing, unknown or repeated key, a value that is not a number, a wrong unit or any other command, and it refuses `vneg` below -0.33 V, the level at which a deselected access device at 1.32 V would see more than the 1.65 V gate limit. Each drawing script in `cells/` declares the sizes it can draw with `bonsize::drawable`, and bonsize refuses sizes outside that range.

    bin/bonsize check bitcell4t
    bin/bonsize fill cells/bitcell4t.spice build/netlist/bitcell4t.spice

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

By default the devices are the access and latch devices of `design/sizes.tcl`, named `nmos_W_L` and `pmos_W_L`. You can give others with `--device TYPE:W:L`, and pick conditions with `--corner`, `--temp` and `--vdd`.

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

The cell benches are ngspice decks in `benches/`. Until the word-line driver, the write driver and the sense amplifier exist, they drive the cell from ideal sources, and each says so in its title line.

| Bench | Figures | Method |
|---|---|---|
| `hold` | `stored0_v` | Word line at `vneg`, bitlines grounded. The written state is followed by a DC sweep of the word line from 0 V to `vneg`, starting from a nodeset at the written state |
| `snm` | `read_mv`, `svnm_mv`, `sinm_ua` | Word line at `vdd`, bitlines at 0.1 V. Two forcing sweeps give the butterfly and the N-curve, which `bin/bonsize snm` reads |
| `write` | `w0_ns`, `w1_ns` | A 1.0 ns word-line pulse with 0.4 ns edges. The figure is the time from the word line's 50% rise until the storage nodes cross, and it is printed only if the new state still holds 5 ns after the pulse |
| `disturb` | `kept_v` | A 1.0 ns read pulse with 0.4 ns edges, on cells that start from the written state and from the settled standby point. The figure is the smallest distance of any storage node from `vdd/2`, on its own side, 5 ns after the pulse |

The bench `solver` is a command, `bin/bonsize agree`, that signoff runs at each condition. It characterises the four devices as Magic extracted them, with the model lines that signoff gives, runs the hold operating points of the extracted cell in both data states, and solves the same states from its tables. It prints the difference of each node, and the bit's `vdda` current and standby ratio from both.

Besides the specification's rows, the project holds the cell to five rows of its own at every corner and condition.

| Row | Figure | Limit |
|---|---|---|
| `read_disturb` | `disturb.kept_v` | at least 0.1 V |
| `solver_agree` | `solver.stored0_apart_mv`, the solver's stored-0 voltage against the extracted cell's, worse of the two data states | at most 50 mV |
| `hold_sweep_agree` | `hold.sweep_apart_mv`, the stored-0 voltage of the operating point against that of the word-line sweep | at most 5 mV |
| `read_views_agree` | `snm.points_apart_mv`, the equilibrium points of the butterfly against the zeros of the N-curve | at most 5 mV |
| `read_views_sign` | `snm.views_agree`, 1 when the butterfly margin and the N-curve voltage margin agree in sign | at least 1 |

The word-line edge of 0.4 ns is a requirement on the word-line driver, since a faster edge kicks the stored-0 node over the trip point through the long access gate. The study (Word-line edge) gives the runs behind it.

The macro benches `standby`, `access` and `pattern` come with the macro. The pattern bench will give each of the 16 words its own value, with every column differing from the others, write all 16 words before reading any, then repeat with the complements.

## Repository

| Path | Contents |
|---|---|
| `bonsize/` | The Tcl package |
| `bin/bonsize` | Command-line entry |
| `design/sizes.tcl` | The chosen sizes and `vneg` |
| `cells/` | Leaf cell drawings (`CELL.tcl`) and schematics (`CELL.spice`) |
| `layout/` | The Magic batch driver |
| `benches/` | ngspice decks, the hand sweep and the solver benchmark |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Design review table and study |
| `tests/` | tcltest suite with its cases and planted faults |
