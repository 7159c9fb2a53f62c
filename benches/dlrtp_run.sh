#!/bin/sh
# usage: dlrtp_run.sh deck process vdd temp rundir
set -eu

if [ $# -ne 5 ]; then
    echo "usage: $0 deck process vdd temp rundir" >&2
    exit 2
fi

deck=$1
process=$2
vdd=$3
temp=$4
rundir=$5
benches=$(cd "$(dirname "$deck")" && pwd)

mkdir -p "$rundir"

# corner and supply are set by rewriting the deck copy, because the
# .lib section name cannot come from a parameter
sed -e "s|^\(\.lib .*sky130\.lib\.spice\) tt\$|\1 $process|" \
    -e "s|^\.param vdd=.*|.param vdd=$vdd|" \
    -e "s|^\.temp .*|.temp $temp|" \
    -e "s|^\.include \.\./|.include $benches/../|" \
    -e "s|/opt/pdk/|${PDK_ROOT:-/opt/pdk}/|" \
    "$deck" > "$rundir/deck.sp"

cd "$rundir"
ngspice -b deck.sp > ngspice.log 2>&1
grep -E '^[a-z][a-z0-9_]* += ' ngspice.log | sed -e 's/ \{1,\}= \{1,\}/ = /'
