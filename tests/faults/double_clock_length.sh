#!/usr/bin/env bash
# Deliberate test bug: doubles the channel length of the two transistors whose gate is CLK in
# the extracted dfxtp_4 netlist, then re-runs dfxtp_4's delay benches at tt and rewrites the
# library. signoff re-simulates its own extraction, so its arcs check must fail on the delays.
set -euo pipefail
netlist=build/extracted/sky130_fd_sc_hd__dfxtp_4.spice
[ -f "$netlist" ] || { echo "double_clock_length: $netlist is missing" >&2; exit 1; }

# X... drain gate source bulk model ... l=0.15: field 3 is the gate
awk '$1 ~ /^X/ && $3 == "CLK" { sub(/ l=0\.15/, " l=0.3"); changed++ } { print }
     END { if (changed != 2) { print "double_clock_length: " changed+0 " CLK gates, expected 2" > "/dev/stderr"; exit 1 } }' \
    "$netlist" > "$netlist.fault"
mv "$netlist.fault" "$netlist"
./build/cmake/ot-setuphold characterize -c config/sky130_fd_sc_hd.toml --only sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/Q
