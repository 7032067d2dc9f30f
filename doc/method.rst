Method
======

ot-setuphold characterises the C-only extraction of each kit cell's layout, written by
``signoff extract signoff/library.toml`` to ``build/extracted/CELL.spice``, with the kit's
``combined`` device models at the corner's process section, supply and temperature. Every deck is
rendered from a template in ``templates/`` and runs as ``ngspice -b`` in a worker's own folder
under ``build/runs/``. Each deck loads the models once and runs its whole sweep or search inside
its ``.control`` block, one ``tran`` a trial, and prints one ``echo name = value`` line a result.

Races
-----

A race is one constrained pin's data edge against the clock's storing edge. For dfxtp_4
(``next_state : "D"``, ``clocked_on : "CLK"``) there are two: D rising, with the stored value 0
before the race and 1 after it, and D falling, with 1 then 0.

The history before each trial
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every trial starts from the state that a clocked cell has. From the operating point, with the
clock at its old level and every input at its level for the storing edge, the clock's storing
edge (CLK rising, or GATE_N rising, which closes dlxtn_1) starts at the start margin with the
point's clock slew and stores the old value. No node is set by ``.ic``. The clock returns to its
old level ``store_ns`` (1 ns) after that edge's 50% point, or at the end of its ramp where that
is later, so that the slave has taken the value at ss whatever the operating point left in it.
An input whose level in the race differs from its level at the storing edge then switches by a
real edge of the point's data slew. The constrained pin's own edge comes first, from the clock's
return, and each side pin's edge starts once it has ended, so that an enable which holds the
stored value is low while the data pin changes, as in a chip. The race's ramps start no sooner
than each edge's lead after that edge ends: ``input_lead_ns`` (2 ns), or ``select_lead_ns`` (3 ns)
for a select pin. The clock stays at its old level ``open_ns`` (1 ns) at least before the race starts,
because the master needs about that long open: dfxtp_4's D-falling setup_end at ss and 0.040625
ns slews was 220.95 ps with 0.2 ns, and 207.76, 208.01 and 208.50 ps with 1, 2 and 4 ns
(single-point decks of ``characterize --only`` on a grid of that point).
A flop's constrained pin with setup ample also switches by a real edge, no sooner than each
history edge's lead after it ends (``pin_free``), whose ramp ends its own lead before the clock's
ramp starts (``ample_lead``); the latch's waits
three ``t_ref`` (below). The four times are in ``config/sky130_fd_sc_hd.toml``.

The levels at the storing edge are the race's own (the constrained pin at its old level) where they
store the old value whatever is stored, else the race's own with the fewest names changed
(``storing_levels`` in ``src/characterize/race.cpp``). For every race of dfxtp_4, dfrtp_1, dfsbp_1,
dlxtn_1 and sdfxtp_2, and for edfxtp_1's D races, they are the race's own, so only the clock moves
before the race, and the constrained pin where its setup is ample. edfxtp_1's DE races need D at
the old value and DE high to store it: for DE falling with D high and Q low, D is low at the
storing edge and rises after it, and for DE rising with D high and Q low, DE falls after the
storing edge and D rises once DE's ramp has ended. DE's leading edge starts 2 ns at least after
D's ramp ends, and in DE's rising race 3 ns at least after DE's own ramp ends. The unit test
``Races.ScanAndEnableFlopsFromTheirFunctions`` writes out the storing levels of every race of both
cells, and ``StandIn.OwnHistoryEdgeFirstThenSidePinsEachALeadBeforeTheRace`` reads the order and
the gaps off the waveforms of every trial of two DE races of a behavioural enable flop.

After each trial the output must have stayed within ``glitch`` of the swing of its old level from
the clock's return to the race's start. A trial whose history did not store the old value fails
its point (status ``10 * search + 4``), and every rule below reads the output from the race's
start on.

The simulation tests ``ClockedStart.DfxtpFallingSetupWithARunningClockAtSs`` and
``ClockedStart.EdfxtpDEFallingSetupAfterARealEdgeOfD`` search two constraints with benches written
apart from the template and hold them against the written samples at the off-grid bound: dfxtp_4's
D-falling setup at ss and 0.040625 ns slews after five 4 ns clock cycles, and edfxtp_1's DE-falling
setup with D high and Q low at tt and (0.255, 1.25) ns after a real edge of D.
``ClockedStart.EdfxtpDEFallingHoldWithDSettledBeforeDE`` does the same for edfxtp_1's DE-falling
hold with D low and Q high at tt and (0.255, 1.5) ns, with D's falling ramp ending 2 ns before
DE's leading ramp starts. ``ClockedStart.EdfxtpDERisingSetupWithDEHeldLowWhileDFalls`` searches
edfxtp_1's DE-rising setup with D low and Q high at tt and (1.5, 0.255) ns, with DE's falling
ramp at the clock's return and D's falling ramp starting 2 ns after DE's ramp ends. The knee hand check
(``KneeHandCheck``) and the output-holds decks (``OutputHoldsDeck.*``) time their history as the
search deck does, because the knee pair sits within a fraction of a picosecond of the push-out
limit.

The storing edge stores the old value whatever the operating point left in the slave: with the
slave held at the opposite value by ``.ic`` before that edge (added by the test, not by the
product), every trial of both D races of dfxtp_4 at ss and (0.01, 0.01) ns passes the history
check (``ClockedStart.HistoryStoresTheOldValueWhateverTheOperatingPointHolds``). The ends do
depend a little on that earlier value (runs of both tests at commit ``26f3114``): for D rising,
setup_end 142.09 ps as the deck runs and 141.85 ps from the opposite value, hold_end -53.96 and
-53.47 ps, two resolution steps apart, and ``t_ref`` 520.58 and 519.73 ps; for D falling both ends
are equal (209.47 and -70.07 ps). That case,
``ClockedStart.EndsDoNotDependOnTheValueHeldBeforeTheStoringEdge``, is a listed miss on
``signoff/pending``. A search deck with several clock cycles before the race was not tried, for
its cost.

Trials
~~~~~~

The data pulse is a leading ramp and a return ramp, two single-ramp PWL sources in series. A pulse
shorter than one ramp is then the sum of two ramps and stays below the rail. Ramps are straight
lines whose full length is the slew divided by the share of the swing between the header's slew
thresholds (20% to 80%, so a full ramp is the slew over 0.6). Setup is timed from the leading
edge's 50% point to the clock's, hold from the clock's 50% point to the return's. Every output is
loaded by 5 fF in every constraint trial, and the setup and hold tables hold for that load.

A trial of a switching flop passes when Q reaches its new level, its clock-to-Q (clock 50% to Q
50%) is at most ``t_ref * (1 + pushout)``, and it keeps the new level to the end of the window.
``t_ref`` is the clock-to-Q with both skews ample: D switches by a real edge after the storing edge,
whose ramp ends ``input_lead_ns`` before the clock's ramp starts, and never returns. ``pushout`` is 0.10, the kit's ``violation_delay_degrade_pct``. The general
trial window ends at the later of the clock and data ramps plus three ``t_ref``, and past the
return ramp plus its settling time. A switching flop's end searches use a shorter one (below).

The negative latch dlxtn_1 (``latch`` group, ``enable : "!GATE_N"``, ``data_in : "D"``) is open
while GATE_N is low and stores D when GATE_N rises, so its races are D rising and D falling
against GATE_N rising, and its trials are judged on D-to-Q. The simulation test
``LatchEdge.GateNRisingStoresAndFallingOpens`` shows the storing edge on the extracted cell at
tt: Q keeps its level between GATE_N rising and falling although D changes in between, and
follows D again once GATE_N falls. Its storage nodes are ``a_560_47`` (behind D's clocked
inverter) and ``a_715_21``, which drives Q's inverter.

The latch's ``t_ref`` is the open latch's D-to-Q (D 50% to Q 50%). In its reference trial D's
leading ramp starts at the race's start, after GATE_N has closed and reopened in the history, and
GATE_N stays low to the end of the window, which is the end of D's ramp plus the reference
window. A setup trial (hold ample) passes
when Q reaches its new level with a D-to-Q of at most ``t_ref * (1 + pushout)``, crosses its
threshold once, and ends within ``glitch`` of the rail. With setup ample, D's leading ramp starts
at the race's start and the closing and return ramps wait three ``t_ref`` after it ends, so Q is
at its new level before either starts. A hold trial then passes when Q stays within ``glitch`` of
the swing of its new level from the start of the closing ramp (or from Q's first arrival within
that band, if later), and ends on its new side of the threshold. Knee and contour trials must
pass both rules.

dfrtp_1 (``clear : "!RESET_B"``) and dfsbp_1 (``preset : "!SET_B"``, outputs Q and Q_N) race D
against CLK as dfxtp_4 does. Every bench of these cells holds the asynchronous pin at its inactive
level, which comes from the ``clear`` or ``preset`` of the cell's function in ``config/cells.toml``:
``"!RESET_B"`` holds RESET_B high, and an active-high clear would be held low. The D races, the
clock-to-output benches and the capacitance benches of the other pins all take it from there, and
a cell whose function names a pin that its netlist lacks fails with the pin and the netlist named.
The kit writes D's constraints of both cells without a ``when``, and so do we. dfrtp_1's storage
nodes are ``a_1108_47`` (the slave) and ``a_1283_21``, which is the NAND of the slave and RESET_B
and drives Q's inverter. dfsbp_1's are ``a_1028_413``, which SET_B pulls high, and ``a_1178_261``.

Scan and enable flops
~~~~~~~~~~~~~~~~~~~~~

sdfxtp_2 (``next_state : "(D&!SCE) | (SCD&SCE)"``) and edfxtp_1
(``next_state : "(D&DE) | (IQ&!DE)"``) have races that follow from the function alone
(``races_of`` in ``src/characterize/race.cpp``, on a reader of Liberty's function strings). For a
constrained pin the side state is every state of the function's other names in which the pin
decides the next state, that is where the function with the pin low differs from it with the pin
high. The names that decide whether it does form the condition:

=========  =====  ======================  ==============================================
cell       pin    ``when``, ``sdf_cond``  side states simulated
=========  =====  ======================  ==============================================
sdfxtp_2   D      ``!SCE``                SCE low; SCD at D's old level
sdfxtp_2   SCD    ``SCE``                 SCE high; D at SCD's old level
sdfxtp_2   SCE    ``D&!SCD|!D&SCD``       D high and SCD low, and D low and SCD high
edfxtp_1   D      ``DE``                  DE high
edfxtp_1   DE     ``D&!Q|!D&Q``           D high and Q low, and D low and Q high
=========  =====  ======================  ==============================================

A name outside the condition (SCD in D's races, D in SCD's) is held at the constrained pin's old
level, so a leak through the unselected path would pull toward the old value. The stored value
before the race is the condition's own where it names the storage variable (DE's races, written
with Q because ``IQ`` is not a pin), and otherwise the value that the function gives with the pin at
its old level, which the clock edge before the race would have stored. The race's outcome follows:
the output switches where the function with the pin at its new level gives a new value, and holds
where it gives the old one. So every race of sdfxtp_2 and DE rising switch, and DE falling holds: Q
keeps its level when DE falls in time, and a lost race stores D and flips it. The unit test
``Races.ScanAndEnableFlopsFromTheirFunctions`` writes out the whole list of both cells and compares
it with the derived one. The plan's table of outcomes (ot-setuphold architecture, section "Setup
and hold method") also names "SCE where the selected value equals Q" as an output-holds race. With
the stored value taken from the previous edge as above, the selected value before an SCE edge is Q
and the one after it differs, so that form does not arise and is not run.

Where a pin has two side states, both are searched (one deck each) and the table takes at each
point the greater setup and the greater hold, since a written value must hold in either state
(``worse_of_states``; ``characterize`` prints how many points each state set). ``verify offgrid``
re-runs both states at its held-out points and compares the worse end with the table. ``verify
replay`` replays the written value in each state: a push-out-bound end must meet the criterion in
both at the written value, and fail it in at least one (the state that set the value) one
resolution step (0.25 ps) past it; an excursion-bound end must pass in both at the written value
and fail in at least one 0.5 ps past it.

An output that holds has no switch of its own to give ``t_ref``, so its ``t_ref`` trial holds the
pin at its old level and times the switch that a lost race makes: for DE falling, DE stays high and
the clock stores D. The trial window (three ``t_ref`` past the later ramp) and the contour's step
take that time. Before this rule the trial of such a race stopped at the end of its ramps, before Q
could move, and every trial passed (the stand-in case ``OutputHolds.TrialSeesTheOutputAfterTheClock``,
listed as a miss until then). Both ends of an output-holds race are bound by Q's excursion.

SCE and DE are select pins: each picks which input the storage takes, and its edge cuts the
other input's branch of the mux off (``selects_input`` finds them from the function: with the pin
low the function does not depend on one name and does on another, and with it high the other way
round). A search that takes an ample setup as the pin at its new level from the operating point
starts that branch at its DC levels, while a real edge leaves charge there that leaks away only
over microseconds. Hand-written decks at tt with 0.1 ns slews (of commit ``621d7d1``'s search
decks) gave the least passing hold with the pin switched by a real edge 3 ns and 8 ns before the
clock, against the operating point:

============================  ====================  ===========  ===========
race                          operating point (ps)  3 ns (ps)    8 ns (ps)
============================  ====================  ===========  ===========
sdfxtp_2 SCE rising, D1_SCD0  -171.875              -170.313     -170.508
edfxtp_1 DE rising, D1_IQ0    -235.352              -227.539     -228.125
edfxtp_1 DE falling, D1_IQ0   -119.25               -118.5       -118.5
============================  ====================  ===========  ===========

So the operating point wrote holds up to 7.8 ps optimistic. These decks were run before the
history above, from ``.ic`` on the slave, and they set ``select_lead_ns``: a select pin's trial with
setup ample has its leading ramp end ``select_lead`` (3 ns) before the clock's ramp starts, where
other pins take ``input_lead`` (2 ns). Its ``t_ref`` trial does the same (an output-holds race's
keeps the pin at its old level, with no edge). With that rule the search from ``.ic`` gave
-170.41, -227.78 and -118.41 ps for the three races, within one resolution step of the 3 ns
column. 3 ns gave holds 0.2 to 0.6 ps above 8 ns, and 1 ns runs into the contour (-116.0 ps for DE
falling). The simulation tests ``OutputHoldsDeck.EndsHoldAndTwoStepsShortFail`` and
``OutputHoldsDeck.HoldEndHoldsWhenDEFellLongBefore`` hold the DE-falling ends at tt and 0.1 ns
slews to a hand-written deck with the history timed as above and DE falling ``select_lead`` and
8 ns before the clock. The other side states, SCE falling and the other corners were not run in
those decks.

The clock arcs of both cells hold the next state's pins where they store the new value whatever is
stored: D at the new value with SCE low and SCD at the old value, and D at the new value with DE
high (``storing_state``). The kit writes the constraint tables of both cells without a condition,
so ``verify kit`` compares each of our conditioned tables with the kit's table of the same pin,
``timing_type`` and edge, and prints a line for each such pair. OpenSTA matches an SDF ``COND`` on
a timing check against ``sdf_cond`` as text (blanks aside), and a group with ``when`` and no
``sdf_cond`` matches no condition, so both are written (unit tests ``ConditionedSta.*``).

The storage nodes come from the extracted netlists and hand-written decks at tt: sdfxtp_2's slave is
``a_1355_413`` and ``a_1526_315`` (its master ``a_1098_183`` and ``a_939_413``), edfxtp_1's is
``a_791_264``, which also feeds IQ back into the DE mux, and ``a_1591_413`` (its master
``a_1150_159`` and ``a_986_413``). Their constraint axes are dfxtp_4's studied axes of each corner,
not a study of their own (see the results document).

Each search is bound by one quantity: the push-out for a switching flop's two ends and the latch's
setup, and Q's largest excursion for the latch's hold and both ends of an output-holds race. The excursion does not grow smoothly. For
dlxtn_1's D-rising hold at tt with 0.1 ns slews, Q's excursion is 3.4% of the swing at -127.69 ps,
5.1% at -127.80 ps and a full flip at -127.90 ps, so no hold sits at exactly 10%.

Search at each table point
--------------------------

1. ``t_ref``, one trial at every point. A flop's ``t_ref`` has D's edge of the point's data slew
   ``input_lead_ns`` before the clock and no return ramp; the latch's is the open latch's D-to-Q.
2. ``setup_end``, setup bisected with hold ample, and ``hold_end``, hold bisected with setup ample.
   These are the contour's two ends. A switching flop's end trials stop at the clock edge plus
   ``(1.5 + pushout) * t_ref``, or past the return ramp and its settling time where that is later,
   and never later than the general window (above), so a wrong criterion can't stretch them. The
   push-out is measured well before that end.
3. At the table's contour points only, the knee, bisected along the 45 degree ray from
   (``setup_end``, ``hold_end``), and ``contour_points`` (4) points on each branch: hold fixed at
   ``hold_end + k * step`` with setup bisected, then setup fixed at ``setup_end + k * step`` with
   hold bisected, with step one sixth of ``t_ref`` plus the larger slew.

The contour points are the table's four corner points and the point at index n/2 of each axis,
each once (a 1 by 1 grid has one, a 3 by 3 grid five). The conventional library writes neither
the knee nor the contour, so the knee runs only where it seeds a contour; the jointly safe
library's run will ask for the knee at every point. CI's run (``characterize --contours middle``)
traces the contour, and its knee, at the point (n1/2, n2/2) alone, and the main job at all five. A
deck that runs some of the points (``--only`` with a point, the held-out points of
``verify offgrid``) traces contours only where the full grid has a contour point.

Every bisection of the ends and the knee starts from a bracket of plus and minus 0.5 ps around a
seed from the finished neighbouring points (the parallelogram of three neighbours, else a line
through two, else the nearest one). A line's seed goes no further than the interval that the line
spans: on refined axes whose neighbouring intervals differ 41 to 1, a free extrapolation landed
about 600 ps short of a knee, beyond the reach of eight doublings. A contour bisection is seeded from its own point: for k = 1
from the lesser of the hyperbola through the knee (an offset of ``x_knee^2 / step``) and the line
through the knee at right angles to the ray (``2 x_knee - step``), and after that from the secant
through the branch's two previous points, kept between 0 and the previous offset. Every bisection
simulates both ends of its bracket first and widens by doubling, at most eight times, until one
end passes and one fails. It then halves to 0.25 ps. A seeded bracket that can't be made is tried
once more from the cold bracket (plus and minus 1 ns for the ends, 0 to 0.2 ns past the ends for
the knee and a contour), and a bracket that still can't be made fails the point, which is reported
by name and never given a value. Each point echoes its trials per
search, and ``characterize`` prints each deck's trials a point per search and its seconds.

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

Refinement study of the axes
----------------------------

``ot-setuphold study grid`` sets a cell's constraint axes at a corner. It starts both axes from
the kit's 0.01, 0.5 and 1.5 ns and runs ``t_ref`` and both ends at every point of the axes and at
each interval's middle (the arithmetic mean of its two slews). It then compares every race's
simulated ``setup_end`` and ``hold_end`` at each middle with bilinear interpolation of the grid's
values. A middle misses when the two differ by more than half the off-grid bound of the
simulated value, that is half of min(5 ps, max(5%, 2 ps)). A middle between two clock slews
inserts that clock interval's middle, one between two data slews the data interval's, and one
between both the axis whose neighbouring one-axis errors are larger, as shares of their bounds.
The next round simulates the new intervals' middles, with the earlier points given to its decks
as known ends, so that no point runs twice and new points are seeded from finished neighbours.
The study stops when no middle misses or an axis holds 12 points. When more intervals miss than
an axis has room for, the worst are inserted, and the report lists the rest. A race that still
misses stands on ``signoff/pending`` by name with its error. The knee is not studied, because the
jointly safe library is not built yet. The report goes to ``build/study/grid.CELL.CORNER.txt``,
and the final axes are printed as ``config/grids.toml`` lines, which are committed with the run
named beside them.

The held-out points of ``verify offgrid`` sit at one third of an interval of the final axes, seven
a table: in the first interval of each axis alone and of both together, where the study finds the
tables bend most, in the interior interval that starts at the middle index likewise, and in the
last interval of both. No study point lies there: a middle that was not inserted is the middle of
a final interval, and one that was is a grid point (``GridStudy.HeldOutPointsAreNeverSimulated``).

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

dlxtn_1's GATE_N to Q arc is ``falling_edge`` (the opening edge) and ``non_unate``, simulated with
the latch closed before GATE_N falls, D held at the new value and the storage at the old one. Its
D to Q arc of the open latch is ``combinational`` and ``positive_unate``, simulated with GATE_N
held low and the storage at D's old level. Both use dlxtn_1's own 7 by 7 template axes from the
kit, whose loads reach 0.162 pF at tt where dfxtp_4's reach 0.547 pF.

The clear and preset arcs run from the asynchronous pin's active edge, with the opposite value
stored, to every output. An output that falls is written as ``clear`` and one that rises as
``preset``, each with only its own edge's tables, and the sense follows the two edges. So
dfrtp_1's RESET_B to Q is ``clear`` and ``positive_unate``, dfsbp_1's SET_B to Q is ``preset`` and
``negative_unate``, and its SET_B to Q_N is ``clear`` and ``positive_unate``, as the kit files
them. dfsbp_1's Q_N also gets its own clock arc (``function : "IQ_N"``) on Q_N's own load axis from
the kit (``output_loads`` in ``config/grids.toml``).

These arcs have no ``when``, so each table must hold whatever the clock and D do. We simulate each
arc under four side states, CLK low and high with D low and high, and write at each point the
state with the greatest delay together with that state's own transition. The idle clock alone is
not enough. With CLK high, dfsbp_1's slave is transparent and its input gate drives against
SET_B's pull-up, so at tt, 0.01 ns and 0.5 fF SET_B to Q_N takes 289.6 ps against 232.3 ps with
CLK low, and SET_B to Q 361.8 against 323.2 ps (``characterize``'s decks of these states, and the
simulation test ``ClearArc.Dfsbp1ClockHighAgreesWithAClockedDeck`` for Q_N). dfrtp_1's clear goes
through the NAND ahead of Q and moves by at most 1.34% between states (the results document). With CLK high the slave takes its level
from the master, so those decks also set the master latch's nodes (``master_nodes`` in
``config/cells.toml``). The slowest delay is written with its own transition rather than the
largest transition, because a timing tool uses a table's delay and slew as one waveform.

A cell's ``ff`` group carries its ``clear`` and ``preset``. dfsbp_1 has no separate clear pin, but
SET_B is at once the preset of Q and, as the kit files SET_B to Q_N, the clear of Q_N.
``clear_preset_var1`` and ``clear_preset_var2`` give the outputs with SET_B low, which simulation
shows are Q high and Q_N low from either stored value and with the clock low or high (``H`` and
``L``, simulation test ``PresetState.SetBLowGivesQHighAndQNLow``). OpenSTA 3.1.0 takes only
``L``, ``H`` and ``X`` there and warns on Liberty's ``N`` and ``T``, so the configuration refuses
those two. Yosys reads ``clear`` and ``preset`` as we mean them: on a library of our writer it maps
active-low reset and set registers onto dfrtp_1 and dfsbp_1 and proves the result equal to the
design, while a clear written as ``"RESET_B"`` maps behind an inverter and fails the proof
(``AsyncMapping.*``).

Slow Q rise transitions of dlxtn_1 and dfrtp_1
-----------------------------------------------

Our ``rise_transition`` of Q on the clock arc (GATE_N falling for dlxtn_1, CLK rising for dfrtp_1)
lies well above the kit's, by 40% to 48% at ff_n40C_1v95 and 15% to 22% at tt_025C_1v80 at the
points below, while dfxtp_4's CLK to Q ``rise_transition`` lies 3.8% below the kit's at tt. To find
the cause we rendered the clock arc's delay deck with Q rising from ``templates/delay.sp``, the way
``delay_deck`` renders it, with two input slews and one load, and ran it in three forms that differ
in one line each:

(a) Ours, the ``combined`` models with the C-only extraction that we characterise.
(b) The kit's ``libs.tech/ngspice`` models at the same section, with the same extraction.
(c) The ``combined`` models with the kit's plain netlist from ``libs.ref``, which has no junction
    areas and no wiring capacitance.

The load is the 4th of the kit's 7 by 7 table of the cell and corner, and the input slews are its
4th and 1st. Our axes are the kit's, so the kit's value is read from its table without
interpolation. Values are Q's 20% to 80% rise time in ps, with the difference from the kit's in
parentheses.

======= ====== ======== ======== ============== ============== ============== =====
cell    corner slew, ns load, pF ours (a)       ngspice (b)    plain (c)      kit
======= ====== ======== ======== ============== ============== ============== =====
dlxtn_1 ff     0.1225   0.01039  113.6 (+39.8%) 79.9 (-1.7%)   106.3 (+30.8%) 81.2
dlxtn_1 ff     0.01     0.01039  113.5 (+40.2%) 79.8 (-1.4%)   106.3 (+31.2%) 81.0
dlxtn_1 tt     0.1225   0.00900  110.4 (+15.1%) 97.3 (+1.4%)   101.5 (+5.7%)  95.9
dlxtn_1 tt     0.01     0.00900  110.4 (+14.9%) 97.3 (+1.3%)   101.5 (+5.6%)  96.1
dfrtp_1 ff     0.1225   0.01074  119.0 (+47.9%) 83.8 (+4.2%)   110.6 (+37.5%) 80.5
dfrtp_1 ff     0.01     0.01074  119.0 (+47.7%) 83.8 (+4.0%)   110.6 (+37.3%) 80.6
dfrtp_1 tt     0.1225   0.00935  119.1 (+21.5%) 105.0 (+7.2%)  107.6 (+9.8%)  98.0
dfrtp_1 tt     0.01     0.00935  119.1 (+21.4%) 105.0 (+7.1%)  107.6 (+9.7%)  98.1
dfxtp_4 ff     0.1225   0.01904  59.6 (+14.5%)  42.1 (-19.2%)  53.8 (+3.3%)   52.1
dfxtp_4 ff     0.01     0.01904  59.6 (+14.6%)  42.1 (-19.1%)  53.8 (+3.4%)   52.0
dfxtp_4 tt     0.1225   0.01653  62.6 (-3.8%)   54.7 (-15.9%)  54.6 (-16.0%)  65.0
dfxtp_4 tt     0.01     0.01653  62.6 (-3.8%)   54.7 (-15.9%)  54.6 (-16.1%)  65.1
======= ====== ======== ======== ============== ============== ============== =====

The device models make the gap. Changing only the model library from ``combined`` to
``libs.tech/ngspice`` shortens Q's rise by a factor of 1.42 at ff and 1.13 to 1.14 at tt on all
three cells, which brings dlxtn_1 and dfrtp_1 to within -1.7% to +7.2% of the kit, while changing
only the netlist leaves them 31% to 38% above the kit at ff and 6% to 10% above it at tt. Our
measurement is not the cause, because the kit's header gives the slew thresholds as 20% and 80%
with ``slew_derate_from_library`` 1, as our deck measures, the kit's load and slew axes are ours
value for value, and Q's rise depends on the clock slew by less than 0.5% in our decks as in the
kit's. dfxtp_4 moves by the same factor between (a) and (b), so it is the kit's own dfxtp_4 table,
19% (ff) and 16% (tt) above (b), that stands apart from its dlxtn_1 and dfrtp_1 tables.

With both the ``libs.tech/ngspice`` models and the plain netlist, Q's rise is 3% to 8% below the
kit's for dlxtn_1 and dfrtp_1 and 27% below it for dfxtp_4. The plain netlist names the storage
nodes as the extraction does with a trailing ``#`` (``a_560_47#``), so (c) sets them with ``.ic``
under those names, and a form of (c) that stores the 0 with a clock pulse instead (D low, GATE_N
low until 0.2 ns or CLK high from 0.2 to 0.6 ns, D high from 1 ns and the measured edge at 3 ns)
gave the same rise time within 0.02 ps at every point. The full 7 by 7 deck of (a) for dlxtn_1 at
ff gave 113.55 ps at both points, within 0.01 ps of the two-point deck. The libraries written by
``ot-setuphold characterize -c config/sky130_fd_sc_hd.toml --cells all -j 6``, built at commit
86460e8, carry the kit's ``index_1`` and ``index_2`` in these six tables value for value, and
values within 0.015 ps of (a) at every point above. Their dlxtn_1 table at ff equals that full
deck's to the six digits written. The decks were written for this study in ``/tmp`` by a script
that fills the template as ``delay_deck`` does, and each was run as ``ngspice -b DECK``
(``set num_threads=1``) at commit 86460e8. They are not committed. This is a measured reason for the
record only, and no bound moves.

Slow preset arcs of dfsbp_1 at ff
---------------------------------

At ff_n40C_1v95, ``verify kit`` finds the clear and preset class of dfsbp_1 alone over the 20%
bound, with a median of 26.74% on the delays and 23.28% on the slews (98 entries each), while
dfrtp_1's clear arc gives 7.03% and 2.88% there, and dfsbp_1's class gives 3.57% and 10.22% at
tt_025C_1v80. The class holds the two SET_B arcs, SET_B to Q (``timing_type : preset``, Q rising)
and SET_B to Q_N (``timing_type : clear``, Q_N falling). We rendered each arc's delay deck from
``templates/delay.sp`` with SET_B falling, the way ``delay_deck`` renders a clear or preset arc, and
ran it in the three forms (a), (b) and (c) of the study above. Form (a) was also run in each of the
four side states (d) on its own, because our written table takes at each point the state with the
greatest delay, out of CLK low or high and D low or high, with the master latch set as well when CLK
is held high. The load is the 4th of the kit's 7 by 7 table of the pin and corner (Q 0.0104818 pF
and Q_N 0.0108677 pF at ff, 0.00912787 pF and 0.00944822 pF at tt), and the input slews are its 4th
and 1st. Our axes are the kit's, so the kit's value is read from its table without interpolation.
Values are in ps, with the difference from the kit's in parentheses. The side state columns give D
low, and D high moves every value by at most 0.3 ps. The last column is (b) with CLK held low.

=== =============== ====== ======== ============== ============== ============== ===== ============== ============== ==============
pin table           corner slew, ns ours (a)       ngspice (b)    plain (c)      kit   CLK low (d)    CLK high (d)   (b), CLK low
=== =============== ====== ======== ============== ============== ============== ===== ============== ============== ==============
Q   cell_rise       ff     0.1225   369.8 (+29.5%) 317.6 (+11.2%) 289.0 (+1.2%)  285.6 343.4 (+20.2%) 369.8 (+29.5%) 289.3 (+1.3%)
Q   cell_rise       ff     0.01     322.5 (+32.8%) 271.0 (+11.6%) 241.0 (-0.7%)  242.8 296.5 (+22.1%) 322.5 (+32.8%) 243.6 (+0.3%)
Q   cell_rise       tt     0.1225   479.1 (+6.1%)  450.2 (-0.3%)  359.6 (-20.4%) 451.7 441.5 (-2.3%)  479.1 (+6.1%)  413.6 (-8.4%)
Q   cell_rise       tt     0.01     429.3 (+7.0%)  399.0 (-0.6%)  308.5 (-23.1%) 401.3 391.1 (-2.5%)  429.3 (+7.0%)  362.1 (-9.8%)
Q   rise_transition ff     0.1225   114.6 (+42.1%) 80.7 (+0.1%)   107.3 (+33.0%) 80.6  114.8 (+42.3%) 114.6 (+42.1%) 80.8 (+0.2%)
Q   rise_transition ff     0.01     114.6 (+42.1%) 80.7 (+0.0%)   107.3 (+33.0%) 80.7  114.7 (+42.3%) 114.6 (+42.1%) 80.8 (+0.1%)
Q   rise_transition tt     0.1225   112.0 (+17.8%) 98.9 (+4.0%)   103.0 (+8.3%)  95.1  112.4 (+18.2%) 112.0 (+17.8%) 99.1 (+4.2%)
Q   rise_transition tt     0.01     112.1 (+17.7%) 98.9 (+3.9%)   103.0 (+8.2%)  95.2  112.4 (+18.0%) 112.1 (+17.7%) 99.1 (+4.1%)
Q_N cell_fall       ff     0.1225   299.2 (+24.7%) 261.7 (+9.1%)  226.8 (-5.4%)  239.8 274.6 (+14.5%) 299.2 (+24.7%) 231.5 (-3.5%)
Q_N cell_fall       ff     0.01     252.0 (+27.9%) 215.2 (+9.2%)  179.0 (-9.2%)  197.1 227.8 (+15.6%) 252.0 (+27.9%) 185.8 (-5.7%)
Q_N cell_fall       tt     0.1225   403.4 (+2.9%)  374.5 (-4.5%)  298.9 (-23.7%) 392.0 366.9 (-6.4%)  403.4 (+2.9%)  336.5 (-14.1%)
Q_N cell_fall       tt     0.01     353.8 (+3.5%)  323.3 (-5.4%)  247.9 (-27.4%) 341.7 316.5 (-7.4%)  353.7 (+3.5%)  285.0 (-16.6%)
Q_N fall_transition ff     0.1225   64.3 (-8.2%)   54.8 (-21.8%)  49.5 (-29.3%)  70.0  75.4 (+7.6%)   64.3 (-8.2%)   64.8 (-7.5%)
Q_N fall_transition ff     0.01     64.7 (-7.6%)   55.1 (-21.3%)  49.5 (-29.2%)  70.0  75.3 (+7.7%)   64.7 (-7.6%)   64.7 (-7.5%)
Q_N fall_transition tt     0.1225   81.7 (-1.3%)   71.8 (-13.3%)  63.9 (-22.8%)  82.8  98.7 (+19.2%)  81.7 (-1.3%)   86.8 (+4.8%)
Q_N fall_transition tt     0.01     82.3 (-1.4%)   72.2 (-13.4%)  64.3 (-23.0%)  83.5  98.7 (+18.2%)  82.3 (-1.4%)   86.7 (+3.9%)
=== =============== ====== ======== ============== ============== ============== ===== ============== ============== ==============

The device models and our side state make the gap, and the netlist does not. Changing only the model
library brings Q's ``rise_transition`` to the kit's within 0.1% (the factor of 1.42 found for
dfrtp_1 above) and cuts the excess of both delays from 25% to 33% down to 9% to 12%, and the
``libs.tech/ngspice`` models with CLK held low bring all four ff tables to within -7.5% to +1.3% of
the kit. CLK held high is the slowest state at every point in all three forms, and at ff in (a) it
adds 24.0 to 26.2 ps (9% to 12% of the kit's delay) over CLK held low. Changing only the netlist
brings the ff delays to within 9.2% of the kit's but leaves Q's ``rise_transition`` 33% above it and
Q_N's ``fall_transition`` 29% below it.

The kit's tables do not point to one side state at both corners. At tt its Q_N tables agree with our
CLK-high state in (a) (``fall_transition`` -1.4% against +18% with CLK low), while at ff they agree
best with CLK held low in (b), so the kit's choice of state is inferred from these points only. Form
(c) sets the plain netlist's storage nodes under their names with a trailing ``#``, as in the study
above. With both the ``libs.tech/ngspice`` models and the plain netlist, the ff values lie 6.5% to
39% below the kit's. Form (a) gave every state's value within 0.13 ps of the per-state tables of our
run, and its slowest state within 0.05 ps of the written tables. The library and the per-state
tables read here were written by ``bash scripts/run.sh --all -j 6`` at commit 87ceaf9, whose
``verify kit`` gave the class medians above. The decks were written for this study in ``/tmp`` by a
script that fills the template as ``delay_deck`` does, from the template at commit a3fec2a, and each
was run as ``ngspice -b DECK`` (``set num_threads=1``). They are not committed. This is a measured
reason for the record only, and no bound moves.

Replay
------

``verify replay`` simulates each written end at the table point nearest the middle whose two
slews differ, with the other skew ample, and judges it by what its search resolves, on the
quantity that bound it. A push-out-bound end (a flop's two ends, the latch's setup) must meet the
criterion at the written value (Q switches with a push-out of at most 0.10 of ``t_ref``) and miss
it one resolution step (0.25 ps) past that value, on the side of less setup or less hold: its
push-out there is over 0.10, or Q does not switch. The search's last failing trial lies within
one step of the written end, so where the push-out rises steeply, by more than 0.01 within one
step, this rule still holds the end to the step that the search resolves. An excursion-bound
end (the latch's hold) must pass at the written value and fail at the value two resolution steps
(0.5 ps) past it, on the side of less hold. A replay whose run failed, or whose lines are missing
or garbled, fails.

After writing, each library file is parsed again and compared with the tree that was written, and
the file is only renamed into place when the two are equal.

Pin capacitance
---------------

Each input's ``rise_capacitance`` and ``fall_capacitance`` is the load that a driver sees, and
``capacitance`` is their mean, as the kit writes it. The pin is driven by a straight ramp of
100 ps between the header's slew thresholds, with the other inputs in the side state of the
delay benches and the storage at 0 (for CLK, D is low; for D, CLK is low). RESET_B and SET_B are
held inactive on the other pins' benches. On their own bench the ramp starts at the active level,
so the storage starts at the value that the pin forces (0 for RESET_B, 1 for SET_B) and nothing
stored changes as the pin swings. dlxtn_1's GATE_N is
measured with D held low, and its D with the latch closed (GATE_N high). D measured with the
latch open differed by at most 0.0002 fF at every corner (tt rising: 1.6949 fF closed, 1.6948 fF
open). The capacitance of an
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

Kit-error histograms
--------------------

``ot-setuphold report kit`` draws, for each corner, a histogram of the relative error of our
tables against the kit's for each arc class. The errors are those of ``verify kit``: each entry of
each of our delay, slew and constraint tables against bilinear interpolation of the kit's table at
our point, as ``|ours - kit| / |kit|``. The Verification section of the architecture names
signoff's reference CSV as the source of the histograms, but signoff writes that file at tt only,
because the lock marks ff and ss ``unlike_kit``. The report therefore runs verify kit's comparison
at every corner, on ``build/lib/CORNER.lib`` and the kit's Liberty of the corner, and reads no
signoff output.

============= =================================== ===========================
option        default                             meaning
============= =================================== ===========================
``-c``        ``config/sky130_fd_sc_hd.toml``     main configuration
``--corners`` all                                 corners to draw
``-o``        ``doc/figures``                     folder of the SVG figures
============= =================================== ===========================

Each histogram pools every cell that the configuration keeps at the corner (every configured cell
less those whose ``left_out`` names the corner), and our library must hold exactly those cells. A
corner whose comparison has a problem, such as a table of ours with no kit counterpart or a
template that can't be read, fails and gets no figures, because its histograms would lack the
tables named in the problems. The kit's ``min_pulse_width``, ``recovery`` and ``removal`` tables
have no counterpart in this release and are not drawn.

Every compared table is put in one class, which is read from our Liberty, not from the cell's name.

================ ==================================================================================
class            tables
================ ==================================================================================
clock to output  ``cell_rise`` and ``cell_fall`` of an arc whose related pin has ``clock : true``
                 and whose ``timing_type`` is ``rising_edge`` or ``falling_edge`` (CLK to Q, and
                 dlxtn_1's GATE_N to Q)
transition       ``rise_transition`` and ``fall_transition`` of those clock arcs and of the latch D
                 arcs
clear and preset every table of ``timing_type : clear`` or ``preset``, delay and slew
latch D to Q     ``cell_rise`` and ``cell_fall`` of a ``combinational`` arc whose related pin is the
                 ``latch`` group's ``data_in`` (dlxtn_1's D to Q)
setup            constraints of ``setup_rising`` and ``setup_falling``
hold             constraints of ``hold_rising`` and ``hold_falling``
================ ==================================================================================

A table that fits no class fails the corner, so no table is left out of the figures. A class that
the corner's library has no table of gets no figure, and a line says so. This is the case for
clear and preset at a corner whose library holds no cell with a clear or preset pin.

The errors of each corner are first written to ``build/report/kit.CORNER.csv``, one line an entry
with its class, cell, table key and relative error, and the figures are drawn from that list as it
reads back. The reader fails, naming the file and the line, on a missing file, a garbled line, an
error that is not a number, NaN or negative, and a class of the library's tables that has no
entries.

The bins are 2.5% wide and start at 0. Each bin is half open, [low, high), so an error exactly on
an edge is counted once, in the bin above the edge. Errors of 100% or more are counted together in
one bar drawn just past 100%, and the key gives their number and the largest. These come from
constraint entries where the kit's value is close to zero, for example a hold of a few picoseconds.
Drawn at their own value, a few such entries would stretch the axis and leave the rest of the
histogram in its first bins. The median is verify kit's median (the middle value, or the mean of
the two middle values) of every entry of the class, those of 100% or more included.

Each figure marks the median and the bound of the class in verify kit. Neither the configuration
nor verify kit has a bound for these six classes as such, so the key names the one drawn:
``verify.kit_delay_slew_pct`` (20%) for the four delay and slew classes and
``verify.kit_constraint_pct`` (25%) for setup and hold. The key also says whether the corner is
gated there (``verify.kit_corners``, which holds ff and ss). At tt the same bounds are drawn and
marked as not gated. Signoff's own tt bounds (10% for delays and slews of the extracted
netlists, 25% for constraints) are not drawn. Note that verify kit gates other pools
(all delays, all slews, the clear and preset delays and slews, and each constraint
``timing_type``), so the median of a figure need not equal a gated median. For example, the clock
to output and latch D to Q figures split verify kit's delay class.

The title's first line says "Generated by ot-setuphold report kit" with the corner and the
class. Its second line names the commit that wrote the libraries. That commit comes from
``build/lib/main_job.txt``, which ``scripts/run.sh --all`` writes after its characterisation,
with "with uncommitted changes" where the tree differed from it; without that record the line says
the libraries come from an unrecorded run and names the commit of the working tree (``git
rev-parse HEAD``). The third line names the cells pooled and the number of entries. The figure is
``doc/figures/kit.CORNER.CLASS.svg``, with the class in lower case and underscores
(``kit.tt_025C_1v80.clock_to_output.svg``). The gnuplot script and its bins are written next to
the list (``build/report/kit.CORNER.CLASS.gp`` and ``.dat``), and gnuplot runs on the script
without a shell. The command fails when gnuplot exits with an error, prints anything, or leaves no
SVG. Every figure in ``doc/figures/`` is made by this command and is regenerated by running it
again.

Results, cache and re-runs
--------------------------

A deck's results are cached in ``build/cache/`` under the SHA-256 of its text, the text of every
file it includes (followed recursively) and the ngspice version. The results of each part are
stored under ``build/results/CELL/CORNER/``, and the libraries are written from there.
``characterize --only CELL/CORNER/PIN[/EDGE][/i,j]`` re-runs one part (a constrained pin's races,
an output's delay tables, or an input's capacitance) or one table point, and takes the rest from
the stored results. Two processes never share ``build/runs/``: the second stops with an error.
