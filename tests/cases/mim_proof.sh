#!/bin/sh
# ------------------------------------------------------------------------------
# mim_proof.sh   MIM capacitor sets through signoff drc and lvs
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
# Capacitors alone
# ------------------------------------------------------------------------------
# MIM over transistors is left to the monitor's own tile ref_ok, which make
# signoff takes through the same checks.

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
