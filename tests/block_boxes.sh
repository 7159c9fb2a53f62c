#!/usr/bin/env bash
set -uo pipefail

cases=tests/cases/block
platform=${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hd
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source tests/tally.sh

report_log() {
    cat "$scratch/$1.out"
}

# database NAME: the case's DEF placed over the kit's and the latch's LEF
database() {
    cat >"$scratch/$1.tcl" <<TCL
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef lef/ifk_ll__dlrtp_1.lef
read_def $cases/$1.def.txt
write_db $scratch/$1.odb
TCL
    openroad -exit -no_init -no_splash "$scratch/$1.tcl" >"$scratch/$1.db.out" 2>&1
}

boxes() {
    BLOCK_ODB=$2 BLOCK_CELLS=$scratch/$1.txt openroad -exit -no_init -no_splash block/cell_boxes.tcl \
        >"$scratch/$1.out" 2>&1
}

# a latch beside a kit cell gives one line with the latch's flipped box
if database boxes_two && boxes boxes_two "$scratch/boxes_two.odb"; then
    expected='word\[0\].latch ifk_ll__dlrtp_1 2.760 2.720 9.200 5.440'
    if [ "$(cat "$scratch/boxes_two.txt")" = "$expected" ]; then
        report boxes_two pass
    else
        report boxes_two fail "wrote '$(cat "$scratch/boxes_two.txt")'"
    fi
else
    report boxes_two fail "exit status $?"
fi

# kit cells alone must fail, naming the database
if database boxes_kit && ! boxes boxes_kit "$scratch/boxes_kit.odb" && grep -q "no ifk_ll cell in" "$scratch/boxes_kit.out"; then
    report boxes_kit pass
else
    report boxes_kit fail "accepted a database with no ifk_ll cell"
fi

# a missing database must fail
if ! boxes missing "$scratch/absent.odb"; then
    report missing pass
else
    report missing fail "accepted a missing database"
fi

finish
