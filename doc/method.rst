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
Delay is timed from the clock's 50% point to Q's, and transition is Q's 20% to 80% time. Input pin
capacitance is the charge drawn through a ramp over the swing, for a rising and a falling ramp.

After writing, each library file is parsed again and compared with the tree that was written, and
the file is only renamed into place when the two are equal.

Results, cache and re-runs
--------------------------

A deck's results are cached in ``build/cache/`` under the SHA-256 of its text, the text of every
file it includes (followed recursively) and the ngspice version. The results of each part are
stored under ``build/results/CELL/CORNER/``, and the libraries are written from there.
``characterize --only CELL/CORNER/PIN[/EDGE][/i,j]`` re-runs one part (a constrained pin's races,
an output's delay tables, or an input's capacitance) or one table point, and takes the rest from
the stored results. Two processes never share ``build/runs/``: the second stops with an error.
