#!/usr/bin/env bash
# Slews just past the max_transition of dfxtp_4 (D and CLK) and of dlxtn_1 (D and GATE_N): OpenSTA
# must flag them at every corner.
set -euo pipefail
shopt -u patsub_replacement 2>/dev/null || true

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/max_transition
# the cells: name, clock pin, design with the cell as instance flop and its clock pin on port clk
designs=(
    "sky130_fd_sc_hd__dfxtp_4 CLK max_transition.v"
    "sky130_fd_sc_hd__dlxtn_1 GATE_N max_transition_latch.v"
)
corners="ff_n40C_1v95 tt_025C_1v80 ss_100C_1v60"
step=0.1   # ns, each test slew's distance from the limit

fail() {
    echo "max_transition: FAIL: $*" >&2
    exit 1
}

# Print "pin P max_transition L axis_end E axes N" for the clock pin and D of a cell. E is
# the smallest last index over every table axis that measures the pin's own slew
# (related_pin_transition and input_net_transition for the related pin,
# constrained_pin_transition for the constrained pin), and L must equal it: a larger
# limit lets STA extrapolate past a table, a smaller one flags slews the tables
# hold. Reads the writer's layout of one statement or group opening a line.
read_limits() {
    awk -v flop="$2" -v clock_pin="$3" '
        function problem(text) { problems = problems "max_transition: " text "\n"; bad = 1 }
        function trim(text) { gsub(/^[ \t]+|[ \t]+$/, "", text); return text }
        function is_number(text) { return text ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ }
        function argument(text) {
            sub(/^[^(]*\(/, "", text)
            sub(/\)[^)]*$/, "", text)
            gsub(/"/, "", text)
            return trim(text)
        }
        function value_of(text) {
            sub(/^[^:]*:/, "", text)
            sub(/;[ \t]*$/, "", text)
            gsub(/"/, "", text)
            return trim(text)
        }
        function axis_end(list, where,    count, values, k) {
            count = split(list, values, ",")
            for (k = 1; k <= count; k++) {
                values[k] = trim(values[k])
                if (!is_number(values[k])) {
                    problem(where ": index value '\''" values[k] "'\'' is not a number")
                    return ""
                }
                if (k > 1 && values[k] + 0 <= values[k - 1] + 0) {
                    problem(where ": index " list " is not ascending")
                    return ""
                }
            }
            return values[count]
        }
        # one axis of a finished table
        function take_axis(k, template, list, pin, related, where,    variable, measured, end) {
            if (!((template, k) in variable_name)) return
            variable = variable_name[template, k]
            if (variable == "related_pin_transition" || variable == "input_net_transition") measured = related
            else if (variable == "constrained_pin_transition") measured = pin
            else return
            if (measured == "") { problem(where ": no related_pin"); return }
            if (list == "") { problem(where ": no index_" k " for " variable); return }
            end = axis_end(list, where)
            if (end == "") return
            axes[measured]++
            if (!(measured in smallest_end) || end + 0 < smallest_end[measured] + 0) smallest_end[measured] = end
        }

        {
            text = trim($0)
            opens = gsub(/\{/, "{", text)
            closes = gsub(/\}/, "}", text)
            if (opens + closes > 1) { problem(FILENAME ":" FNR ": more than one brace: " text); next }
        }

        # group opening
        opens {
            depth++
            if (index(text, "(") == 0) { problem(FILENAME ":" FNR ": group without a name: " text); next }
            kind[depth] = trim(substr(text, 1, index(text, "(") - 1))
            name[depth] = argument(text)
            if (depth == 2 && kind[2] == "lu_table_template") {
                template_seen[name[2]] = 1
            }
            if (depth == 2 && kind[2] == "cell") {
                in_flop = name[2] == flop
                cells += in_flop
            }
            if (in_flop && depth == 3 && kind[3] == "pin") pin = name[3]
            if (in_flop && depth == 4 && kind[4] == "timing") { related = ""; tables = 0 }
            if (in_flop && depth == 5 && kind[4] == "timing") {
                tables++
                table_kind[tables] = kind[5]
                table_template[tables] = name[5]
                table_line[tables] = FNR
                table_index[tables, 1] = ""
                table_index[tables, 2] = ""
                if (!(name[5] in template_seen)) problem(FILENAME ":" FNR ": unknown template " name[5])
            }
            next
        }

        # group closing
        closes {
            if (depth == 0) { problem(FILENAME ":" FNR ": unmatched }"); next }
            if (in_flop && depth == 4 && kind[4] == "timing") {
                for (t = 1; t <= tables; t++) {
                    where = FILENAME ":" table_line[t] ": " pin " " table_kind[t]
                    for (k = 1; k <= 2; k++) take_axis(k, table_template[t], table_index[t, k], pin, related, where)
                }
            }
            if (depth == 3) pin = ""
            if (depth == 2) in_flop = 0
            depth--
            next
        }

        # attributes
        depth == 2 && kind[2] == "lu_table_template" && text ~ /^variable_[12][ \t]*:/ {
            variable_name[name[2], substr(text, 10, 1)] = value_of(text)
        }
        in_flop && depth == 3 && kind[3] == "pin" && text ~ /^max_transition[ \t]*:/ {
            limit_count[pin]++
            limit[pin] = value_of(text)
        }
        in_flop && depth == 4 && kind[4] == "timing" && text ~ /^related_pin[ \t]*:/ {
            related = value_of(text)
        }
        in_flop && depth == 5 && kind[4] == "timing" && text ~ /^index_[12][ \t]*\(/ {
            table_index[tables, substr(text, 7, 1)] = argument(text)
        }

        END {
            if (depth != 0) problem(FILENAME ": " depth " groups left open")
            if (cells != 1) problem(FILENAME ": " (cells ? cells " cells" : "no cell") " " flop)
            split(clock_pin " D", pins, " ")
            for (k = 1; k <= 2; k++) {
                p = pins[k]
                if (!(p in limit_count)) { problem(p " has no max_transition"); continue }
                if (limit_count[p] > 1) { problem(p " has " limit_count[p] " max_transition attributes"); continue }
                if (!is_number(limit[p]) || limit[p] + 0 <= 0) { problem("max_transition '\''" limit[p] "'\'' of " p " is not a number above zero"); continue }
                if (!(p in axes)) { problem("no table has an axis of " p "'\''s slew"); continue }
                printf "pin %s max_transition %s axis_end %s axes %d\n", p, limit[p], smallest_end[p], axes[p]
                if (limit[p] + 0 != smallest_end[p] + 0) problem(p " max_transition " limit[p] " is not its smallest axis end " smallest_end[p])
            }
            printf "%s", problems > "/dev/stderr"
            exit bad
        }' "$1"
}

# Judge one stage's report (from sta/max_transition.tcl) of the pins flop/D and flop/CLOCK_PIN,
# whose library limits are given. Stage "below" applied each limit less the step and
# must show both pins MET and no violation anywhere. Stage "above" applied each limit
# plus the step and must show exactly these two pins VIOLATED. The table, the
# violators list and the count must agree. Numbers are printed with 4 decimals.
judge_report() {
    local report=$1 stage=$2 d_limit=$3 clk_limit=$4 clock_pin=$5
    [ -f "$report" ] || { echo "max_transition: no file $report" >&2; return 1; }
    awk -v stage="$stage" -v d_limit="$d_limit" -v clk_limit="$clk_limit" -v step="$step" -v clock_pin="$clock_pin" '
        function problem(text) { problems = problems "max_transition: " text "\n"; bad = 1 }
        function is_number(text) { return text ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ }
        function near(a, b) { return (a - b <= 0.00005 + 1e-9) && (b - a <= 0.00005 + 1e-9) }
        BEGIN {
            if (stage != "below" && stage != "above") problem("stage is " stage ", not below or above")
            library_limit["flop/D"] = d_limit
            library_limit["flop/" clock_pin] = clk_limit
            expected_status = stage == "below" ? "MET" : "VIOLATED"
            offset = stage == "below" ? -step : step
        }
        /^# all pins$/ { if (section_seen["all"]++) problem("two '\''# all pins'\'' sections"); section = "all"; next }
        /^# violators$/ { if (section_seen["violators"]++) problem("two '\''# violators'\'' sections"); section = "violators"; next }
        /^violation_count = / {
            if (count_lines++) problem("violation_count appears twice")
            count = $3
            if (NF != 3 || count !~ /^[0-9]+$/) problem("garbled line: " $0)
            section = ""
            next
        }
        /^[ \t]*$/ || /^max slew$/ || /^Pin[ \t]+Limit[ \t]+Slew[ \t]+Slack$/ || /^-+$/ { next }
        section != "" && NF == 5 && is_number($2) && is_number($3) && is_number($4) && $5 ~ /^\((MET|VIOLATED)\)$/ {
            if ((section, $1) in status) { problem(section " table: " $1 " appears twice"); next }
            status[section, $1] = substr($5, 2, length($5) - 2)
            limit[section, $1] = $2
            slew[section, $1] = $3
            slack[section, $1] = $4
            if (section == "all") all_pins[++all_count] = $1
            if (section == "violators") violators[$1] = 1
            next
        }
        { problem("garbled line: " $0) }
        END {
            if (!section_seen["all"]) problem("no '\''# all pins'\'' section")
            if (!section_seen["violators"]) problem("no '\''# violators'\'' section")
            if (!count_lines) problem("no violation_count")
            printf "%-5s %-9s %9s %9s %9s %9s  %s\n", "stage", "pin", "lib_limit", "sta_limit", "slew", "slack", "status"
            split("flop/D flop/" clock_pin, pins, " ")
            for (k = 1; k <= 2; k++) {
                p = pins[k]
                if (!(("all", p) in status)) { problem(p " is not named in the report"); continue }
                printf "%-5s %-9s %9.4f %9.4f %9.4f %9.4f  %s\n", stage, p, library_limit[p], limit["all", p], slew["all", p], slack["all", p], status["all", p]
                if (!near(limit["all", p], library_limit[p])) problem(p ": sta limit " limit["all", p] " differs from the library'\''s " library_limit[p])
                if (!near(slew["all", p], library_limit[p] + offset)) problem(p ": slew " slew["all", p] " is not the applied " library_limit[p] + offset)
                if (status["all", p] != expected_status) problem(p " is not " expected_status " at slew " slew["all", p])
                if (stage == "below" && slack["all", p] + 0 <= 0) problem(p ": slack " slack["all", p] " is not positive")
                if (stage == "above" && slack["all", p] + 0 >= 0) problem(p ": slack " slack["all", p] " is not negative")
            }
            for (k = 1; k <= all_count; k++) {
                p = all_pins[k]
                if (p in library_limit) continue
                printf "%-5s %-9s %9s %9.4f %9.4f %9.4f  %s\n", stage, p, "-", limit["all", p], slew["all", p], slack["all", p], status["all", p]
                if (status["all", p] == "VIOLATED") problem(p " is VIOLATED")
            }
            # the violators list against the table
            for (k = 1; k <= all_count; k++) {
                p = all_pins[k]
                if ((status["all", p] == "VIOLATED") != (p in violators)) problem("violators list and table disagree on " p)
                if (status["all", p] == "VIOLATED") violated++
            }
            for (p in violators) {
                listed++
                if (!(("all", p) in status)) problem("violators list names " p ", which the table does not")
            }
            if (count_lines && count + 0 != listed + 0) problem("violation_count " count " differs from the " listed + 0 " listed violators")
            printf "%s", problems > "/dev/stderr"
            exit bad
        }' "$report"
}

# run a case, compare its outcome and the text its output must hold
check_case() {
    local kind=$1 name=$2 expect_file=$3
    shift 3
    local expect fragment output outcome
    expect=$(sed -n 1p "$expect_file")
    fragment=$(sed -n 2p "$expect_file")
    [ -n "$fragment" ] || fail "$kind case $name: expect has no second line (text the output must hold)"
    if output=$("$@" 2>&1); then outcome=pass; else outcome=fail; fi
    [ "$outcome" = "$expect" ] || fail "$kind case $name: expected $expect, got $outcome:"$'\n'"$output"
    grep -qF -- "$fragment" <<< "$output" || fail "$kind case $name: no '$fragment' in:"$'\n'"$output"
    echo "$kind case $name: $outcome as expected"
}

# the reader's own cases, each an edit of one small library
command -v awk > /dev/null || fail "awk is not on PATH"
command -v sed > /dev/null || fail "sed is not on PATH"
[ -f "$cases/limits/base.lib" ] || fail "no $cases/limits/base.lib"
ls "$cases"/limits/*/expect > /dev/null 2>&1 || fail "no library cases in $cases/limits"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
for case in "$cases"/limits/*/; do
    name=$(basename "$case")
    if [ -f "$case/edit.sed" ]; then
        sed -f "$case/edit.sed" "$cases/limits/base.lib" > "$scratch/$name.lib"
        cmp -s "$cases/limits/base.lib" "$scratch/$name.lib" && fail "library case $name: edit.sed changes nothing"
    else
        cp "$cases/limits/base.lib" "$scratch/$name.lib"
    fi
    check_case library "$name" "$case/expect" read_limits "$scratch/$name.lib" sky130_fd_sc_hd__dfxtp_4 CLK
done

# the judge's own cases; the third line of expect is "STAGE D_LIMIT CLK_LIMIT"
ls "$cases"/reports/*/expect > /dev/null 2>&1 || fail "no report cases in $cases/reports"
for case in "$cases"/reports/*/; do
    name=$(basename "$case")
    read -r stage d_limit clk_limit <<< "$(sed -n 3p "$case/expect")"
    [ -n "${clk_limit:-}" ] || fail "report case $name: expect has no third line (stage and limits)"
    check_case report "$name" "$case/expect" judge_report "$case/report" "$stage" "$d_limit" "$clk_limit" CLK
done
# the cases alone, for a test that runs before characterisation
if [ "${1:-}" = "--cases" ]; then
    exit 0
fi

# inputs
source "$root/tests/output/common/inputs.sh"
require_tools sta realpath timeout
cd "$root"
require_files sta/max_transition.tcl
for design in "${designs[@]}"; do
    read -r _ _ verilog <<< "$design"
    require_files "$cases/$verilog"
done
written_libraries "$@"
work=$root/build/max_transition
rm -rf "$work"
mkdir -p "$work"

for library in "${libraries[@]}"; do
    label=$(basename "$library" .lib)
    [ -f "$library" ] || fail "no library $library (run ot-setuphold characterize first)"
    echo "library $library"
    for design in "${designs[@]}"; do
        read -r cell clock_pin verilog <<< "$design"
        short=${cell#sky130_fd_sc_hd__}

        # limits
        limits=$(read_limits "$library" "$cell" "$clock_pin") \
            || fail "$library: $short's max_transition is missing, garbled or off its table axes, see above"
        sed "s/^/$short /" <<< "$limits"
        d_limit=$(awk '$2 == "D" { print $4 }' <<< "$limits")
        clk_limit=$(awk -v pin="$clock_pin" '$2 == pin { print $4 }' <<< "$limits")
        [ -n "$d_limit" ] && [ -n "$clk_limit" ] || fail "$library: no limit for $short's D or $clock_pin"

        for stage in below above; do
            sign=$([ "$stage" = below ] && echo - || echo +)
            d_slew=$(awk -v limit="$d_limit" -v step="$sign$step" 'BEGIN { printf "%.6g", limit + step }')
            clk_slew=$(awk -v limit="$clk_limit" -v step="$sign$step" 'BEGIN { printf "%.6g", limit + step }')
            echo "$short $stage: set_input_transition $d_slew ns on d, $clk_slew ns on clk"
            report=$work/$label.$short.$stage.report
            MAX_TRANSITION_LIBERTY=$library MAX_TRANSITION_VERILOG=$cases/$verilog MAX_TRANSITION_CELL=$cell \
            MAX_TRANSITION_D_SLEW=$d_slew MAX_TRANSITION_CLK_SLEW=$clk_slew \
                timeout 60 sta -no_init -no_splash -exit sta/max_transition.tcl > "$report" 2> "$work/$label.$short.$stage.log" \
                || { cat "$report" "$work/$label.$short.$stage.log" >&2; fail "$label $short $stage: sta exited with an error"; }
            if grep -iE 'error|warning' "$report" "$work/$label.$short.$stage.log"; then
                fail "$label $short $stage: sta reported the lines above"
            fi
            judge_report "$report" "$stage" "$d_limit" "$clk_limit" "$clock_pin" \
                || { cat "$report" >&2; fail "$label $short $stage: see the report above"; }
        done
    done
done
echo "max_transition: PASS"
