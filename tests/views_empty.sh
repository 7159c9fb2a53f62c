#!/usr/bin/env bash
set -uo pipefail

cases=tests/cases/views
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source tests/tally.sh

report_log() {
    sed -n '/Loading "magic\/views.tcl"/,$p' "$scratch/$1.log"
}

# run_views CELL MAG: views.tcl on one .mag, outputs in the scratch folder
run_views() {
    CELL=$1 VIEWS_MAG=$2 VIEWS_GDS=$scratch/$1.gds VIEWS_LEF=$scratch/$1.lef \
        magic -dnull -noconsole -rcfile "$rcfile" magic/views.tcl \
        </dev/null >"$scratch/$1.log" 2>&1
}

# expect_failure CELL MAG WORDS: a non-zero exit, no view left behind, and the reason printed
expect_failure() {
    if run_views "$1" "$2"; then
        report "$1" fail "views.tcl accepted $2"
    elif [ -e "$scratch/$1.gds" ] || [ -e "$scratch/$1.lef" ]; then
        report "$1" fail "views.tcl left a view behind"
    elif ! grep -q "views: $1: .*$3" "$scratch/$1.log"; then
        report "$1" fail "no message containing '$3'"
    else
        report "$1" pass
    fi
}

# the control proves that the failures below come from the checks, not from the set-up
if run_views painted "$cases/painted.mag" \
    && [ -s "$scratch/painted.gds" ] && grep -q "^MACRO painted" "$scratch/painted.lef"; then
    report painted pass
else
    report painted fail "views.tcl rejected a painted cell"
fi

expect_failure empty "$cases/empty.mag" "no paint"
expect_failure missing "$cases/missing.mag" "is missing"
expect_failure header "$cases/header.mag" "no paint"

finish views
