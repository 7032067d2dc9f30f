Method
======

ot-setuphold characterises the C-only extraction of each kit cell's layout, written by
``signoff extract signoff/setuphold.toml`` to ``build/extracted/CELL.spice``, with the kit's
``combined`` device models at the corner's process section, supply and temperature. Every deck is
rendered from a template in ``templates/`` and runs as ``ngspice -b`` in a worker's own folder
under ``build/runs/``. Each deck loads the models once and runs its whole sweep or search inside
its ``.control`` block, one ``tran`` a trial, and prints one ``echo name = value`` line a result.

Races
-----

A race is one constrained pin's data edge against the clock's storing edge. For dfxtp_4
(``next_state : "D"``, ``clocked_on : "CLK"``) there are two: D rising, with the stored value 0
before the race and 1 after it, and D falling, with 1 then 0. Every trial starts from ``.ic`` on
the two nodes of the slave loop (``config/cells.toml`` names them), so the stored value at stake is
set without a preceding clock edge.

The data pulse is a leading ramp and a return ramp, two single-ramp PWL sources in series. A pulse
shorter than one ramp is then the sum of two ramps and stays below the rail. Ramps are straight
lines whose full length is the slew divided by the share of the swing between the header's slew
thresholds (20% to 80%, so a full ramp is the slew over 0.6). Setup is timed from the leading
edge's 50% point to the clock's, hold from the clock's 50% point to the return's.

A trial of a switching flop passes when Q reaches its new level, its clock-to-Q (clock 50% to Q
50%) is at most ``t_ref * (1 + pushout)``, and it keeps the new level to the end of the window.
``t_ref`` is the clock-to-Q with both skews ample: D is at its new level from the operating point
and never returns. ``pushout`` is 0.10, the kit's ``violation_delay_degrade_pct``. Every trial
window ends at the later of the clock and data ramps plus three ``t_ref``, and past the return
ramp plus its settling time.

Search at each table point
--------------------------

1. ``t_ref``, one trial.
2. ``setup_end``, setup bisected with hold ample, and ``hold_end``, hold bisected with setup ample.
   These are the contour's two ends.
3. ``contour_points`` points on each branch: hold fixed at ``hold_end + k * step`` with setup
   bisected, then setup fixed at ``setup_end + k * step`` with hold bisected, with step one sixth
   of ``t_ref`` plus the larger slew.
4. The knee, bisected along the 45 degree ray from (``setup_end``, ``hold_end``).

Every bisection starts from a bracket seeded from the finished neighbouring points, simulates both
ends first, and widens by doubling, at most eight times, until one end passes and one fails. It
then halves to 0.25 ps. A bracket that can't be made fails the point, which is reported by name
and never given a value.

A trial that ngspice stops before its end (``Timestep too small``, for example) fails its own point
in the same way. The deck sees it in ngspice's ``sim_status``, or in a last time point more than
0.1 ps short of the window's end, and then judges nothing from the partial vectors. It prints the
time reached as ``abort@ROW_COL`` and ends that point's search with status 3 in the search's place
(23 for ``setup_end``), and the other points of the deck run on. The runner lets an aborted
analysis through only when such a line follows it, and keeps ngspice's reason for the report, for
example ``status 53: contour with hold fixed: the simulation stopped before its end at 2.02982e-09 s
(Timestep too small; ...)``. An abort that no point accounts for, or any other error in the log,
still fails the whole deck.

The sources' PWL corners are given to ``alter`` as vectors, at full precision. Written as text
through ``$&`` they were rounded to 6 digits, so every corner and the window's end lay on one
decimal grid (10 fs above 1 ns), and after the last corner ngspice steps at ``tmax`` (5 ps, 500
grid units). A run of such steps could then meet the end time exactly in decimal and fall short of
it by the rounding of the sum. When that shortfall lies between ngspice's end test (100 ulps,
about 4e-23 s at 2 ns) and its smallest step (1e-11 of ``tmax``, 5e-23 s), the next step is 0 and
the trial stops. In the deck of the first review (dfxtp_4, D rising, tt, clock 0.0772, 0.6908 and
1.2023 ns, data 0.113, 0.6003 and 1.4976 ns) this happened in 2 of 544 trials, and no trial of the
same deck with full-precision corners ends on such a step. The corners move by at most half a
unit of the sixth digit, 5 fs below 10 ns.

Liberty tables
--------------

The conventional library ``build/lib/CORNER.lib`` writes the contour's ends. ``index_1`` is the
clock slew (``related_pin_transition``) and ``index_2`` the data slew
(``constrained_pin_transition``). A race's hold is timed at its return edge, so it is written under
that edge: the D-rising race fills setup ``rise_constraint`` and hold ``fall_constraint``, and the
D-falling race fills setup ``fall_constraint`` and hold ``rise_constraint``. The kit's tables agree
with this filing (see the results document).

The clock-to-output delay and transition tables use the kit's 7 by 7 template axes of each corner.
Delay is timed from the clock's 50% point to Q's, and transition is Q's 20% to 80% time.

After writing, each library file is parsed again and compared with the tree that was written, and
the file is only renamed into place when the two are equal.

Pin capacitance
---------------

Each input's ``rise_capacitance`` and ``fall_capacitance`` is the load that a driver sees, and
``capacitance`` is their mean, as the kit writes it. The pin is driven by a straight ramp of
100 ps between the header's slew thresholds, with the other inputs in the side state of the
delay benches and the storage at 0 (for CLK, D is low; for D, CLK is low). The capacitance of an
edge is the charge that the ramp's source delivers from the start of the ramp until the pin
crosses the input threshold (50%), divided by the voltage swung by then (half the supply). The
falling ramp starts 2 ns after the rising one, and the charge still flowing in the last tenth of
each 2 ns window must be below 0.1% of the window's charge, so that each edge starts settled.

The charge over the whole swing is not what a driver sees. dfxtp_4's CLK draws 2.04 fF that way
at tt, but its internal clock inverters switch after the pin has passed its midpoint, and the
charge they pull through the gate overlap arrives too late to slow the driver's edge at 50%. We
measured what a kit driver sees with a kit ``clkbuf_2`` driving eight copies of the pin (input
slew 0.1 ns), and searched for the ideal capacitor that gives the same 50% delay of the driver
(delay-equivalent) and the one that gives the same 20% to 80% slew (slew-equivalent). Two
definitions were measured beside them under the driver's own edge: the charge drawn up to the
pin's midpoint over half the swing (to 50%), and the charge drawn between the slew thresholds
over that share of the swing (20% to 80%). The last columns give the charge to 50% under the
100 ps ramp of the characterisation deck, and the kit's value. Values are per pin in fF.

====== === ==== ============ =========== ====== ========== =========== =====
corner pin edge delay-equiv. slew-equiv. to 50% 20% to 80% 100 ps ramp kit
====== === ==== ============ =========== ====== ========== =========== =====
ff     CLK rise 1.766        2.131       1.757  2.075      1.773       1.942
ff     CLK fall 1.571        1.733       1.564  1.690      1.576       1.799
ff     D   rise 1.556        1.819       1.545  1.793      1.558       1.674
ff     D   fall 1.461        1.532       1.456  1.511      1.465       1.599
tt     CLK rise 1.692        1.914       1.688  1.874      1.697       1.848
tt     CLK fall 1.537        1.669       1.533  1.642      1.541       1.701
tt     D   rise 1.475        1.774       1.469  1.724      1.479       1.597
tt     D   fall 1.428        1.479       1.425  1.468      1.431       1.509
ss     CLK rise 1.634        1.752       1.632  1.727      1.631       1.722
ss     CLK fall 1.508        1.606       1.505  1.588      1.506       1.671
ss     D   rise 1.411        1.628       1.408  1.581      1.409       1.465
ss     D   fall 1.394        1.417       1.392  1.412      1.393       1.410
====== === ==== ============ =========== ====== ========== =========== =====

The corners are ff_n40C_1v95, tt_025C_1v80 and ss_100C_1v60. The delay-equivalent and
slew-equivalent loads and the 100 ps ramp's values are the figures that the written-capacitance
test prints (``build/cmake/output_tests --gtest_filter='WrittenCapacitance.*'``, on the CI sample's
libraries). The two charges under the driver's own edge come from study decks of the same driver
bench, run while the definition was chosen; they are not a product command. The charge to 50% lies 0.1% to
0.7% below the delay-equivalent load at every corner, pin and edge. The charge between the slew
thresholds lies inside the band too, but anywhere from 1.3% (ss, D falling) to 17.5% (ff, CLK
rising) above the delay-equivalent load. Delay is what STA sums along a path, so we write the
charge to 50%, the definition that leans to the delay-equivalent load.

The characterisation deck drives the pin with a ramp that stands for the driver's edge, so that
it needs no netlist other than the cell's own. The 100 ps ramp gives a charge within 0.4% of the
delay-equivalent load at every corner, pin and edge, against 0.7% under the driver's own edge.
The charge changes by about 2% between ramps of 60 ps and 150 ps (CLK at tt: 1.677 and 1.715 fF
rising), and the clkbuf_2 with eight pins gave edges of 40 ps to 119 ps over the three corners,
so one ramp serves them all.

The written values are checked at every corner by the written-capacitance test, which repeats the
clkbuf_2 bench for every input of every written cell and requires each written value to lie
between the delay-equivalent and the slew-equivalent load, or within 5% of the nearer one.

Results, cache and re-runs
--------------------------

A deck's results are cached in ``build/cache/`` under the SHA-256 of its text, the text of every
file it includes (followed recursively) and the ngspice version. The results of each part are
stored under ``build/results/CELL/CORNER/``, and the libraries are written from there.
``characterize --only CELL/CORNER/PIN[/EDGE][/i,j]`` re-runs one part (a constrained pin's races,
an output's delay tables, or an input's capacitance) or one table point, and takes the rest from
the stored results. Two processes never share ``build/runs/``: the second stops with an error.
