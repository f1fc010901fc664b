#!/bin/sh
# ------------------------------------------------------------------------------
# mim_proof.sh   MIM test layouts through signoff drc and lvs
# ------------------------------------------------------------------------------
# Run from the project root. Everything it writes is under build/mim, the
# signoff configuration included, and Magic runs one job at a time.

set -eu

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
out=build/mim
mkdir -p "$out"

# Magic exits 0 on a script that it cannot read, so each step must have
# printed that it wrote its GDS. Usage: magic_run LOG GDS SCRIPT NAME=VALUE...
magic_run() {
    log=$1
    gds=$2
    script=$3
    shift 3
    env "$@" magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        "$script" < /dev/null > "$log" 2>&1 || { cat "$log"; exit 1; }
    grep -q "wrote $gds" "$log" || { cat "$log"; echo "mim_proof: $gds not written"; exit 1; }
}

# ------------------------------------------------------------------------------
# NMOS tile, then the capacitor over it
# ------------------------------------------------------------------------------
# The tile comes from the mirror tile script as committed in 0765def, which
# draws its units with the kit generator.

tile_commit=0765def
mkdir -p $out/mirror/tool/layout $out/mirror/tool/lib
for file in tool/layout/mirror_tile.tcl tool/lib/spice.tcl tool/lib/tile.tcl; do
    git show "$tile_commit:$file" > "$out/mirror/$file"
done

magic_run $out/tile.log $out/over_nmos/mim_nmos_tile.gds $out/mirror/tool/layout/mirror_tile.tcl \
    TILE_NETLIST=tests/cases/mim_over_nmos.spice TILE_CELL=mim_nmos_tile \
    TILE_GDS=$out/over_nmos/mim_nmos_tile.gds TILE_MAG=$out/over_nmos/tile/mim_nmos_tile.mag

# The rectangle is the tile's device area, left of its Metal3 rails.
magic_run $out/over_nmos.log $out/over_nmos/mim_over_nmos.gds tests/cases/mim_layout.tcl \
    MIM_NETLIST=tests/cases/mim_over_nmos.spice MIM_CELL=mim_over_nmos \
    MIM_GDS=$out/over_nmos/mim_over_nmos.gds MIM_MAG=$out/over_nmos \
    MIM_TILE_PATH=$out/over_nmos/tile "MIM_AREA=-2.5 -1.5 32.4 7.5"

# ------------------------------------------------------------------------------
# Capacitors alone
# ------------------------------------------------------------------------------

magic_run $out/series.log $out/series/mim_series.gds tests/cases/mim_layout.tcl \
    MIM_NETLIST=tests/cases/mim_series.spice MIM_CELL=mim_series \
    MIM_GDS=$out/series/mim_series.gds MIM_MAG=$out/series "MIM_AREA=0 0 40 30"

magic_run $out/divider.log $out/divider/mim_divider.gds tests/cases/mim_layout.tcl \
    MIM_NETLIST=tests/cases/mim_divider.spice MIM_CELL=mim_divider \
    MIM_GDS=$out/divider/mim_divider.gds MIM_MAG=$out/divider "MIM_AREA=0 0 80 90"

magic_run $out/least.log $out/least/mim_least.gds tests/cases/mim_layout.tcl \
    MIM_NETLIST=tests/cases/mim_divider.spice MIM_CELL=mim_least \
    MIM_GDS=$out/least/mim_least.gds MIM_MAG=$out/least "MIM_AREA=0 0 10 10"

# ------------------------------------------------------------------------------
# Private signoff configuration
# ------------------------------------------------------------------------------

cat > $out/mim.toml <<'EOF'
kind = "analog"
kit  = "ihp-sg13g2"

[library]
schematic = "tests/cases/mim_series.spice"

[[cell]]
name   = "mim_series"
layout = "build/mim/series/mim_series.gds"
ports  = "A B C"

[[cell]]
name      = "mim_over_nmos"
layout    = "build/mim/over_nmos/mim_over_nmos.gds"
schematic = "tests/cases/mim_over_nmos.spice"
ports     = "D1 D2 VSS TOP"

[[cell]]
name      = "mim_divider"
layout    = "build/mim/divider/mim_divider.gds"
schematic = "tests/cases/mim_divider.spice"
ports     = "VDC VSS VCRESC"

[[cell]]
name      = "mim_least"
layout    = "build/mim/least/mim_least.gds"
schematic = "tests/cases/mim_divider.spice"
ports     = "A B"
EOF

signoff run $out/mim.toml --only drc,lvs --out $out/signoff -j 2 -v
