# ot-setuphold main configuration for sky130_fd_sc_hd
[kit]
lib_dir = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[files]
cells = "cells.toml"
grids = "grids.toml"
netlists = "build/extracted"
build = "build"

[run]
workers = 2
# the CI sample, run when no --cells is given
sample = ["sky130_fd_sc_hd__dfxtp_4"]

[criteria]
pushout = 0.10
glitch = 0.10
contour_points = 2
resolution_ps = 0.25
max_doublings = 8

# Bounds of our own checks. The kit's ff and ss tables were not made with the combined models
# (the lock marks both unlike_kit), so delays and slews there are held to twice the 10% bound.
[verify]
kit_corners = ["ff_n40C_1v95", "ss_100C_1v60"]
kit_delay_slew_pct = 20
kit_constraint_pct = 25
offgrid_ps = 5
offgrid_pct = 5
offgrid_floor_ps = 2

# refinement study of the constraint axes: both axes start here (ns), and grow to max_points
[study]
start_slews = [0.01, 0.5, 1.5]
max_points = 2

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100
