#!/usr/bin/env bash
# Our Liberty parse and write against OpenSTA's read_liberty on the kit's
# tt_025C_1v80 file, each timed as a whole process, median of three runs.
# Usage: liberty_bench.sh [OT_SETUPHOLD]   (default build/cmake/ot-setuphold)
set -euo pipefail

tool=${1:-build/cmake/ot-setuphold}
runs=3
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

[[ -x $tool ]] || { echo "no executable $tool" >&2; exit 1; }
[[ -f $lib ]] || { echo "no kit file $lib" >&2; exit 1; }
command -v sta > /dev/null || { echo "OpenSTA (sta) is not on PATH" >&2; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'read_liberty %s\nexit\n' "$lib" > "$work/read.tcl"

# wall seconds of one command, which must succeed; its output goes to $work/LOG
seconds() {
    local log=$work/$1
    shift
    local TIMEFORMAT=%R
    if ! { time "$@" > "$log" 2>&1; } 2> "$work/time"; then
        echo "failed: $*" >&2
        cat "$log" >&2
        return 1
    fi
    cat "$work/time"
}

median() {
    printf '%s\n' "$@" | sort -g | sed -n "$(( ($# + 1) / 2 ))p"
}

# page cache
cat "$lib" > /dev/null

ours=() theirs=()
for (( i = 0; i < runs; ++i )); do
    ours+=("$(seconds ours.log "$tool" lib roundtrip "$lib" "$work/roundtrip.lib")") || exit 1
    theirs+=("$(seconds sta.log sta -no_init -no_splash -exit "$work/read.tcl")") || exit 1
done

# OpenSTA prints nothing on a clean read
if [[ -s $work/sta.log ]]; then
    echo "sta printed:" >&2
    cat "$work/sta.log" >&2
fi

printf 'file: %s (%s bytes)\n' "$lib" "$(stat -c %s "$lib")"
printf 'ot-setuphold lib roundtrip: %s s  (runs: %s)\n' "$(median "${ours[@]}")" "${ours[*]}"
printf 'sta read_liberty:           %s s  (runs: %s)\n' "$(median "${theirs[@]}")" "${theirs[*]}"
