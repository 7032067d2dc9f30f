#!/usr/bin/env bash
# Timed path at tt_025C_1v80: ngspice against OpenSTA with the kit's clock buffer and our dfxtp_4.
set -euo pipefail
shopt -u patsub_replacement 2>/dev/null || true

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/timed_path

# Port-to-Q, the whole path, is the gate. Each stage's error is reported and not gated,
# because the driver stage also carries the kit's own table error, but each value must
# still be present and numeric.
gated_names="port_to_q_rise port_to_q_fall"
reported_names="port_to_clk port_to_clk_fall clk_slew clk_to_q_rise clk_to_q_fall"

fail() {
    echo "timed_path: FAIL: $*" >&2
    exit 1
}

# Compare two files of "name = value" lines (ns), ngspice first. The gate's bound is 10% of
# the ngspice value, the specification's, with no floor. Every line of both files must be such a line
# with a numeric value, no name may appear twice, and every gated and reported name
# must be in both files.
compare_values() {
    local ngspice=$1 sta=$2
    [ -f "$ngspice" ] || { echo "timed_path: no file $ngspice" >&2; return 1; }
    [ -f "$sta" ] || { echo "timed_path: no file $sta" >&2; return 1; }
    awk -v gated="$gated_names" -v reported="$reported_names" '
        function problem(text) { problems = problems "timed_path: " text "\n"; bad = 1 }
        { file = FILENAME == ARGV[1] ? 1 : 2; lines[file]++ }
        {
            if (NF != 3 || $2 != "=" || $1 !~ /^[a-z][a-z0-9_]*$/) {
                problem(FILENAME ":" FNR ": garbled line: " $0)
                next
            }
            if ($3 !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) {
                problem(FILENAME ":" FNR ": " $1 " is not a number: " $3)
                next
            }
            if ((file, $1) in value) {
                problem(FILENAME ":" FNR ": " $1 " appears twice")
                next
            }
            value[file, $1] = $3 + 0
        }
        END {
            if (!lines[1]) problem(ARGV[1] ": empty")
            if (!lines[2]) problem(ARGV[2] ": empty")
            count = split(gated " " reported, names, " ")
            printf "%-16s %10s %10s %10s %9s %10s  %s\n", "name", "ngspice_ns", "sta_ns", "error_ps", "error_%", "bound_ps", "result"
            for (k = 1; k <= count; k++) {
                name = names[k]
                if (!((1, name) in value)) { problem("ngspice gives no " name); continue }
                if (!((2, name) in value)) { problem("sta gives no " name); continue }
                reference = value[1, name]
                error_ns = value[2, name] - reference
                percent = reference != 0 ? sprintf("%+9.2f", 100 * error_ns / reference) : "        -"
                if (k <= split(gated, unused, " ")) {
                    bound_ns = 0.10 * (reference < 0 ? -reference : reference)
                    within = (error_ns <= bound_ns && -error_ns <= bound_ns)
                    result = within ? "pass" : "FAIL"
                    if (!within) over = over " " name
                    printf "%-16s %10.4f %10.4f %+10.2f %s %10.2f  %s\n", name, reference, value[2, name], 1000 * error_ns, percent, 1000 * bound_ns, result
                } else {
                    printf "%-16s %10.4f %10.4f %+10.2f %s %10s  %s\n", name, reference, value[2, name], 1000 * error_ns, percent, "-", "reported"
                }
            }
            if (over != "") problem("sta misses ngspice by more than 10% on" over)
            fflush()
            printf "%s", problems > "/dev/stderr"
            exit bad
        }' "$ngspice" "$sta"
}

# comparison of two value files alone
if [ "${1:-}" = "--compare" ]; then
    [ $# -eq 3 ] || fail "usage: timed_path.sh --compare NGSPICE STA"
    compare_values "$2" "$3"
    exit
fi

# the comparison's own cases
ls "$cases"/compare/*/expect > /dev/null 2>&1 || fail "no comparison cases in $cases/compare"
for case in "$cases"/compare/*/; do
    name=$(basename "$case")
    expect=$(sed -n 1p "$case/expect")
    fragment=$(sed -n 2p "$case/expect")
    [ -n "$fragment" ] || fail "comparison case $name: expect has no second line (text the output must hold)"
    if output=$(compare_values "$case/ngspice.values" "$case/sta.values" 2>&1); then
        outcome=pass
    else
        outcome=fail
    fi
    [ "$outcome" = "$expect" ] || fail "comparison case $name: expected $expect, got $outcome:"$'\n'"$output"
    if ! grep -qF -- "$fragment" <<< "$output"; then
        fail "comparison case $name: no '$fragment' in:"$'\n'"$output"
    fi
    echo "comparison case $name: $outcome as expected"
done
# the cases alone, for a test that runs before characterisation
if [ "${1:-}" = "--cases" ]; then
    exit 0
fi

# inputs
for tool in ngspice sta signoff awk realpath; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
# ctest passes the ot-setuphold binary first, which the check does not use. A second
# argument names the library in place of build/lib/tt_025C_1v80.lib.
corner=tt_025C_1v80
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
pdk_root=$PDK_ROOT
library=$(realpath -m "${2:-$root/build/lib/$corner.lib}")
kit_liberty=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
models=$pdk_root/sky130A/libs.tech/combined/sky130.lib.spice
buffer=sky130_fd_sc_hd__clkbuf_2
flop=sky130_fd_sc_hd__dfxtp_4
work=$root/build/timed_path
cd "$root"

[ -f "$library" ] || fail "no library $library (run ot-setuphold characterize first)"
for file in "$kit_liberty" "$models" templates/timed_path.sp sta/timed_path.tcl "$cases/timed_path.v"; do
    [ -f "$file" ] || fail "no file $file"
done

# conditions of the path
input_slew=0.1     # ns, between the library's slew thresholds
output_load=0.01   # pF on q_rise and q_fall
start=0.1          # ns before the port ramp
fall_start=1.5     # ns, the falling port ramp
stop=2.3           # ns, end of the transient
step=0.002         # ns, tmax

# header values of our library
header_value() {
    awk -v key="$1" '
        /^[ \t]*cell[ \t]*\(/ { exit }
        $1 == key && $2 == ":" { value = $3; sub(/;$/, "", value); gsub(/"/, "", value); print value; exit }
    ' "$library"
}
for key in nom_voltage nom_temperature input_threshold_pct_rise input_threshold_pct_fall \
           output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise \
           slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall; do
    value=$(header_value "$key")
    [[ $value =~ ^[-+]?[0-9]+([.][0-9]*)?$ ]] || fail "$library: header has no numeric $key"
    printf -v "header_$key" '%s' "$value"
done
same() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a + 0 == b + 0) }'; }
same "$header_nom_voltage" 1.8 && same "$header_nom_temperature" 25 \
    || fail "$library is not a $corner library (nom_voltage $header_nom_voltage, nom_temperature $header_nom_temperature)"
# The deck uses one set of thresholds for both edges and for input and output.
for pair in "input_threshold_pct_rise output_threshold_pct_rise" "input_threshold_pct_rise input_threshold_pct_fall" \
            "output_threshold_pct_rise output_threshold_pct_fall" "slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall" \
            "slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall"; do
    read -r first_key second_key <<< "$pair"
    first=header_$first_key second=header_$second_key
    same "${!first}" "${!second}" || fail "$library: $first_key ${!first} differs from $second_key ${!second}"
done
vdd=$(awk -v value="$header_nom_voltage" 'BEGIN { printf "%g", value }')
levels=$(awk -v vdd="$vdd" -v mid="$header_input_threshold_pct_rise" -v low="$header_slew_lower_threshold_pct_rise" \
             -v high="$header_slew_upper_threshold_pct_rise" -v slew="$input_slew" -v start="$start" \
             -v fall_start="$fall_start" '
    BEGIN {
        ramp = slew / ((high - low) / 100)
        printf "%.6g %.6g %.6g %.6g %.6g\n", vdd * mid / 100, vdd * low / 100, vdd * high / 100, start + ramp, fall_start + ramp
    }')
read -r mid_level low_level high_level ramp_end fall_end <<< "$levels"
echo "library $library"
echo "input slew $input_slew ns (full ramp to $ramp_end ns from $start ns), load $output_load pF, vdd $vdd V"

# netlists
rm -rf "$work"
mkdir -p "$work"
signoff extract signoff/setuphold.toml "$buffer" "$flop" --to "$work/extracted" --out "$work/extract" \
    > "$work/extract.log" 2>&1 || fail "signoff extract failed, see $work/extract.log"
for cell in "$buffer" "$flop"; do
    [ -f "$work/extracted/$cell.spice" ] || fail "signoff extract wrote no $cell.spice"
done
# the deck's instance lines assume these pin orders
grep -q "^\.subckt $buffer A VGND VNB VPB VPWR X$" "$work/extracted/$buffer.spice" \
    || fail "$buffer.spice: pins are not A VGND VNB VPB VPWR X"
grep -q "^\.subckt $flop CLK D VGND VNB VPB VPWR Q$" "$work/extracted/$flop.spice" \
    || fail "$flop.spice: pins are not CLK D VGND VNB VPB VPWR Q"

# ngspice deck
deck=$(cat templates/timed_path.sp)
for field in "models=$models" "section=tt" "temp=$header_nom_temperature" "vdd=$vdd" \
             "buffer_netlist=$work/extracted/$buffer.spice" "flop_netlist=$work/extracted/$flop.spice" \
             "start=${start}n" "ramp_end=${ramp_end}n" "fall_start=${fall_start}n" "fall_end=${fall_end}n" "load=${output_load}p" "mid=$mid_level" \
             "slew_low=$low_level" "slew_high=$high_level" "stop=${stop}n" "step=${step}n"; do
    key=${field%%=*}
    [[ $deck == *"{$key}"* ]] || fail "templates/timed_path.sp has no {$key}"
    deck=${deck//"{$key}"/${field#*=}}
done
if grep -qE '\{[a-z_]+\}' <<< "$deck"; then
    fail "templates/timed_path.sp has unfilled fields: $(grep -oE '\{[a-z_]+\}' <<< "$deck" | sort -u | tr '\n' ' ')"
fi
printf '%s\n' "$deck" > "$work/path.sp"

# ngspice
(cd "$work" && ngspice -b path.sp > ngspice.log 2>&1) || fail "ngspice exited with an error, see $work/ngspice.log"
if grep -iE 'error|warning' "$work/ngspice.log"; then
    fail "ngspice reported the lines above, see $work/ngspice.log"
fi
# only the deck's echo lines, whose names no measurement uses
awk -v names="$gated_names $reported_names" '
    BEGIN { split(names, list, " "); for (k in list) wanted[list[k]] = 1 }
    ($1 in wanted) && $2 == "=" { print }
' "$work/ngspice.log" > "$work/ngspice.values"

# OpenSTA, with a kit library that holds only the buffer, so that every cell has one definition
awk -v cell="$buffer" '
    NR == 1 { if (!sub(/^library \("[^"]*"\)/, "library (\"kit_" cell "\")")) exit 1; header = 1 }
    /^    cell \(/ { header = 0; in_cell = index($0, "\"" cell "\"") > 0 }
    /^}/ { in_cell = 0 }
    header || in_cell { print; found = found || in_cell }
    END { print "}"; exit !found }
' "$kit_liberty" > "$work/kit_$buffer.lib" || fail "no cell $buffer in $kit_liberty"
TIMED_PATH_KIT_LIBERTY=$work/kit_$buffer.lib TIMED_PATH_LIBERTY=$library TIMED_PATH_VERILOG=$cases/timed_path.v \
TIMED_PATH_SLEW=$input_slew TIMED_PATH_LOAD=$output_load \
    sta -no_init -no_splash -exit sta/timed_path.tcl > "$work/sta.values" 2> "$work/sta.log" \
    || { cat "$work/sta.values" "$work/sta.log" >&2; fail "sta exited with an error"; }
if grep -iE 'error|warning' "$work/sta.values" "$work/sta.log"; then
    fail "sta reported the lines above"
fi

# comparison
compare_values "$work/ngspice.values" "$work/sta.values" || fail "see the table above"
echo "timed_path: PASS"
