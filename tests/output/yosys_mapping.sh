#!/usr/bin/env bash
# Yosys maps every register of a small design to our dfxtp_4, and every latch of another to our
# dlxtn_1, with each written library.
set -euo pipefail
shopt -u patsub_replacement 2>/dev/null || true

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/mapping
corners="ff_n40C_1v95 tt_025C_1v80 ss_100C_1v60"

# the designs: name, Verilog, cell, its clock pin, the clock port, registers, reference model
designs=(
    "flop mapping.v sky130_fd_sc_hd__dfxtp_4 CLK clk 8 reference_flop.v"    # count and shift, four bits each
    "latch latch.v sky130_fd_sc_hd__dlxtn_1 GATE_N gate_n 4 reference_latch.v"
)

fail() {
    echo "yosys_mapping: FAIL: $*" >&2
    exit 1
}

# Judge the netlists that Yosys wrote with write_verilog -noexpr before and after
# dfflibmap. Every line must be one of the forms that writer gives a flat gate-level
# module. Before, the flops and latches must number the design's registers. After, the
# cell must number them too, each with its clock pin on the clock port itself, no Yosys
# flop or latch may be left, and every other cell must be a Yosys logic gate. An ff group
# clocked on the other edge (or a latch enabled at the other level) still maps, through
# an inverter on every clock pin, which the clock net shows.
judge_netlists() {
    local before=$1 mapped=$2 registers=$3 flop=$4 pin=$5 clock=$6
    [ -f "$before" ] || { echo "yosys_mapping: no file $before" >&2; return 1; }
    [ -f "$mapped" ] || { echo "yosys_mapping: no file $mapped" >&2; return 1; }
    awk -v flop="$flop" -v registers="$registers" -v pin="$pin" -v clock="$clock" '
        function problem(text) { problems = problems "yosys_mapping: " text "\n"; bad = 1 }
        BEGIN {
            split("BUF NOT AND NAND OR NOR XOR XNOR ANDNOT ORNOT MUX NMUX MUX4 MUX8 MUX16 AOI3 OAI3 AOI4 OAI4", names, " ")
            for (k in names) gate["$_" names[k] "_"] = 1
            flop_pattern = "^[$]_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|DLATCHSR|SR|FF)_"
            coarse_flop_pattern = "^[$](dff|adff|sdff|dffe|adffe|sdffe|sdffce|aldff|aldffe|dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|ff)$"
            if (registers !~ /^[1-9][0-9]*$/) problem("register count " registers " is not a positive whole number")
            short = flop
            sub(/^sky130_fd_sc_hd__/, "", short)
        }
        FNR == 1 {
            if (type != "") problem(file ": cell " instance " is not closed")
            type = ""
            file = FILENAME == ARGV[1] ? "before" : "mapped"
        }
        /^[ \t]*$/ || /^\/\*.*\*\/$/ { next }
        /^module [^ ]+\(.*\);$/ { modules[file]++; next }
        /^endmodule$/ { next }
        /^  (input|output|inout|wire) .*;$/ || /^  assign .*;$/ { next }
        /^    \..*[),]$/ {
            if (file == "mapped" && type == flop && index($1, "." pin "(") == 1) {
                net = $1
                sub(/^[^(]*\(/, "", net)
                sub(/\),?$/, "", net)
                clock_net = net
            }
            next
        }
        /^  \);$/ {
            if (file == "mapped" && type == flop && clock_net != clock) {
                problem(flop " " instance ": " pin " is on " (clock_net == "" ? "nothing" : clock_net) ", not the clock port " clock)
            }
            type = ""
            next
        }
        /^  \) .*\($/ { next }
        /^  [^ )].*\($/ {
            type = $1
            sub(/^\\/, "", type)
            instance = $2
            clock_net = ""
            cells[file, type]++
            if (!((file, type) in listed)) { listed[file, type] = 1; types[file] = types[file] " " type }
            next
        }
        { problem(FILENAME ":" FNR ": garbled line: " $0) }
        END {
            if (type != "") problem(file ": cell " instance " is not closed")
            if (!modules["before"]) problem(ARGV[1] ": no module")
            if (!modules["mapped"]) problem(ARGV[2] ": no module")
            if (modules["before"] > 1) problem(ARGV[1] ": " modules["before"] " modules, not one flat module")
            if (modules["mapped"] > 1) problem(ARGV[2] ": " modules["mapped"] " modules, not one flat module")

            # before dfflibmap
            count = split(types["before"], list, " ")
            for (k = 1; k <= count; k++) {
                type = list[k]
                if (type ~ flop_pattern || type ~ coarse_flop_pattern) {
                    synth_flops += cells["before", type]
                    synth_flop_types = synth_flop_types " " type " " cells["before", type]
                } else if (type in gate) {
                    synth_gates += cells["before", type]
                } else {
                    problem("before dfflibmap: unexpected cell " type)
                }
            }

            # after dfflibmap
            count = split(types["mapped"], list, " ")
            for (k = 1; k <= count; k++) {
                type = list[k]
                if (type == flop) {
                    mapped_flops = cells["mapped", type]
                } else if (type ~ flop_pattern || type ~ coarse_flop_pattern) {
                    left = left " " type " " cells["mapped", type]
                } else if (type in gate) {
                    mapped_gates += cells["mapped", type]
                } else {
                    problem("after dfflibmap: unexpected cell " type)
                }
            }

            printf "registers in the design: %d\n", registers
            printf "flops after synth: %d (%s )\n", synth_flops, synth_flop_types
            printf "%s after dfflibmap: %d\n", short, mapped_flops
            printf "flops left after dfflibmap: %s\n", left == "" ? "none" : left
            printf "Yosys gates before and after dfflibmap: %d, %d\n", synth_gates, mapped_gates
            if (synth_flops != registers) problem(synth_flops + 0 " flops after synth, not the design'\''s " registers " registers")
            if (mapped_flops != registers) problem(mapped_flops + 0 " " short " after dfflibmap, not the design'\''s " registers " registers")
            if (left != "") problem("flops left after dfflibmap:" left)
            fflush()
            printf "%s", problems > "/dev/stderr"
            exit bad
        }' "$before" "$mapped"
}

# the judge's own cases, each an edit of two small netlists; the third line of
# expect is the register count. netlists/ judges dfxtp_4 on clk, latch_netlists/
# dlxtn_1 on gate_n.
command -v awk > /dev/null || fail "awk is not on PATH"
command -v sed > /dev/null || fail "sed is not on PATH"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
run_netlist_cases() {
    local netlists=$1 flop=$2 pin=$3 clock=$4
    local file case name expect fragment registers output outcome
    for file in before.v mapped.v; do
        [ -f "$netlists/$file" ] || fail "no file $netlists/$file"
    done
    ls "$netlists"/*/expect > /dev/null 2>&1 || fail "no netlist cases in $netlists"
    for case in "$netlists"/*/; do
        name=$(basename "$netlists")/$(basename "$case")
        expect=$(sed -n 1p "$case/expect")
        fragment=$(sed -n 2p "$case/expect")
        registers=$(sed -n 3p "$case/expect")
        [ -n "$fragment" ] && [ -n "$registers" ] || fail "netlist case $name: expect needs an outcome, a text and a register count"
        mkdir -p "$scratch/$name"
        for file in before mapped; do
            if [ -f "$case/$file.sed" ]; then
                (cd "$netlists" && sed -f "$case/$file.sed" "$file.v") > "$scratch/$name/$file.v"
                cmp -s "$netlists/$file.v" "$scratch/$name/$file.v" && fail "netlist case $name: $file.sed changes nothing"
            else
                cp "$netlists/$file.v" "$scratch/$name/$file.v"
            fi
        done
        if output=$(judge_netlists "$scratch/$name/before.v" "$scratch/$name/mapped.v" "$registers" "$flop" "$pin" "$clock" 2>&1); then
            outcome=pass
        else
            outcome=fail
        fi
        [ "$outcome" = "$expect" ] || fail "netlist case $name: expected $expect, got $outcome:"$'\n'"$output"
        grep -qF -- "$fragment" <<< "$output" || fail "netlist case $name: no '$fragment' in:"$'\n'"$output"
        echo "netlist case $name: $outcome as expected"
    done
}
run_netlist_cases "$cases/netlists" sky130_fd_sc_hd__dfxtp_4 CLK clk
run_netlist_cases "$cases/latch_netlists" sky130_fd_sc_hd__dlxtn_1 GATE_N gate_n
# the cases alone, for a test that runs before characterisation
if [ "${1:-}" = "--cases" ]; then
    exit 0
fi

# inputs
source "$root/tests/output/common/inputs.sh"
require_tools yosys realpath timeout
cd "$root"
require_files synth/mapping.tcl
for design in "${designs[@]}"; do
    read -r _ verilog _ _ _ _ reference <<< "$design"
    require_files "$cases/$verilog" "$cases/$reference"
done
written_libraries "$@"
work=$root/build/mapping
rm -rf "$work"

for library in "${libraries[@]}"; do
    label=$(basename "$library" .lib)
    [ -f "$library" ] || fail "no library $library (run ot-setuphold characterize first)"
    echo "library $library"
    for design in "${designs[@]}"; do
        read -r kind verilog cell pin clock registers reference <<< "$design"
        grep -qF "cell (\"$cell\")" "$library" || fail "$label: no cell $cell"
        output=$work/$label/$kind
        mkdir -p "$output"

        # Yosys, which must warn about nothing: neither our library nor the design. The latch
        # design's one warning says that its latch was inferred, which is the design's intent.
        MAPPING_LIBERTY=$library MAPPING_VERILOG=$cases/$verilog MAPPING_REFERENCE=$cases/$reference \
        MAPPING_REGISTERS=$registers MAPPING_OUTPUT=$output \
            timeout 60 yosys -q -l "$output/yosys.log" -c synth/mapping.tcl > "$output/yosys.out" 2>&1 \
            || { grep -h 'ERROR' "$output/yosys.log" "$output/yosys.out" | sort -u >&2 || true
                 fail "$label $kind: yosys exited with an error, see $output/yosys.log"; }
        allowed='^$'
        [ "$kind" = latch ] && allowed=':Warning: Latch inferred for signal `\\(mapping|gold)\.\\q'"'"' from process |:Warnings: [0-9]+ unique messages, [0-9]+ total$'
        if grep -iE 'warning|error' "$output/yosys.log" "$output/yosys.out" | grep -vE "$allowed"; then
            fail "$label $kind: yosys reported the lines above"
        fi
        grep -F "is a direct match for cell type" "$output/yosys.log" | sed 's/^ */dfflibmap: /' || true
        sed -nE 's/^ *Of those cells ([0-9]+) are proven and ([0-9]+) are unproven.*/equivalence with the source: \1 points proven, \2 unproven/p' \
            "$output/yosys.log"

        judge_netlists "$output/before.v" "$output/mapped.v" "$registers" "$cell" "$pin" "$clock" \
            || fail "$label $kind: see $output/before.v and $output/mapped.v"
    done
done
echo "yosys_mapping: PASS"
