# ------------------------------------------------------------------------------
# Makefile   build, test and sign off the on/off monitor
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
NETLIST := designs/onoff_monitor/onoff_monitor.spice
CONFIG  := signoff/onoff_monitor.toml

.PHONY: all netlist layout extract models size update test unit agreement signoff lock clean

ATALAIA := tclsh tool/atalaia
DESIGN  := designs/onoff_monitor/design.tcl
TOOL    := $(wildcard tool/atalaia tool/lib/*.tcl)

all: netlist layout

# ------------------------------------------------------------------------------
# Netlist and layout
# ------------------------------------------------------------------------------

# The netlist is built from the committed sizing; signoff holds the committed
# copy equal to it. update writes the committed sizing and netlist again.
BUILT_NETLIST := build/netlist/onoff_monitor.spice

netlist: $(BUILT_NETLIST)
	$(ATALAIA) units $(BUILT_NETLIST) hyst_mirror

$(BUILT_NETLIST): designs/onoff_monitor/sizing.tcl designs/onoff_monitor/reference_sizing.tcl \
                  designs/onoff_monitor/cells.spice $(TOOL)
	$(ATALAIA) netlist -out $@

# The reference's units come first, because the solver takes their sigma of
# VREF and the block area of their tiles.
update:
	$(ATALAIA) refsize $(DESIGN)
	$(ATALAIA) size $(DESIGN)
	$(ATALAIA) netlist

# Every tile is a subcircuit of the netlist laid out by tool/layout/tile.tcl,
# which writes build/gds/CELL.gds and build/layout/CELL.mag. A tile that
# instantiates another is built after it, from its .mag.
TILES       := hyst_mirror comparator output_stage reference ref_ok timer_cap divider divider_cap
TILE_SOURCE := $(BUILT_NETLIST) tool/layout/tile.tcl tool/layout/draw.tcl tool/lib/spice.tcl tool/lib/tile.tcl \
               $(wildcard tool/layout/mim.tcl)

layout: $(TILES:%=build/gds/%.gds) build/gds/onoff_monitor.gds

build/gds/%.gds build/layout/%.mag: $(TILE_SOURCE)
	TILE_NETLIST=$(BUILT_NETLIST) TILE_CELL=$* $(MAGIC) tool/layout/tile.tcl < /dev/null

build/gds/comparator.gds build/layout/comparator.mag: build/layout/hyst_mirror.mag

# The whole monitor: the tiles of its instances placed in two rows about one
# routing channel by tool/layout/monitor.tcl, from their .mag files.
build/gds/onoff_monitor.gds build/layout/onoff_monitor.mag: $(BUILT_NETLIST) tool/layout/monitor.tcl \
        tool/layout/draw.tcl tool/lib/spice.tcl tool/lib/tile.tcl $(TILES:%=build/layout/%.mag)
	MONITOR_NETLIST=$(BUILT_NETLIST) $(MAGIC) tool/layout/monitor.tcl < /dev/null

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Checks that every tile of the built monitor is still inside its closed guard
# ring. The GDS is read as it is and never rebuilt here, so that a fault
# planted in it is judged and not built over.
.PHONY: rings

rings:
	klayout -b -r tool/layout/rings.py -rd gds=build/gds/onoff_monitor.gds

# ------------------------------------------------------------------------------
# Space beside wide metal
# ------------------------------------------------------------------------------

# M1.e, Mn.e and the like, which the kit's deck misses between two wide lines
# (README.md, section 6). Every tile and the monitor.
.PHONY: widespace

widespace: layout
	@status=0; for cell in $(TILES) onoff_monitor; do \
	    klayout -b -r tool/layout/wide_space.py -rd gds=build/gds/$$cell.gds || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

# extract writes the committed tables, models the fresh copies that the tests
# hold against them.
extract:
	$(ATALAIA) extract $(DESIGN) -out models/sg13g2_hv.tcl -work build/extract
	$(ATALAIA) mismatch $(DESIGN) -out models/sg13g2_hv_mismatch.tcl -work build/mismatch
	$(ATALAIA) report models/sg13g2_hv.tcl models/sg13g2_hv_mismatch.tcl -out doc/extraction_tables.rst

models: build/models/sg13g2_hv.tcl build/models/sg13g2_hv_mismatch.tcl

# Writes the committed sizing again from the committed tables.
size:
	$(ATALAIA) size $(DESIGN)

build/models/sg13g2_hv.tcl: $(DESIGN) $(TOOL)
	$(ATALAIA) extract $(DESIGN) -out $@ -work build/extract

build/models/sg13g2_hv_mismatch.tcl: $(DESIGN) $(TOOL)
	$(ATALAIA) mismatch $(DESIGN) -out $@ -work build/mismatch

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: models unit widespace signoff

unit:
	tclsh tests/run.tcl

# The tool's V_on and hysteresis against the trip bench; also part of unit.
agreement:
	tclsh tests/run.tcl -files agreement.test

signoff: netlist layout
	signoff run $(CONFIG)

# Refreshes the locked limits from the shared lock, outside CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------

# A floorplan picture in doc/layout/ of every tile that the signoff
# configuration gives a layout, drawn by tool/layout/picture.py. A tile whose
# layout has not been built stops the target, so that no picture is left out.
.PHONY: pictures

KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
DRAWN_TILES    := $(shell awk -F'"' '/^\[/ { name = "" } /^name *=/ { name = $$2 } \
                      /^layout *=/ && $$2 != "" { print name "=" $$2 }' $(CONFIG))

pictures: tool/layout/picture.py $(CONFIG)
	@test -n "$(DRAWN_TILES)" || { echo "pictures: $(CONFIG) gives no tile a layout" >&2; exit 1; }
	@for entry in $(DRAWN_TILES); do \
	    test -f "$${entry#*=}" || { echo "pictures: $${entry#*=} of $${entry%%=*} is missing; run make layout first" >&2; exit 1; }; \
	done
	@for entry in $(DRAWN_TILES); do \
	    $(KLAYOUT_PYTHON) tool/layout/picture.py "$${entry#*=}" "doc/layout/$${entry%%=*}.png" || exit 1; \
	done
