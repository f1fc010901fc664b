# atalaia-sizer

atalaia-sizer is a sizing tool in Tcl for the IHP SG13G2 open PDK. It extracts device parameters from ngspice, sizes a block from its design equations, emits a SPICE netlist and ngspice control scripts, and drives Magic to lay the block out. The first block is the on/off monitor (`onoff_monitor`) of a harvesting tag's storage rail: the comparator with internal hysteresis of 'RF-Powered Integrated Temperature Sensor' (section 3.4), rebuilt from the 3.3 V devices `sg13_hv_nmos` and `sg13_hv_pmos`.

## 1 Status

The monitor is laid out whole: Magic draws every part as a tile from the generated netlist and assembles the tiles (`doc/layout.rst`), and signoff judges every row of the specification on the extraction at the eleven locked corners. On the extraction, the 1 V/ms trip rows, the static V_on, the rail current, the glitch rows, the charge at turn-off, the slow start-up and V_on with the divider's wells are met. The static hysteresis misses 0.25 V by up to 2 mV at the cold corners, the reference sags on the load discharge because of VBP's wiring in the reference tile, and with it the turn-off, the autonomy and the charge at turn-on are missed. The area is 22,799 um^2 against 6000 um^2, and the monitor has no fill. On the schematic, before the layout, every binding row and the own rows but the autonomy and the wells were met (`doc/benches.rst`, section 3). Everything still open is listed in `signoff/pending`, which CI prints, with the reason each row is open.

The parts and their reports:

| Part | Report |
|------|--------|
| Device extraction: n, I_S, V_T0 and Pelgrom coefficients of both HV devices | `doc/extraction.rst` |
| Design equations (F, equations 22 to 27) and the autonomy argument | `doc/autonomy.rst` |
| Small reference and ready detector, hand-drawn in `designs/onoff_monitor/cells.spice` | `doc/reference.rst` |
| Solver for the comparator and divider, and unit strings | `doc/sizing.rst` |
| Benches and their second measurements | `doc/benches.rst` |
| Agreement of the tool's predictions with the trip bench, and the benches at the corner crossings | `doc/crossings.rst` |
| Design review | `doc/design_review.rst` |

## 2 Use

The two set-up commands are these.

| Command | Effect |
|---------|--------|
| `make` | writes the netlist from the sizing into `build/netlist/`, reads it back, draws every tile into `build/gds/` in Magic and assembles the monitor from them |
| `make pictures` | draws each built tile into `doc/layout/CELL.png` with `tool/layout/picture.py` |
| `make test` | extracts the device tables afresh into `build/models/`, runs the Tcl unit tests (`tclsh tests/run.tcl`), then `signoff run signoff/onoff_monitor.toml` on what was built |

`tests/run.tcl` ends with the line `N passed, N failed`; `-files GLOB` runs only the matching suites. `make agreement` runs `tests/agreement.test` alone: the tool's predicted V_on and hysteresis against the trip bench at tt, ss_m20 and ff_85, within the limits that `doc/crossings.rst` gives. `tclsh benches/onoff_monitor/crossings.tcl` runs the shortest benches at the corner crossings; it is not part of CI. A failing test named in `tests/misses`, with its reason, is counted there but does not fail the run. `make lock` copies the locked limits into `signoff/` and is not part of CI. `make extract` writes the committed device tables in `models/` and their report again, and `make update` the committed sizing and netlist.

The environment must hold `PDK_ROOT=/opt/pdk` and `PDK=ihp-sg13g2`, which the Makefile exports. The command-line entry is `tool/atalaia`.

| Subcommand | Effect |
|------------|--------|
| `units NETLIST SUBCKT` | prints the unit groups of a mirror tile |
| `extract DESIGN` | n, I_Sq and V_T0 from gm/I_D sweeps, into `models/sg13g2_hv.tcl` |
| `mismatch DESIGN` | Pelgrom coefficients from fixed-seed pairs, into `models/sg13g2_hv_mismatch.tcl` |
| `report TABLE MISMATCH_TABLE` | the RST tables of `doc/extraction_tables.rst` |
| `predict DESIGN` | V_on, V_off, hysteresis and tail headroom at every locked corner, from the trip equations |
| `autonomy TERM VALUE ...` | equation 12 solved for the one term of time, capacitance, swing and current not given |
| `size DESIGN` | least-area sizing over the grid of the design file, into `designs/onoff_monitor/sizing.tcl` |
| `predict DESIGN -sizing FILE` | static and 1 V/ms V_on, V_off and hysteresis of a sizing at every corner, with the rate term and the divider lag |
| `strings RATIO ?LIMIT?` | a ratio as p units in parallel against s |
| `rate DESIGN ?-corner NAME?` | the latch's slow-passage constant K from trip_static at four sweeps and the turnoff bench, with its checks at 0.3 V/ms and 50 mV/us |
| `netlist` | the monitor netlist from `designs/onoff_monitor/sizing.tcl` and the hand-drawn cells |
| `wiring EXTRACTED_SPICE NET ...` | wiring capacitance of each net of an extracted tile, to VSS and to every other net |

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

`tool/layout/tile.tcl` lays out any subcircuit of the monitor netlist as a tile in Magic, from the devices and nets of the netlist alone. Transistors of one model, W and L form a block, and a block of two or more units is placed as a common-centroid array with a dummy at each row end. Each row of devices has a routing channel of Metal2 tracks below it and a tie strip above it. Nets that leave their channel run on Metal3 rails at the right edge, where every port is labelled. A guard ring in a cell of its own surrounds the tile. MIM capacitors are placed over the rows by `tool/layout/mim.tcl`, with both plates brought down to the rails. `make layout` builds every tile, and `make pictures` draws each one into `doc/layout/` with `tool/layout/picture.py`.

`tool/layout/monitor.tcl` assembles the whole monitor from the tiles' `.mag` files. It reads the instances of `onoff_monitor` and their nets from the netlist, places the tiles in two rows that face one routing channel, the upper row mirrored, and routes every net that two tiles use on Metal2 tracks in the channel with Metal3 stubs from the port rails. VDC, VSS and VCTR are pins at the block's edge. A port that its own tile never uses (the comparator's VBP and REF_OK) is left open, so that no wire loads the net.

The tiles, their checks and their areas are given in `doc/layout.rst`. Every tile and the assembled monitor are clean in signoff's DRC and LVS, but the monitor's outline is 20,843 um^2, against the 4500 um^2 layout target and the 6000 um^2 area row, it misses the kit's global density minima, and the extracted divider and reference miss rows that the schematic meets.

## 5 Repository

| Path | Contents |
|------|----------|
| `tool/atalaia` | command-line entry |
| `tool/lib/` | netlist reader, tile planner, design-file reader, ngspice runner, extraction, equations |
| `tool/layout/` | Magic scripts |
| `designs/onoff_monitor/` | design inputs, hand-drawn cells, generated sizing and netlist |
| `models/` | generated device tables |
| `signoff/` | configuration, copy of the locked limits, pending list |
| `tests/` | tcltest suites, `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` (deliberate test bugs that the faults of `signoff/onoff_monitor.toml` apply to a copy) |
| `benches/onoff_monitor/` | ngspice benches |
| `doc/` | design review table, extraction, autonomy, reference, sizing, bench, layout and crossing reports |
