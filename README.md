# atalaia-sizer

atalaia-sizer is a sizing tool in Tcl for the IHP SG13G2 open PDK. It extracts device parameters from ngspice, sizes a block from its design equations, emits a SPICE netlist and ngspice control scripts, and drives Magic to lay the block out. The first block is the on/off monitor (`onoff_monitor`) of a harvesting tag's storage rail: the comparator with internal hysteresis of 'RF-Powered Integrated Temperature Sensor' (section 3.4), rebuilt from the 3.3 V devices `sg13_hv_nmos` and `sg13_hv_pmos`.

## 1 Status

The monitor is laid out whole: Magic draws every part as a tile from the generated netlist and assembles the tiles (`doc/layout.rst`), and signoff judges every row of the specification on the extraction at the eleven locked corners. The table in section 4 gives the rows from the named run. The divider is a stack of seven short elements whose tap follows a ramp on two MIM capacitors in a cell of their own (`doc/divider.rst`). The reference now uses a pair ratio of 16, and the tool sizes its mirror, pair and string units for the least gate area that holds its predicted sigma of VREF (`doc/reference.rst`); the ready detector's capacitor is a cell of its own. On the schematic every locked row is met. On the extraction the static trip rows, V_on at 1 V/ms, the V_on spread over mismatch, the rail current, the glitch rows, the charge at turn-on, the slow start-up, V_on with the divider's wells and VCTR held for 200 ms are met. On a rail that rises faster than 1 V/ms, and at -20 C under mismatch at 1 V/ms, the ready detector rather than the comparator sets the first turn-on (`doc/reference.rst`, section 5). The 1 V/ms hysteresis exceeds 0.40 V by up to 24 mV at the 85 C corners, because the latch's hysteresis rises with temperature and the extracted ramp adds 32 mV to 39 mV there (`doc/layout.rst`, section 9). The reference sags 5 % to 6 % on the load discharge through its wiring, so the own rows reference_on_fall and autonomy are missed, as are the hysteresis with the divider's wells and after the hold at 85 C, the area (19,630 um^2 against 6000 um^2, with 8312 um^2 of it in the reference and ready detector tiles) and the density minima, since the monitor has no fill. Everything still open is listed in `signoff/pending`, which CI prints, with the reason each row is open.

The parts and their reports:

| Part | Report |
|------|--------|
| Device extraction: n, I_S, V_T0 and Pelgrom coefficients of both HV devices | `doc/extraction.rst` |
| Design equations (F, equations 22 to 27) and the autonomy argument | `doc/autonomy.rst` |
| Small reference and ready detector, drawn in `designs/onoff_monitor/cells.spice` with the reference's units sized by the tool for the sigma of VREF | `doc/reference.rst` |
| Solver for the comparator and divider, and unit strings | `doc/sizing.rst` |
| Rising-voltage divider, its divider-only deck and the structures tried | `doc/divider.rst` |
| Benches and their second measurements | `doc/benches.rst` |
| Agreement of the tool's predictions with the trip bench, and the benches at the corner crossings | `doc/crossings.rst` |
| Design review | `doc/design_review.rst` |

## 2 Use

The two set-up commands are these.

| Command | Effect |
|---------|--------|
| `make` | writes the netlist from the sizing into `build/netlist/`, reads it back, draws every tile into `build/gds/` in Magic and assembles the monitor from them |
| `make pictures` | draws each built tile into `doc/layout/CELL.png` with `tool/layout/picture.py` |
| `make rings` | checks that every tile of the built monitor holds one closed guard ring about its devices (`tool/layout/rings.py`) |
| `make widespace` | checks the space beside wide metal lines (M1.e to M5.e, M1.f to M5.f) in every built tile and the monitor (`tool/layout/wide_space.py`) |
| `make test` | extracts the device tables afresh into `build/models/`, runs the Tcl unit tests (`tclsh tests/run.tcl`) and `make widespace`, then `signoff run signoff/onoff_monitor.toml` on what was built |

`tests/run.tcl` ends with the line `N passed, N failed`; `-files GLOB` runs only the matching suites. `make agreement` runs `tests/agreement.test` alone: the tool's predicted V_on and hysteresis against the trip bench at tt, ss_m20 and ff_85, within the limits that `doc/crossings.rst` gives. `tclsh benches/onoff_monitor/crossings.tcl` runs the shortest benches at the corner crossings, on the extracted monitor with `-netlist build/extracted/onoff_monitor.spice`; it is not part of CI. A failing test named in `tests/misses`, with its reason, is counted there but does not fail the run. `make lock` copies the locked limits into `signoff/` and is not part of CI. `make extract` writes the committed device tables in `models/` and their report again, and `make update` the committed reference units, sizing and netlist.

The environment must hold `PDK_ROOT=/opt/pdk` and `PDK=ihp-sg13g2`, which the Makefile exports. The command-line entry is `tool/atalaia`.

| Subcommand | Effect |
|------------|--------|
| `units NETLIST SUBCKT` | prints the unit groups of a mirror tile |
| `extract DESIGN` | n, I_Sq and V_T0 from gm/I_D sweeps, into `models/sg13g2_hv.tcl` |
| `mismatch DESIGN` | Pelgrom coefficients from fixed-seed pairs, into `models/sg13g2_hv_mismatch.tcl` |
| `report TABLE MISMATCH_TABLE` | the RST tables of `doc/extraction_tables.rst` |
| `predict DESIGN` | V_on, V_off, hysteresis and tail headroom at every locked corner, from the trip equations |
| `autonomy TERM VALUE ...` | equation 12 solved for the one term of time, capacitance, swing and current not given |
| `size DESIGN` | sizing over the grid of the design file, of least estimated block area among the candidates that pass, into `designs/onoff_monitor/sizing.tcl`; prints the block's estimated area by tile for the pick and the runner-up |
| `refsize DESIGN` | the reference's mirror, pair and string units scaled for the least gate area at the sigma target of VREF, into `designs/onoff_monitor/reference_sizing.tcl` |
| `refsigma NETLIST ?-samples N?` | the sigma of VREF predicted from each device's threshold and width sensitivity, and with `-samples` its Monte Carlo over N fixed seeds |
| `areas` | the outline of every built tile and of the monitor from `build/gds`, into `designs/onoff_monitor/tile_areas.tcl` |
| `predict DESIGN -sizing FILE` | static and 1 V/ms V_on, V_off and hysteresis of a sizing at every corner, with the rate term and the divider lag |
| `strings RATIO ?LIMIT?` | a ratio as p units in parallel against s |
| `rate DESIGN ?-corner NAME?` | the latch's slow-passage constant K from trip_static at four sweeps and the turnoff bench, with its checks at 0.3 V/ms and 50 mV/us |
| `netlist` | the monitor netlist from `designs/onoff_monitor/sizing.tcl`, `reference_sizing.tcl` and the cells of `cells.spice` |
| `wiring EXTRACTED_SPICE NET ...` | wiring capacitance of each net of an extracted tile, to VSS and to every other net |
| `divider NETLIST` | the divider alone on a rail at 1 V/ms up and down and at 50 mV/us down, with the tap's error against k VDC at V_on and V_off; `-shunt F` adds F at every node of the stack and `-design FILE` the measured wiring |

ngspice runs go in parallel, one process and one thread each, on as many cores as `nproc` reports (`ATALAIA_JOBS` sets another count).

## 3 Tools

The project needs these tools on the machine.

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off: kit DRC and LVS, extraction, the specification table over corners and mismatch, and the faults |
| Magic | layout, through the kit's device generators |
| KLayout | the kit's DRC and LVS decks, run by signoff |
| ngspice | device extraction and the benches |
| tclsh 8.6 with tcltest | the tool and its tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and CI accepts it while the list is not empty.

Every package that the project's files name was served here, so no substitute stands in for one.

## 4 Layout

`tool/layout/tile.tcl` lays out any subcircuit of the monitor netlist as a tile in Magic, from the devices and nets of the netlist alone. Transistors of one model, W and L form a block, and a block of two or more units is placed as a common-centroid array with a dummy at each row end. Each row of devices has a routing channel of Metal2 tracks below it and a tie strip above it. Nets that leave their channel run on Metal3 rails over the devices. A port that another tile uses runs to the top edge, where it is labelled, and every other rail ends at its last via. A guard ring in a cell of its own surrounds the tile. MIM capacitors are placed over the rows by `tool/layout/mim.tcl`, with both plates brought down to the rails. `make layout` builds every tile, and `make pictures` draws each one into `doc/layout/` with `tool/layout/picture.py`.

`tool/layout/monitor.tcl` assembles the whole monitor from the tiles' `.mag` files. It reads the instances of `onoff_monitor` and their nets from the netlist, places the tiles in two rows that face one routing channel, the upper row mirrored, and routes every net that two tiles use on Metal2 tracks in the channel with Metal3 stubs from the port rails. VDC, VSS and VCTR are pins at the block's edge. A port that its own tile never uses (the comparator's VBP and REF_OK) is left open, so that no wire loads the net.

The tiles, their checks and their areas are given in `doc/layout.rst`. Every tile and the assembled monitor are clean in signoff's DRC and LVS but for the density minima of the whole monitor. The channel tracks are 0.39 um wide at 0.63 um pitch, because a wider line needs 0.24 um beside it (M2.e). signoff's DRC does not catch that rule (section 6), so `make widespace` checks it on every tile and the monitor. `make rings` checks that every tile of the assembled monitor keeps its guard ring, which the kit's latch-up rules do not catch.

![The assembled monitor](doc/layout/onoff_monitor.png)

The picture is drawn by `tool/layout/picture.py` from `build/gds/onoff_monitor.gds`. The following table gives the rows on the extraction from the CI run of commit f38aadf (`signoff run signoff/onoff_monitor.toml` in `.ci/run`), over the eleven corners.

| Row | Limit | On the extraction | Status |
|-----|-------|-------------------|--------|
| hysteresis at 1 V/ms | 0.25 V to 0.40 V | 0.310 V (ff_m20) to 0.424 V (ss_85) | missed at the five 85 C corners |
| V_on at 1 V/ms | 1.9 V to 2.5 V | 2.061 V (ff_m20) to 2.334 V (ss_85) | met |
| static hysteresis at 0.01 V/ms | 0.25 V to 0.40 V | 0.264 V (fs_m20) to 0.385 V | met |
| static V_on | 1.9 V to 2.5 V | 2.040 V (ff_m20) to 2.316 V | met |
| rail current at 2.0 V | 300 nA | 166.2 nA (ff_85) | met |
| sigma of V_on over 40 samples | 60 mV | 30.8 mV at tt | met |
| glitch, fast and slow ramp | 0.3 V | 150 mV and 94 mV at most | met |
| area | 6000 um^2 | 19,630 um^2 | missed |
| turn-off delay (stretch) | 2 us | 4.7 us to 5.7 us (ss_m20) | missed |
| rail current at 3.3 V (stretch) | 500 nA | 250.7 nA (ff_85) | met |
| charge at the rising VCTR edge (own) | 3 pC | 2.03 pC to 2.66 pC (sf_m20) | met |
| charge at the falling VCTR edge (own) | 3 pC | not measured at sf_m20, where the supply current drifts past the bench's settling check | open |
| autonomy (own) | 0.9 to 1.1 | 1.48 to 2.03 | missed |
| VREF on the load discharge (own) | 1 % | 5.17 % to 6.28 % (ff_m20) | missed |
| hysteresis with the divider's wells (own) | 0.25 V to 0.40 V | 0.336 V to 0.415 V (ff_85) | missed at ff_85 |
| V_on with the divider's wells (own) | 1.9 V to 2.5 V | 2.126 V to 2.296 V | met |
| VCTR held from V_on to vdd and back, one fall (own) | 0.9 of the rail, one fall | met at all 11 corners | met |
| hysteresis after 200 ms at vdd (own) | 0.25 V to 0.40 V | 0.304 V to 0.417 V (ss_85) | missed at five corners |

The same run checks DRC and LVS of every tile and of the monitor, which are clean but for the monitor's density minima.

## 5 Repository

| Path | Contents |
|------|----------|
| `tool/atalaia` | command-line entry |
| `tool/lib/` | netlist reader, tile planner, design-file reader, ngspice runner, extraction, equations |
| `tool/layout/` | Magic scripts |
| `designs/onoff_monitor/` | design inputs, hand-drawn cells, generated sizing and netlist |
| `models/` | generated device tables |
| `signoff/` | configuration, copy of the locked limits, pending list |
| `tests/` | tcltest suites, `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` (deliberate test bugs that the faults of `signoff/onoff_monitor.toml` and `tests/wide_space.test` apply to a copy) |
| `benches/onoff_monitor/` | ngspice benches |
| `doc/` | design review table, extraction, autonomy, reference, sizing, bench, layout and crossing reports |

## 6 Known issues

The following table lists what is known to be wrong and is not on the pending list.

| Name | Issue | Stand-in |
|------|-------|----------|
| signoff's DRC on M1.e, M1.f, Mn.e and Mn.f | signoff runs the kit's KLayout deck, which checks these rules as the space from a metal to its own wide part, with shielding on. Under KLayout 0.30.8 that misses a short space between two lines that are both wide, as between two 0.4 um tracks of a channel at 0.63 um pitch. A wide line beside a narrow one is found. | `make widespace` (`tool/layout/wide_space.py`) checks the kit's values of these rules with shielding off, on every tile and the monitor |
