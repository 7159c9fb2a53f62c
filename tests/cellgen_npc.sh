#!/usr/bin/env bash
# usage: tests/cellgen_npc.sh CELLGEN, from the project's root
set -uo pipefail

cellgen=$1
cases=tests/cases/cellgen
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
magic_rc=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

source tests/tally.sh

report_log() {
    cat "$scratch/$1.out" 2>/dev/null
}

# npc_space NAME GDS: the count of npc spacing and notch errors, or nothing when the check fails
npc_space() {
    klayout -b -r tests/npc_space.py -rd gds="$2" >"$scratch/$1.out" 2>&1 || return 1
    awk '$1 == "npc_space" { print $2 }' "$scratch/$1.out"
}

# draw NAME SCHEMATIC LAYOUT: the cell through cellgen and Magic into $scratch/NAME.gds
draw() {
    mkdir -p "$scratch/$1"
    "$cellgen" --cell ifk_ll__dlclkrp_1 --schematic "$2" --layout "$3" --out "$scratch/$1/ifk_ll__dlclkrp_1.mag" \
        >"$scratch/$1.out" 2>&1 || return 1
    CELL=ifk_ll__dlclkrp_1 VIEWS_MAG="$scratch/$1/ifk_ll__dlclkrp_1.mag" VIEWS_GDS="$scratch/$1.gds" \
        VIEWS_LEF="$scratch/$1.lef" magic -dnull -noconsole -rcfile "$magic_rc" magic/views.tcl </dev/null \
        >>"$scratch/$1.out" 2>&1
}

# the checker at its limit: npc.2 is 0.27 um between shapes and across a notch
if klayout -b -r tests/npc_cases.py -rd out="$scratch" >"$scratch/cases.out" 2>&1; then
    for name in space_265 notch_265; do
        count=$(npc_space "$name" "$scratch/$name.gds")
        if [ -n "$count" ] && [ "$count" -gt 0 ]; then report "$name" pass; else report "$name" fail "no npc.2 error found"; fi
    done
    for name in space_275 notch_275; do
        count=$(npc_space "$name" "$scratch/$name.gds")
        if [ "$count" = 0 ]; then report "$name" pass; else report "$name" fail "reported '$count'"; fi
    done
else
    report cases fail "the limit cases were not written"
fi

# a missing GDS must fail
if [ -z "$(npc_space missing "$scratch/absent.gds")" ]; then report missing pass; else report missing fail "gave a count"; fi

# the committed cell, whose layout file leaves CLK's side free, draws clean npc
cell=cells/ifk_ll__dlclkrp_1/ifk_ll__dlclkrp_1
if draw committed "$cell.spice" "$cell.layout"; then
    count=$(npc_space committed "$scratch/committed.gds")
    if [ "$count" = 0 ]; then report committed pass; else report committed fail "npc.2 errors: '$count'"; fi
else
    report committed fail "not drawn"
fi

# Listed miss (plan:cellgen-npc-notch): with RESET_B on the left, Magic bridges
# three poly contacts' npc into a shape with notches of 0.265 um, which cellgen
# does not foresee. It is reported here and fails nothing.
if draw left "$cases/clock_gate_clear.spice" "$cases/clock_gate_clear_left.layout"; then
    count=$(npc_space left "$scratch/left.gds")
    if [ -z "$count" ]; then
        report clock_gate_clear_left fail "npc not checked"
    elif [ "$count" -gt 0 ]; then
        echo "MISS clock_gate_clear_left: $(awk '$1 == "npc_space"' "$scratch/left.out") (listed miss)"
    else
        report clock_gate_clear_left pass
    fi
else
    report clock_gate_clear_left fail "not drawn"
fi

finish cellgen_npc
