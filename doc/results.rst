Results
=======

This document keeps the figures of the latest run of each kind, each beside the run that made it.
Earlier runs and their figures are in the git history of this file. Most figures come from two
runs. The CI run characterises the CI sample, the flop dfxtp_4 and the negative latch dlxtn_1. The
main job characterises every configured cell, which adds the clear flop dfrtp_1, the preset flop
dfsbp_1, the scan flop sdfxtp_2 and the enable flop edfxtp_1. Each section names its run, and the
table below gives the commit and command of each.

Since commit ``8cc29bc`` every constraint trial starts from a clocked history (method document,
section "Races"), and the main job at ``26f3114`` re-characterised the three corners that way.
Since commit ``cd40d02`` the constrained pin's own history edge comes first and each side pin's
edge follows it, every one ending its lead before the race (method document, section "The history
before each trial"). Against the samples before it, that changed edfxtp_1's DE-rising tables at
ff and tt alone (section Main job).
Constraint figures of runs before ``8cc29bc`` come from trials that started from ``.ic`` on the
slave with the inputs at their race levels from the operating point; each section that still
gives such figures says so. Delay, slew and capacitance figures do not depend on it, because
those decks did not change.

Runs
----

============================  =============================  =================================================================================
run                           commit                         command
============================  =============================  =================================================================================
CI run                        ``700f558``                    ``.ci/run`` on a clean clone with an empty ``HOME``
CI run, ``.ic`` starts        ``cd7a83c`` to ``4cab27a``     the same, with constraint trials from ``.ic`` on two workers
CI run of issue 17's repairs  ``d15d85b``                    the same, on a loaded machine
main job                      ``cd40d02``                    ``bash scripts/run.sh --all -j 8`` in a clean clone, from an empty cache
main job, clocked start       ``26f3114``, then ``da5b6eb``  the same, with the side pins' history edges beside the constrained pin's
history times                 ``26f3114``                    ``characterize --only sky130_fd_sc_hd__dfxtp_4/ss_100C_1v60/D/fall/0,0 -j 1`` on a grid of (0.040625, 0.040625) ns
main job, ``.ic`` starts      ``61709d6``                    ``bash scripts/run.sh --all -j 7``, its decks from ``characterize`` runs of ``12c3dd3`` and earlier
main job with dfsbp_1 at ss   ``11ffbbf``                    ``bash scripts/run.sh --all -j 6``
main job before the studies   ``ace8069``, ``2968b77``,      ``ot-setuphold characterize --cells all -j 7``, then ``bash scripts/run.sh --all -j 7``
                              then ``9eaae58``
main job of four cells        ``f43f8ae``, then ``55c847c``  ``bash scripts/run.sh --all -j 6`` in a clean clone
main job, old axes            ``87ceaf9``                    ``bash scripts/run.sh --all -j 6``
main job, first run           ``2670b8d``                    ``bash scripts/run.sh --all -j 6``
studies at the cap of 12      ``d474697``, ``14a6147``,      ``ot-setuphold study grid`` (each report in ``doc/study/`` names its own)
                              ``203fb70``
trials a search               ``e88ce35`` to ``17d58cf``     ``ot-setuphold characterize --only CELL/tt_025C_1v80/D/rise -j 1``
stopped trials                ``0447d57``                    ``build/cmake/sim_tests --gtest_filter='OffgridAbort.*'``
stopped trials, before        ``692572b``                    ``ot-setuphold characterize --only sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D/rise``
Liberty round trip            ``0447d57``                    ``build/cmake/unit_tests --gtest_filter='LibertyKitRoundTrip.*'``
Liberty round trip, before    ``692572b``                    the same test
Liberty bench                 not recorded                   ``bash tests/bench/liberty_bench.sh``
clear and preset decks        not recorded                   the simulation tests ``ClearArc.*``
kit-error histograms          the commit that adds them      ``ot-setuphold report kit -c config/sky130_fd_sc_hd.toml`` on the main job's libraries
============================  =============================  =================================================================================

The ss figures of dfrtp_1 come from the first main job, because later ss libraries leave it out.

CI run
------

The latest recorded CI run is that of commit ``700f558``: ``.ci/run`` on a clean clone in a
folder under ``/work`` with an empty ``HOME``, on an 8-core machine with nothing else running. It
characterised the CI sample, dfxtp_4 and dlxtn_1, at ff_n40C_1v95, tt_025C_1v80 and ss_100C_1v60
with every constraint trial from its clocked history, on one ngspice process a core, and traced
the knee and the contours at each table's middle point alone (``characterize --contours
middle``). The constraint axes come from the refinement study at the cap of 12. It passed in
1808 s, and ``signoff run signoff/setuphold.toml``, with both planted faults, ended in ``SIGNOFF
PASS``:

=========  ============
check      items passed
=========  ============
lock       2 of 2
liberty    30 of 30
reference  1 of 1
logic      6 of 6
arcs       108 of 108
goals      1 of 1
faults     2 of 2
=========  ============

The unit tests passed 425 of 425 and the simulation tests 17 of 17. ``verify offgrid`` compared
168 values (worst error 0.86 of its bound), ``verify replay`` passed 24 pairs under the rule of
section Replay, ``verify kit`` passed, and the pending check found no accuracy check. The listed
miss failed as recorded. Since commit ``cd40d02`` the CI sample's constraint decks differ from
this run's in a comment of the template alone, because none of their races has a history edge.

===========================  =====
step                         s
===========================  =====
setup (apt check and build)  87
unit tests                   38
extract                      3
simulation tests             246
characterize (42 decks)      867
tests of written files       139
verify offgrid               188
verify replay                69
verify kit                   1
signoff (with both faults)   145
total                        1808
===========================  =====

The plan asks for CI within an hour on two cores. This run used eight. Its simulating steps took
1654 s, and on two cores they would take about four times as long, some 110 minutes in all. That
is an estimate from this run, not a run on two cores, which was not made. The same steps took
1365 s in the run of ``b163d45`` on the same decks but for a template comment, so the machine's
speed varies from run to run by a fifth or more. The clocked history made
the constraint decks 2.5 to 3 times as long as with trials from ``.ic``.

Main job
--------

The full library with the clocked history, in which the constrained pin's own history edge comes
first and each side pin's edge follows it: all six cells at the three corners, each on the
constraint axes of its own refinement study (section Refinement study), except sdfxtp_2 at ss,
which keeps dfxtp_4's studied ss axes because its study was stopped in its second round.
``bash scripts/run.sh --all -j 8`` ran at commit ``cd40d02`` in a clean clone on an 8-core
machine, from an empty cache, with four simulation tests run beside it for a minute. The samples,
the histograms and Main job by table come from its libraries and its log:

======================  =======  ================================================================
step                    seconds  result
======================  =======  ================================================================
characterize            4581     201 decks from an empty cache, 8,712 constraint points, 126,492
                                 trials, none failed
verify offgrid          492      644 values compared, worst error 0.86 of its bound, PASS
verify replay           162      92 pairs replayed, PASS
verify kit              1        PASS, 52 conditioned tables compared with the kit's table
                                 without a condition
tests of written files  319      4 of 4 passed
======================  =======  ================================================================

The job ended with "main job passed". Its ``signoff run signoff/library.toml`` passed lock,
reference, logic with 17 of 17 items, arcs with 318 of 318 and goals, and liberty with 57 of 60.
The three open items are the cells left out of ss (dfrtp_1, dfsbp_1 and edfxtp_1), each on the
pending list as ``library:liberty:CELL/CORNER/present`` beside the project's
``ot-setuphold:cell:CELL/CORNER`` row with its error, so the library's sign-off ends in
``SIGNOFF OPEN`` and is not a sign-off.

The libraries hold:

=============  ===============================================================================
corner         cells
=============  ===============================================================================
ff_n40C_1v95   dfxtp_4, dlxtn_1, dfrtp_1, dfsbp_1, sdfxtp_2, edfxtp_1
tt_025C_1v80   dfxtp_4, dlxtn_1, dfrtp_1, dfsbp_1, sdfxtp_2, edfxtp_1
ss_100C_1v60   dfxtp_4, dlxtn_1, sdfxtp_2
=============  ===============================================================================

Three cells are left out of ss by ``config/cells.toml``, each on the pending list with its measured
error. None of those three reasons comes from a constraint table of this job:

- edfxtp_1, because its refinement study at ss, whose trials started from ``.ic``, ended at the
  cap with middles of the final axes over the whole off-grid bound: DE falling hold_end 7.08 ps
  against 5.00 ps at (0.6875, 1.125) ns, DE rising hold_end 6.47 ps, DE rising setup_end 5.81 ps,
  DE falling setup_end 5.21 ps, and two single side states at 5.28 and 5.16 ps. The study has not
  run again with the clocked history.
- dfsbp_1, because the test of written capacitance fails at SET_B at ss. The written
  ``rise_capacitance`` (3.4029 fF) lies below the written ``fall_capacitance`` (3.4103 fF), by
  0.0074 fF, while a kit clkbuf_2 driver makes rise the heavier: the delay-equivalent difference
  is +0.0084 fF and the slew-equivalent +0.3444 fF, both beyond the 0.0069 fF resolution of their
  search (main job at ``11ffbbf``; the capacitance decks have not changed since).
- dfrtp_1, because without dfsbp_1 the ss clear and preset slew class holds its RESET_B to Q
  ``fall_transition`` alone, at 22.41% against 20% (section Kit median error; the delay decks
  have not changed since the first main job at ``2670b8d``).

No point failed, and no trial's history failed its check. Against the samples of commit
``700f558`` (main job at ``0ae585a``), whose DE-rising races moved D while DE was still high,
only edfxtp_1's DE-rising tables changed: every table of the other five cells, edfxtp_1's D and
DE-falling tables, and the whole ss library are equal at every point. In ps, new minus old over
each table's points (144 at tt, 132 at ff), with ``when : "D&!Q|!D&Q"``:

======  ===================================  ===========  ================  ============================
corner  table                                median (ps)  range (ps)        largest at (ns)
======  ===================================  ===========  ================  ============================
tt      DE setup ``rise_constraint``         +15.87       -0.01 to +20.74   (1.5, 0.1325), (1.5, 0.255)
tt      DE hold ``fall_constraint``          0.00         -0.24 to +0.13    one resolution step at most
ff      DE setup ``rise_constraint``         +9.58        +0.48 to +15.95   (1.5, 0.1325)
ff      DE hold ``fall_constraint``          0.00         -0.24 to +0.01    one resolution step at most
======  ===================================  ===========  ================  ============================

The DE-rising setup rose to what a flop whose enable is low while D changes needs, as the
simulation test ``ClockedStart.EdfxtpDERisingSetupWithDEHeldLowWhileDFalls`` finds (section The
history before each trial of the method document): 209.96 ps from its bench against 209.59 ps
now written at tt and (1.5, 0.255) ns, where the samples of ``700f558`` held 188.85 ps. The
figures of issue 36, from benches of that issue with DE falling first, lie within 2.46 ps of the
new tables at the six points it gives (tt: +0.11 ps at (1.5, 0.255), +2.46 at (1.375, 0.07125),
+2.40 at (0.040625, 0.07125), -0.51 at (0.31625, 1.375); ff: -0.13 at (1.5, 0.255), -0.29 at
(0.31625, 1.375) ns; the issue's value minus the bilinear value of the written table). The tt
DE-rising setup is within -0.38 to +0.13 ps of that of the samples of ``b163d45``, whose history
ramped D together with DE's own edge, and the DE-falling hold stays as D settled first needs it
(``ClockedStart.EdfxtpDEFallingHoldWithDSettledBeforeDE``).

Trials a point, over all constraint decks of a cell and corner (``characterize``'s summary of each
deck at ``cd40d02``). The search itself did not change. Against the job at ``d6828aa``, whose
summary gave 126,592 trials in all, the characterisation took 100 trials fewer, and only
edfxtp_1's tt figure moved, from 14.1 to 14.0:

==========  ======  ======  ======
cell        ff      tt      ss
==========  ======  ======  ======
dfxtp_4     14.2    14.7    15.4
dlxtn_1     15.0    13.7    14.0
dfrtp_1     14.2    14.8    15.5
dfsbp_1     13.8    14.9    14.9
sdfxtp_2    14.7    14.5    15.2
edfxtp_1    14.0    14.0    14.4
==========  ======  ======  ======

Seconds of the constraint decks of each cell and corner, as ``characterize`` printed them at
``cd40d02``, each deck on one of eight workers, with nothing else running but for that minute:

==========  ======  ======  ======
cell        ff, s   tt, s   ss, s
==========  ======  ======  ======
dfxtp_4     787     814     974
dlxtn_1     365     512     601
dfrtp_1     773     790     949
dfsbp_1     924     985     1144
sdfxtp_2    3870    4076    4625
edfxtp_1    3821    4129    4863
==========  ======  ======  ======

The 66 constraint decks took 35,002 s of deck time in all, and the characterisation 4,581 s on
eight workers, against 56,021 s and 7,299 s at ``d6828aa`` on the same decks but for edfxtp_1's
DE-rising ones, with tests beside that job for part of its time; the machine's speed varies from
run to run. Every point runs its own ``t_ref`` (one trial), and the knee and contours at the five
contour points add the rest over the end searches' 9.5 to 11.3 trials. The left-out cells' decks
ran too, as every selected cell's do.

The kit median, the worst off-grid error and the replay figure of every table at every corner,
with each class's pooled and per-cell medians, are in the generated document Main job by table
(``doc/main_job.rst``, made by ``python3 scripts/summarize_main_job.py build/main_job.log
--command 'bash scripts/run.sh --all -j 8' --commit cd40d02`` from the log of the job at
``cd40d02``). Its worst off-grid error is dfxtp_4's D-rising setup at ff, 1.72 of 2.00 ps at
(0.03042, 0.01) ns, a clock slew in the first interval, as in the earlier runs.

Scan and enable flops
---------------------

sdfxtp_2 and edfxtp_1 on their own studied axes, from the main job at ``cd40d02`` (sdfxtp_2 at ss
on dfxtp_4's studied ss axes). Their constraint tables carry ``when`` and ``sdf_cond`` (Method,
section "Scan and enable flops"). sdfxtp_2 is in the three libraries and edfxtp_1 in ff and tt.
Each table's kit median, worst off-grid error and replay figure are in Main job by table.

Each conditioned table of ours is compared with the kit's table of the same pin,
``timing_type`` and edge, which the kit writes without a condition. The largest table medians are
those of the select pins' setups, whose value we take as the worse of two side states at each
point (for DE rising, D low and Q high sets it at most points); the kit's single table does not
say which state it holds, and the cause of the gap was not measured further.

Side states
~~~~~~~~~~~

``characterize`` prints, for each table of two side states, how many points each state set and how
far below the other state's end lay at most. The states differ widely, so neither alone would do.
From the main job at ``cd40d02``; edfxtp_1 is not in the ss library, so its ss tables were not
assembled:

======  =================  ==================================  =================================
corner  table              setup set by                        hold set by
======  =================  ==================================  =================================
ff      edfxtp_1 DE fall   D1_IQ0 106, D0_IQ1 26 (129.8 ps)    D1_IQ0 89, D0_IQ1 43 (111.8 ps)
ff      edfxtp_1 DE rise   D1_IQ0 9, D0_IQ1 123 (146.5 ps)     D1_IQ0 28, D0_IQ1 104 (126.2 ps)
ff      sdfxtp_2 SCE fall  D1_SCD0 55, D0_SCD1 65 (66.0 ps)    D1_SCD0 71, D0_SCD1 49 (100.2 ps)
ff      sdfxtp_2 SCE rise  D1_SCD0 77, D0_SCD1 43 (98.8 ps)    D0_SCD1 120 (102.0 ps)
tt      edfxtp_1 DE fall   D1_IQ0 95, D0_IQ1 49 (144.3 ps)     D1_IQ0 100, D0_IQ1 44 (149.4 ps)
tt      edfxtp_1 DE rise   D1_IQ0 8, D0_IQ1 136 (227.3 ps)     D1_IQ0 54, D0_IQ1 90 (137.8 ps)
tt      sdfxtp_2 SCE fall  D1_SCD0 86, D0_SCD1 58 (99.3 ps)    D1_SCD0 93, D0_SCD1 51 (132.8 ps)
tt      sdfxtp_2 SCE rise  D1_SCD0 99, D0_SCD1 45 (132.5 ps)   D0_SCD1 144 (159.7 ps)
ss      sdfxtp_2 SCE fall  D1_SCD0 125, D0_SCD1 7 (196.0 ps)   D1_SCD0 96, D0_SCD1 36 (183.2 ps)
ss      sdfxtp_2 SCE rise  D1_SCD0 108, D0_SCD1 24 (177.3 ps)  D0_SCD1 132 (285.8 ps)
======  =================  ==================================  =================================

The figure in parentheses is how far below the written value the other state's end lay at most.

Kit median error
----------------

``ot-setuphold verify kit`` takes the median relative error of our tables against the kit's tables
of the same corner, interpolated at our points, per corner and arc class. It pools each class over
every cell in a corner's library. ff and ss are ``unlike_kit`` in the lock, and there it gates each
class at 20% for delays and slews and 25% for each constraint ``timing_type``. At tt the same
figures are signoff's (``reference`` and the locked constraint ``[[goal]]``), and ``verify kit``
prints them without gating. Single tables are not gated, but one whose median lies past its
class's bound is a miss of this release.

Pooled classes
~~~~~~~~~~~~~~

From ``verify kit`` of the main job at ``cd40d02`` (section Main job). The ff and tt libraries
hold all six cells, and the ss library dfxtp_4, dlxtn_1 and sdfxtp_2 (the cells left out stand on
the pending list with their errors). Each figure is the median of the class's entries over the
library.

==========================  ============  ============  ============
class                       ff_n40C_1v95  tt_025C_1v80  ss_100C_1v60
==========================  ============  ============  ============
clock to output delay       16.13%        4.81%         13.14%
clock to output slew        17.30%        7.00%         14.81%
clear and preset delay      17.04%        2.53%         not written
clear and preset slew       8.78%         5.17%         not written
setup_rising                17.90%        12.87%        14.58%
hold_rising                 12.74%        12.02%        18.68%
all delays and slews        16.48%        5.44%         13.92%
all constraints             15.28%        12.35%        16.71%
==========================  ============  ============  ============

Every class passed at ff and ss, where it is gated (20% for delays and slews, 25% for
constraints). At tt the figures are printed only; signoff's ``reference`` and ``goals`` checks
judge that corner. The delay class of ``verify kit`` pools the clock arcs and the latch's D to Q
arc; the histograms (section Kit-error histograms) split them.

Per cell
~~~~~~~~

``verify kit`` prints each cell's own median of each class beside the pooled one and names a cell
over the class bound. The gate stays the pooled class, as the plan defines it, so a cell's own
median fails nothing, and each cell over a bound is named here with its figure and its measured
cause. From the main job at ``cd40d02``; **bold** marks a median over its class bound at a gated
corner.

======  ========  ======  ==========  ======================  =====================  ============  ===========
corner  cell      delay   slew        clear and preset delay  clear and preset slew  setup_rising  hold_rising
======  ========  ======  ==========  ======================  =====================  ============  ===========
ff      dfxtp_4   15.13%  13.84%      -                       -                      12.66%        14.00%
ff      dlxtn_1   19.50%  **22.32%**  -                       -                      18.19%        17.78%
ff      dfrtp_1   15.47%  **23.06%**  7.03%                   2.88%                  15.51%        16.66%
ff      dfsbp_1   13.96%  19.57%      **26.74%**              **23.28%**             16.03%        13.19%
ff      sdfxtp_2  16.35%  19.75%      -                       -                      17.17%        8.91%
ff      edfxtp_1  15.44%  19.21%      -                       -                      **25.48%**    13.09%
tt      dfxtp_4   2.38%   3.80%       -                       -                      11.39%        13.35%
tt      dlxtn_1   7.67%   7.63%       -                       -                      18.62%        16.96%
tt      dfrtp_1   6.11%   12.22%      0.53%                   3.72%                  14.65%        13.86%
tt      dfsbp_1   3.79%   7.81%       3.57%                   10.22%                 22.31%        22.10%
tt      sdfxtp_2  2.94%   3.79%       -                       -                      7.07%         8.85%
tt      edfxtp_1  3.49%   7.91%       -                       -                      15.60%        11.78%
ss      dfxtp_4   17.97%  17.70%      -                       -                      12.42%        18.28%
ss      dlxtn_1   9.07%   10.89%      -                       -                      16.58%        22.34%
ss      sdfxtp_2  14.84%  13.80%      -                       -                      14.62%        17.42%
======  ========  ======  ==========  ======================  =====================  ============  ===========

Five medians lie over their bound at ff. Four are in the delay and slew classes, and the fifth is
edfxtp_1's own setup_rising median, 25.48% against 25% (25.00% in the main job at ``0ae585a``,
whose DE-rising setup was lower, and 25.61% with trials from ``.ic``), whose cause was not
measured. Its DE-rising setup table alone has a median of 48.81% against the kit's at ff and
25.85% at tt (42.70% and 19.22% at ``0ae585a``), above the kit's. The delay and slew medians equal
those of the earlier main jobs, because those decks have not changed. No ff or ss class crossed
its bound.

- dlxtn_1's slew class (22.32%) and dfrtp_1's (23.06%) come from Q's rise transition on the clock
  arc, 40% to 48% slower than the kit's at ff and 15% to 22% at tt. The device models make the
  gap: with the kit's ``libs.tech/ngspice`` models in place of ``combined`` the same deck on the
  same extraction comes within -1.7% to +7.2% of the kit (Method, section "Slow Q rise transitions
  of dlxtn_1 and dfrtp_1"). signoff's ``arcs`` check re-simulates these tables with ``combined``
  and passed, so our tables agree with ngspice on the models we must use.
- dfsbp_1's clear and preset delay (26.74%) and slew (23.28%) classes hold its SET_B to Q and SET_B
  to Q_N arcs. Two measured causes add up there (Method, section "Slow preset arcs of dfsbp_1
  at ff"). The device models again make Q's rise transition 42% slow, and with the kit's
  ``libs.tech/ngspice`` models it comes within 0.1% of the kit. Our written table also takes the
  slowest of four side states at each point, and CLK held high, with the master latch set, is the
  slowest everywhere. It adds 24 to 26 ps at ff over CLK held low. With both the other models and
  CLK held low, every ff table of these arcs lies within -7.5% to +1.3% of the kit's at the
  points run. At tt the kit's Q_N tables fit our CLK-high state best, so which state the kit
  wrote can only be inferred from those points.

CI run on the study's axes
~~~~~~~~~~~~~~~~~~~~~~~~~~

From the CI run at commit ``cd7a83c`` (``.ci/run``, constraint trials from ``.ic``), whose libraries
hold dfxtp_4 and dlxtn_1 at every corner with their constraint tables on the study's axes. The
pooled classes:

======  ======  ======  ============  ===========  ====================  ===============
corner  delay   slew    setup_rising  hold_rising  all delays and slews  all constraints
======  ======  ======  ============  ===========  ====================  ===============
ff      18.37%  17.00%  13.83%        15.92%       17.82%                14.82%
tt      6.18%   5.42%   13.83%        15.54%       5.99%                 14.73%
ss      12.01%  15.64%  15.80%        19.95%       13.85%                17.95%
======  ======  ======  ============  ===========  ====================  ===============

Every class passed at ff and ss. Each cell's own medians, with **bold** over the class bound:

======  =======  ======  ==========  ============  ===========
corner  cell     delay   slew        setup_rising  hold_rising
======  =======  ======  ==========  ============  ===========
ff      dfxtp_4  15.13%  13.84%      11.55%        14.92%
ff      dlxtn_1  19.50%  **22.32%**  17.77%        17.78%
tt      dfxtp_4  2.38%   3.80%       11.24%        14.62%
tt      dlxtn_1  7.67%   7.63%       17.22%        16.96%
ss      dfxtp_4  17.97%  17.70%      12.58%        17.46%
ss      dlxtn_1  9.07%   10.89%      17.91%        22.34%
======  =======  ======  ==========  ============  ===========

Each CI cell's own median equals its row from the latest main job. The pooled figures differ,
because the main job's libraries hold more cells. dlxtn_1's ff slew class is
the only CI cell's median over its bound, with the cause given above.

Left out of ss
~~~~~~~~~~~~~~

dfrtp_1, dfsbp_1 and edfxtp_1 are left out of the ss library (``left_out`` in
``config/cells.toml``) and stand on ``signoff/pending`` as ``ot-setuphold:cell:CELL/ss_100C_1v60``
with their errors (section Main job gives edfxtp_1's and dfsbp_1's). Because the classes are
pooled, whether a corner passes depends on which cells are in its library.

The main job at ``11ffbbf`` kept dfsbp_1 in the ss library on its studied axes. There ``verify kit``
passed every ss class (hold_rising 17.21% pooled over five cells), with dfsbp_1's own hold_rising
at 38.01%, over the bound and shown, not gated. Its D-rising hold (``fall_constraint``) has a
median of 56.08% (53.27% on the earlier 8-point axes). The kit's ss table of it has three points an axis
(0.01, 2.5 and 5 ns), and its values cross zero inside our range, so small differences in ps
become large relative ones (at 0.01 by 0.01 ns ours was -6.1 ps and the kit's -16.3 ps in the
first main job at ``2670b8d``). That job's test of written capacitance then took dfsbp_1 out, for
its SET_B capacitance sign.

Without dfsbp_1, the ss clear and preset slew class is dfrtp_1's RESET_B to Q
``fall_transition`` alone, at 22.41% against 20% (first main job at ``2670b8d``; its delay decks
have not changed since, and their medians at ff and tt equal those of this job), so dfrtp_1 stays
out too. With dfsbp_1 in the library, that class pooled 11.58% at ss in the job at ``11ffbbf``,
which did not include dfrtp_1.

Tables past their class bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run's libraries (commit ``cd7a83c``, constraint trials from ``.ic``), from the median of
each table that ``verify kit`` prints:

======  ==================================================================  ==============
corner  table                                                               median
======  ==================================================================  ==============
ff      dfxtp_4 D hold_rising ``rise_constraint`` (D-falling race's hold)   28.40%
ff      dlxtn_1 D setup_rising ``rise_constraint`` (D-rising race's setup)  30.21%
ff      dlxtn_1 Q from D ``cell_rise`` and ``rise_transition``              28.30%, 39.70%
ff      dlxtn_1 Q from GATE_N ``cell_rise`` and ``rise_transition``         22.52%, 39.76%
ss      dlxtn_1 D hold_rising and setup_rising ``rise_constraint``          30.64%, 25.16%
ss      dlxtn_1 Q from D and from GATE_N ``fall_transition``                20.71%, 20.72%
======  ==================================================================  ==============

Just inside their bounds lie dlxtn_1's ff hold_rising ``rise_constraint`` (24.60%) and dfxtp_4's ss
``cell_rise`` (19.82%). At tt, where signoff's bound for delays and slews is 10%, dlxtn_1's two
``rise_transition`` tables lie past it (14.87% from D, 14.91% from GATE_N). signoff's
``reference`` check judges the median of the corner, 5.99%, which passed.

Of the clear and preset flops, the largest table medians are dfrtp_1's D-rising setup and D-falling
hold (``rise_constraint``), 36.35% and 35.19% at ff and 27.13% and 24.59% at tt. At tt the clock
arcs' rise transitions lie 16 to 22% from the kit's (dfrtp_1 Q 21.54%, dfsbp_1 Q 16.41% and Q_N
18.71%), while the clear and preset tables are within 6%.

The kit's ``min_pulse_width`` tables of CLK and GATE_N are printed as not compared at each corner.
They belong to the next release and stand on the pending list (``ot-setuphold:arc:min_pulse_width``).

Kit-error histograms
--------------------

``ot-setuphold report kit -c config/sky130_fd_sc_hd.toml`` (Method, section "Kit-error
histograms") drew these figures from the libraries of the main job at ``cd40d02``, with the binary
of the same commit. Each pools the cells that the corner's library holds (ff and tt: all six; ss:
dfxtp_4, dlxtn_1 and sdfxtp_2) and marks the median and the bound. The ss library holds no clear
or preset cell, so ss has no such figure. Entries of 100% or more, most of them constraint entries
where the kit's value lies near zero, are counted in one bar at the right, whose key gives their
number and the largest. Medians of each figure:

====================== ============= ============= =============
class                  ff_n40C_1v95  tt_025C_1v80  ss_100C_1v60
====================== ============= ============= =============
clock to output delay  15.63%        4.15%         13.85%
transition             17.30%        7.00%         14.81%
clear and preset       15.99%        3.66%         no tables
latch D to Q           19.31%        6.58%         10.94%
setup                  17.90%        12.87%        14.58%
hold                   12.74%        12.02%        18.68%
====================== ============= ============= =============

The setup and hold figures equal ``verify kit``'s setup_rising and hold_rising classes, since every
constraint we write is of those types, and the transition figure its slew class. The clock to
output and latch D to Q figures split its delay class, and the clear and preset figure joins its
two clear and preset classes.

.. figure:: figures/kit.ff_n40C_1v95.clock_to_output.svg

   ff_n40C_1v95, clock to output delay.

.. figure:: figures/kit.ff_n40C_1v95.transition.svg

   ff_n40C_1v95, transition.

.. figure:: figures/kit.ff_n40C_1v95.clear_and_preset.svg

   ff_n40C_1v95, clear and preset.

.. figure:: figures/kit.ff_n40C_1v95.latch_d_to_q.svg

   ff_n40C_1v95, latch D to Q.

.. figure:: figures/kit.ff_n40C_1v95.setup.svg

   ff_n40C_1v95, setup.

.. figure:: figures/kit.ff_n40C_1v95.hold.svg

   ff_n40C_1v95, hold.

.. figure:: figures/kit.tt_025C_1v80.clock_to_output.svg

   tt_025C_1v80, clock to output delay.

.. figure:: figures/kit.tt_025C_1v80.transition.svg

   tt_025C_1v80, transition.

.. figure:: figures/kit.tt_025C_1v80.clear_and_preset.svg

   tt_025C_1v80, clear and preset.

.. figure:: figures/kit.tt_025C_1v80.latch_d_to_q.svg

   tt_025C_1v80, latch D to Q.

.. figure:: figures/kit.tt_025C_1v80.setup.svg

   tt_025C_1v80, setup.

.. figure:: figures/kit.tt_025C_1v80.hold.svg

   tt_025C_1v80, hold.

.. figure:: figures/kit.ss_100C_1v60.clock_to_output.svg

   ss_100C_1v60, clock to output delay.

.. figure:: figures/kit.ss_100C_1v60.transition.svg

   ss_100C_1v60, transition.

.. figure:: figures/kit.ss_100C_1v60.latch_d_to_q.svg

   ss_100C_1v60, latch D to Q.

.. figure:: figures/kit.ss_100C_1v60.setup.svg

   ss_100C_1v60, setup.

.. figure:: figures/kit.ss_100C_1v60.hold.svg

   ss_100C_1v60, hold.

Delays against fresh ngspice
----------------------------

In the CI run at commit ``cd7a83c``, signoff's ``arcs`` check passed 108 of 108 items. Its report
(``build/signoff/setuphold/report.json``) holds 72 items of delay and slew tables, each table
re-simulated at one grid point and at one point between grid points, with ``table_ps`` and
``ngspice_ps`` for each. The other 36 are 12 items of pin capacitance and 24 of setup and hold,
each giving the table's value at one point with a value at which the cell works and one at which it
is disturbed. The report gives no worst error of the delay and slew items, so none is quoted here.
The log notes that setup, hold and capacitance are compared only roughly, so a tighter bound is the
project's to prove (sections Constraints off the grid, Replay and Pin capacitance).

Constraints off the grid
------------------------

``ot-setuphold verify offgrid`` re-runs the search at seven fixed pairs of slews a race and compares
``setup_end`` and ``hold_end`` with bilinear interpolation of the written table. The pairs lie in
the first interval of the clock axis alone, of the data axis alone and of both, in an interior
interval of each axis alone and of both, and in the last interval of both.

In the main job at ``cd40d02``, 644 values were compared over every table of its libraries, and
the worst error was 0.86 of its bound, dfxtp_4's D-rising setup at ff; each table's worst is in
Main job by table. edfxtp_1's DE-rising setup tables, which the history order changed, have
their worst at 2.19 of 5.00 ps at tt ((0.01, 0.05083) ns, the data slew in the first interval)
and 1.25 of 5.00 ps at ff ((0.03042, 0.01) ns, the clock slew in the first interval). The table below
comes from the CI run at commit ``cd7a83c``, whose trials started from ``.ic``: 168 values were
compared, and the worst error was 0.94 of its bound. Worst error of each table, with its bound, the held-out pair of slews (clock, data) and the
interval that the log names:

======  =======  ===============  ============  ================  ================================
corner  cell     end              error (ps)    pair (ns)         interval
======  =======  ===============  ============  ================  ================================
ff      dfxtp_4  D rising setup   1.88 of 2.00  0.03042, 0.01     clock slew in the first interval
ff      dfxtp_4  D rising hold    1.25 of 2.00  0.03042, 0.03042  both in the first interval
ff      dfxtp_4  D falling setup  1.09 of 3.60  0.03042, 0.03042  both in the first interval
ff      dfxtp_4  D falling hold   1.09 of 2.00  0.03042, 0.01     clock slew in the first interval
ff      dlxtn_1  D rising setup   0.94 of 5.00  0.01, 0.03042     data slew in the first interval
ff      dlxtn_1  D rising hold    1.25 of 3.93  0.02021, 0.03042  both in the first interval
ff      dlxtn_1  D falling setup  1.41 of 4.24  0.02021, 0.03042  both in the first interval
ff      dlxtn_1  D falling hold   1.25 of 5.00  0.01, 0.03042     data slew in the first interval
tt      dfxtp_4  D rising setup   0.78 of 3.15  0.03042, 0.01     clock slew in the first interval
tt      dfxtp_4  D rising hold    0.94 of 2.06  0.03042, 0.03042  both in the first interval
tt      dfxtp_4  D falling setup  1.41 of 5.00  0.03042, 0.03042  both in the first interval
tt      dfxtp_4  D falling hold   0.78 of 2.00  0.03042, 0.01     clock slew in the first interval
tt      dlxtn_1  D rising setup   0.78 of 5.00  1.333, 1.167      last interval of both
tt      dlxtn_1  D rising hold    2.50 of 5.00  0.03042, 0.03042  both in the first interval
tt      dlxtn_1  D falling setup  2.81 of 5.00  0.03042, 0.03042  both in the first interval
tt      dlxtn_1  D falling hold   0.78 of 4.47  1.333, 1.167      last interval of both
ss      dfxtp_4  D rising setup   0.47 of 5.00  0.5, 0.4183       data slew off the grid
ss      dfxtp_4  D rising hold    0.94 of 2.94  0.03042, 0.03042  both in the first interval
ss      dfxtp_4  D falling setup  0.94 of 5.00  0.03042, 0.03042  both in the first interval
ss      dfxtp_4  D falling hold   1.25 of 3.10  0.03042, 0.01     clock slew in the first interval
ss      dlxtn_1  D rising setup   0.63 of 5.00  0.4183, 0.3775    clock slew off the grid
ss      dlxtn_1  D rising hold    1.56 of 5.00  0.02021, 0.05083  both in the first interval
ss      dlxtn_1  D falling setup  1.41 of 5.00  0.02021, 0.05083  both in the first interval
ss      dlxtn_1  D falling hold   0.47 of 5.00  0.4183, 0.3775    clock slew off the grid
======  =======  ===============  ============  ================  ================================

In four tables two pairs share the worst error, and the table gives the one with the smaller bound,
or the first in the log where the bounds are equal. The tied pairs left out are all dlxtn_1's. At ff
they are both slews in the first interval for the D-rising setup and the D-falling hold, and the
data slew off the grid at (0.3775, 0.1733) ns, with a bound of 5.00 ps, for the D-rising hold. At ss
it is the data slew off the grid at (0.3775, 0.4183) ns for the D-falling hold. Most worst errors
lie in a first interval, as do the worst middles of several refinement studies (section Refinement
study). The largest, 1.88 of 2.00 ps, is dfxtp_4's D-rising setup at ff, at the same end, corner and
clock interval as that study's worst middle.

The main job at commit ``f43f8ae`` (``bash scripts/run.sh --all -j 6`` in a clean clone) ran the
same seven pairs on the clear and preset flops, whose constraint axes are still the corners'
8-point default axes (0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0 and 1.5 ns), at ff and tt (both cells
were already left out of ss). It compared 280 values over the four cells, worst 1.33 of its bound,
and failed on six values of these two cells, every one with the clock slew, or both slews, at
0.04 ns in the first interval. Worst error of each table, with its bound:

============  ==============  =============  ===============  ==============
cell, corner  D rising setup  D rising hold  D falling setup  D falling hold
============  ==============  =============  ===============  ==============
dfrtp_1, ff   **2.66 of 2**   **2.03 of 2**  2.03 of 3.43     **2.19 of 2**
dfrtp_1, tt   1.88 of 3.09    1.56 of 2      1.72 of 4.83     1.72 of 2
dfsbp_1, ff   **2.34 of 2**   1.25 of 2      2.03 of 2.59     **2.03 of 2**
dfsbp_1, tt   **2.03 of 2**   0.63 of 2      2.19 of 3.25     1.72 of 2
============  ==============  =============  ===============  ==============

Errors in ps; **bold** marks a miss. The earlier pairs, none in a first interval, had found these
tables within 0.33 of the bound. A cell whose table misses leaves that corner's library, so
``config/cells.toml`` then left dfrtp_1 out of ff and dfsbp_1 out of ff and tt. Both cells have
been back in those libraries since their refinement studies gave them their own axes (section
Refinement study).

Replay
------

``ot-setuphold verify replay`` simulates each written end with the other skew ample in a second
deck, and judges it by what its search resolves. A push-out-bound end must meet the criterion,
0.10, at the written value, and miss it one resolution step (0.25 ps) past that value: its
push-out there is over 0.10, or Q does not switch. The latch's hold is excursion bound, so it must
pass at the written value and fail 0.5 ps past it (less hold).

In the main job at ``cd40d02``, 92 pairs were replayed and every one passed. Each pair's figures are in Main job by table. The
two ends that took sdfxtp_2 and edfxtp_1 out of ff in the main job at ``26f3114``, when a
push-out-bound end had to give the criterion within 0.01, are these (push-out at the written value
and one step past it):

======  ====================================  ============  ====================  ===================
corner  end                                   slews (ns)    at the written value  one step past
======  ====================================  ============  ====================  ===================
ff      sdfxtp_2 SCD-falling hold (when SCE)  (0.5, 0.75)   -131.309 ps: 0.0887   -131.56 ps: 0.1003
ff      edfxtp_1 D-rising setup (when DE)     (0.5, 0.625)  151.295 ps: 0.0839    151.05 ps: 0.1023
======  ====================================  ============  ====================  ===================

The push-out rises by 0.0116 and 0.0184 within that step, more than the old band of 0.01 could hold.

The tables below come from runs whose trials started from ``.ic``, judged by the old band. In the
CI run at commit ``cd7a83c``, ``verify replay`` passed all 24 pairs. Each table was replayed at
the point that the log names (clock and data index, then the two slews). Push-out of each
push-out-bound end:

======  =======  =======================  ======================  =======================
corner  cell     point, slews (ns)        D rising: setup / hold  D falling: setup / hold
======  =======  =======================  ======================  =======================
ff      dfxtp_4  6,5 (0.5, 0.3775)        0.0994 / 0.0995         0.0988 / 0.0925
ff      dlxtn_1  6,3 (0.5, 0.255)         0.0971 / excursion      0.0995 / excursion
tt      dfxtp_4  6,5 (0.5, 0.3775)        0.0995 / 0.0995         0.0991 / 0.0947
tt      dlxtn_1  6,5 (0.625, 0.3775)      0.0988 / excursion      0.0997 / excursion
ss      dfxtp_4  6,5 (0.625, 0.5)         0.0999 / 0.0997         0.0998 / 0.0988
ss      dlxtn_1  6,4 (0.5, 0.3775)        0.0995 / excursion      0.0993 / excursion
======  =======  =======================  ======================  =======================

The latch's holds, with Q's largest excursion after the storing edge as a share of the supply at
the written value and 0.5 ps past it:

======  =============================  ==============================
corner  D rising hold (ps): at / past  D falling hold (ps): at / past
======  =============================  ==============================
ff      -159.48: 0.0814 / 1.0000       -84.793: 0.0872 / 1.0000
tt      -213.643: 0.0837 / 1.0000      -101.988: 0.0959 / 1.0000
ss      -276.164: 0.0448 / 1.0000      -186.855: 0.0599 / 1.0000
======  =============================  ==============================

Every excursion-bound value passes with at most 0.0959 of the supply, and Q flips fully 0.5 ps
later, as the plan expects of that quantity.

In the first main job ``verify replay`` passed all 48 values of the four cells. The clear and
preset flops were replayed at (0.5, 0.75) ns, with these push-outs:

======  =======  ======================  =======================
corner  cell     D rising: setup / hold  D falling: setup / hold
======  =======  ======================  =======================
ff      dfrtp_1  0.0988 / 0.0997         0.0991 / 0.0918
tt      dfrtp_1  0.0984 / 0.0998         0.0998 / 0.0992
ss      dfrtp_1  0.0996 / 0.0998         0.0997 / 0.0997
ff      dfsbp_1  0.0987 / 0.1000         0.0992 / 0.0999
tt      dfsbp_1  0.0992 / 0.1000         0.0988 / 0.0993
ss      dfsbp_1  0.0993 / 0.0998         0.1000 / 0.0990
======  =======  ======================  =======================

Side states of the clear and preset arcs
----------------------------------------

For each clear and preset arc, ``characterize`` prints the side state that was slowest at each
point and how much faster the idle clock with D at the stored value was. In the latest main job:

====================  =================  =================
arc                   ff_n40C_1v95       tt_025C_1v80
====================  =================  =================
dfrtp_1 RESET_B to Q  1.34% (10.85 ps)   0.87% (8.67 ps)
dfsbp_1 SET_B to Q    5.34% (26.51 ps)   8.00% (38.98 ps)
dfsbp_1 SET_B to Q_N  15.77% (38.94 ps)  13.88% (57.63 ps)
====================  =================  =================

On dfsbp_1 the clock held high was slowest at 42 to 45 of the 49 points. With CLK high the slave's
input gate is on and drives the storage node against SET_B's pull-up.

Two simulation tests compare these decks with decks written apart from the template.
``ClearArc.Dfsbp1ClockHighAgreesWithAClockedDeck`` sets dfsbp_1's stored value by a clock edge
instead of ``.ic`` and gives SET_B to Q_N with CLK high at tt (0.01 ns, 0.5 fF) as 287.42 ps
against the template's 289.58 ps, with 232.33 ps for the idle clock.
``ClearArc.Dfrtp1AtTtAgreesWithADeckOfItsOwn`` gives dfrtp_1's clear arc at 0.0531 ns and 9.35 fF
as 237.41 ps against 237.38 ps, and its fall transition as 75.71 ps against 75.75 ps.

Pin capacitance
---------------

The written value is the charge drawn up to the input threshold under a 100 ps ramp (the method
document, section "Pin capacitance"). ``WrittenCapacitance.WithinDriverEquivalentsAtEveryCorner``, a
test of written files, drives eight copies of each input from a kit clkbuf_2 in ngspice and finds
the ideal capacitors that give the driver the same 50% delay and the same slew. The written value
must lie between the two, or within 5% of the nearer. The CI cells' rows come from the CI run at
commit ``cd7a83c``, and RESET_B's and SET_B's from the latest main job. Values are in fF, rise /
fall, and "outside" is how far the written value lies outside the two.

======  ===============  ===============  ================  ===============  ===============  =============
corner  cell, pin        written          delay-equivalent  slew-equivalent  kit              outside
======  ===============  ===============  ================  ===============  ===============  =============
ff      dfxtp_4 CLK      1.7730 / 1.5762  1.7658 / 1.5710   2.1305 / 1.7331  1.9420 / 1.7990  0 / 0
ff      dfxtp_4 D        1.5585 / 1.4648  1.5559 / 1.4609   1.8188 / 1.5336  1.6740 / 1.5990  0 / 0
ff      dlxtn_1 D        1.8071 / 1.5800  1.8044 / 1.5711   2.4317 / 1.7743  1.9520 / 1.7800  0 / 0
ff      dlxtn_1 GATE_N   1.7541 / 1.5494  1.7459 / 1.5433   2.2168 / 1.7156  1.8960 / 1.7410  0 / 0
ff      dfrtp_1 RESET_B  3.8299 / 3.7577  3.8885 / 3.7623   3.9695 / 3.9170  3.6210 / 3.6030  1.51% / 0.12%
ff      dfsbp_1 SET_B    3.6818 / 3.5636  3.7721 / 3.5674   4.2951 / 3.7442  3.5630 / 3.4680  2.39% / 0.11%
tt      dfxtp_4 CLK      1.6966 / 1.5412  1.6917 / 1.5373   1.9144 / 1.6680  1.8480 / 1.7010  0 / 0
tt      dfxtp_4 D        1.4785 / 1.4311  1.4746 / 1.4277   1.7736 / 1.4791  1.5970 / 1.5090  0 / 0
tt      dlxtn_1 D        1.6949 / 1.5424  1.6837 / 1.5351   2.3328 / 1.7007  1.8890 / 1.7050  0 / 0
tt      dlxtn_1 GATE_N   1.6691 / 1.5138  1.6619 / 1.5090   1.9557 / 1.6498  1.8240 / 1.6650  0 / 0
tt      dfrtp_1 RESET_B  3.7199 / 3.6870  3.7673 / 3.6993   3.8761 / 3.8187  3.6320 / 3.5610  1.26% / 0.33%
tt      dfsbp_1 SET_B    3.5331 / 3.4926  3.5973 / 3.5018   4.1691 / 3.6367  3.4240 / 3.3370  1.79% / 0.26%
ss      dfxtp_4 CLK      1.6308 / 1.5056  1.6336 / 1.5077   1.7518 / 1.6065  1.7220 / 1.6710  0.17% / 0.14%
ss      dfxtp_4 D        1.4087 / 1.3934  1.4106 / 1.3939   1.6279 / 1.4172  1.4650 / 1.4100  0.14% / 0.03%
ss      dlxtn_1 D        1.6080 / 1.5018  1.6118 / 1.5027   1.9866 / 1.6348  1.7240 / 1.6070  0.24% / 0.06%
ss      dlxtn_1 GATE_N   1.5983 / 1.4770  1.6009 / 1.4785   1.7626 / 1.5861  1.6910 / 1.5770  0.16% / 0.11%
======  ===============  ===============  ================  ===============  ===============  =============

The CI cells' values lie within 0.7% of the delay-equivalent load at every corner, pin and edge,
and 1.2% to 12.4% below the kit's value. RESET_B and SET_B lie just under their delay-equivalent
loads and 2 to 6% above the kit's values. The written CLK and D values of dfrtp_1 and dfsbp_1 lie 4
to 13% under the kit's at the three corners.

The band's 5% lets a library with one pin's rise and fall written swapped pass where the two
differ by less than 5%, so the test also checks their order. Where the delay-equivalent and the
slew-equivalent difference (rise - fall) agree in sign and each lies beyond its resolution (the
search's 0.1% last step of the sum of its two loads), the written difference may not lie on the
other side of zero by more than that resolution. The band is unchanged. The figures below come
from the test at commit ``607f561`` on the libraries of ``ot-setuphold characterize --cells all -j 6``
at ``86460e8``, as written and with D's two values swapped in a copy of each library (fF; the
driver orders rise heavier at every pin).

============  ================  ================  ==========  ===================  ==============
D pin         written, r - f    delay-eq., r - f  resolution  band, swapped        order, swapped
============  ================  ================  ==========  ===================  ==============
dfxtp_4 ff    0.0937            0.0951            0.0030      FAIL (5.86%)         FAIL
dlxtn_1 ff    0.2271            0.2333            0.0034      FAIL (12.44%)        FAIL
dfrtp_1 ff    0.1013            0.1165            0.0038      FAIL (5.70%)         FAIL
dfsbp_1 ff    0.2844            0.3224            0.0043      FAIL (13.70%)        FAIL
dfxtp_4 tt    0.0474            0.0469            0.0029      pass (2.95%)         FAIL
dlxtn_1 tt    0.1526            0.1486            0.0032      FAIL (8.39%)         FAIL
dfrtp_1 tt    0.0456            0.0519            0.0037      pass (2.61%)         FAIL
dfsbp_1 tt    0.2014            0.2198            0.0041      FAIL (10.00%)        FAIL
dfxtp_4 ss    0.0153            0.0168            0.0028      pass (1.22%)         FAIL
dlxtn_1 ss    0.1062            0.1091            0.0031      FAIL (6.83%)         FAIL
============  ================  ================  ==========  ===================  ==============

Every pin of the libraries as written passed both checks; the smallest margin is dfxtp_4 D at ss,
0.0153 fF against a resolution of 0.0028 fF. A pin where the two driver differences disagree or
lie within their resolution has no order, and a swap there would pass; no such pin exists in
these libraries. The resolution rests on one scratch run with a 0.01% search stop and 1 ps steps
on all 30 pin benches, which moved the differences by at most 0.19 (delay) and 0.32 (slew) of it.

Timed path
----------

In the CI run at commit ``cd7a83c``, ``tests/output/timed_path.sh`` drove eight dfxtp_4 CLK pins
from a kit clkbuf_2 at tt with a 0.1 ns input slew and 10 fF on Q, and compared ngspice with OpenSTA
on our library. The whole path is gated at 10%, and each stage is reported. The timed path runs on
dfxtp_4 only.

=============================  ============  ============  ======
figure                         ngspice (ps)  OpenSTA (ps)  error
=============================  ============  ============  ======
port to Q, rise (gated)        517.8         505.3         -2.41%
port to Q, fall (gated)        537.4         525.1         -2.29%
port to CLK pin, port rising   149.7         152.2         +1.65%
port to CLK pin, port falling  158.3         152.8         -3.44%
CLK slew                       92.2          83.8          -9.14%
CLK to Q, rise                 368.1         353.2         -4.06%
CLK to Q, fall                 387.7         372.9         -3.81%
=============================  ============  ============  ======

OpenSTA's CLK slew is fast because the written load leans to the delay-equivalent one, and the CLK
to Q stage, timed from OpenSTA's faster clock edge, is then fast as well.

Other checks of written files
-----------------------------

In the CI run at commit ``cd7a83c``, Yosys mapped the eight registers of the small design onto
dfxtp_4, and the four negative-enable latches of the latch design onto dlxtn_1, with each library,
and proved each result equal to its source (8 and 4 points proven, none unproven). OpenSTA met a 1.4
ns input slew on D and CLK of dfxtp_4 and on D and GATE_N of dlxtn_1, and flagged 1.6 ns against the
written ``max_transition`` of 1.5 ns, at all three corners. signoff's ``liberty`` check read every
corner in OpenSTA, with no complaint, and in Yosys.

Refinement study
----------------

``ot-setuphold study grid`` (the method document, section "Refinement study of the axes") set the
constraint axes of every cell at each of the three corners, with trials from ``.ic`` (the studies
came before the clocked start and have not run again), at the plan's cap of 12 points an axis,
each corner its own. Each study ran as ``ot-setuphold study grid -c config/sky130_fd_sc_hd.toml
--cells CELL --corners CORNER -j N`` in a clone of its own, several at once on an 8-core machine,
so the seconds are those of a loaded machine (up to 18 ngspice runs on 8 cores) and show the
direction only. dfxtp_4 and dlxtn_1 ran from commit ``d474697`` with one worker each, dfrtp_1 and
dfsbp_1 from ``14a6147`` with one worker each, and sdfxtp_2 and edfxtp_1 from ``203fb70``, which
also compares the worse of a table's two side states (the table as written), with two workers and
then four. The reports are in ``doc/study/``, and ``config/grids.toml`` holds the final axes.
A race with a side state is named with it (``SCE0``, ``D1_IQ0``); a table of two states without.

============  ======  ==================  =========================  ====================================================================
cell, corner  rounds  axes, clock x data  points, trials, seconds    worst middle of the final axes, share of the whole bound
============  ======  ==================  =========================  ====================================================================
dfxtp_4, ff   4       12 x 11             483, 9178, 1237            D rising setup_end 1.88 ps at (0.040625, 0.01) ns, 0.94 of 2 ps
dfxtp_4, tt   4       12 x 11             483, 9265, 1267            D rising hold_end 1.19 ps at (0.040625, 0.040625) ns, 0.56 of 2.10 ps
dfxtp_4, ss   4       12 x 11             483, 9468, 1674            D rising setup_end 1.75 ps at (0.19375, 0.01) ns, 0.50 of 3.50 ps
dlxtn_1, ff   5       12 x 7              299, 6360, 967             D falling setup_end 2.44 ps at (0.01, 0.75) ns, 0.48 of 5 ps
dlxtn_1, tt   4       12 x 10             437, 8999, 1326            D falling setup_end 3.12 ps at (0.040625, 0.040625) ns, 0.62 of 5 ps
dlxtn_1, ss   5       12 x 11             483, 10241, 1976           D rising setup_end 1.00 ps at (0.875, 0.01) ns, 0.50 of 2 ps
dfrtp_1, ff   4       12 x 11             483, 9113, 1730            D rising setup_end 1.50 ps at (0.040625, 0.01) ns, 0.75 of 2 ps
dfrtp_1, tt   4       12 x 11             483, 9306, 1805            D falling setup_end 1.31 ps at (0.875, 0.040625) ns, 0.66 of 2 ps
dfrtp_1, ss   4       12 x 11             483, 9521, 2209            D rising hold_end 1.06 ps at (0.31625, 0.040625) ns, 0.53 of 2 ps
dfsbp_1, ff   4       12 x 11             483, 9083, 2167            D rising setup_end 1.31 ps at (0.040625, 0.01) ns, 0.66 of 2 ps
dfsbp_1, tt   4       12 x 10             437, 8356, 2105            D rising setup_end 1.12 ps at (0.040625, 0.01) ns, 0.56 of 2 ps
dfsbp_1, ss   4       12 x 11             483, 9313, 2805            D falling setup_end 1.00 ps at (0.31625, 0.040625) ns, 0.50 of 2 ps
sdfxtp_2, ff  4       10 x 12             437, 33064, 3946           SCE rising setup_end 3.67 ps at (0.75, 0.625) ns and SCE falling
                                                                     hold_end 3.67 ps at (0.19375, 0.625) ns, 0.73 of 5 ps
edfxtp_1, ff  4       11 x 12             483, 26804, 3403           DE falling hold_end 3.09 ps at (1.5, 0.31625) ns, 0.62 of 5 ps
sdfxtp_2, tt  4       12 x 12             529, 40332, 8232           SCE rising setup_end 4.40 ps at (0.5625, 0.875) ns, 0.88 of 5 ps
sdfxtp_2, ss  1       not reached         25, 3433, 3268             stopped in round 2; dfxtp_4's studied ss axes stay
edfxtp_1, tt  4       12 x 12             529, 29791, 7342           DE falling hold_end 4.34 ps at (0.255, 1.375) ns, 0.87 of 5 ps
edfxtp_1, ss  4       12 x 12             529, 30470, 9292           **DE falling hold_end 7.08 ps at (0.6875, 1.125) ns, 1.42 of 5 ps**
============  ======  ==================  =========================  ====================================================================

One study's final axes have middles that miss the whole off-grid bound: edfxtp_1 at ss, whose
DE tables of two side states miss it at four middles (DE falling hold_end 7.08 ps, DE rising
hold_end 6.47 ps, DE rising setup_end 5.81 ps, DE falling setup_end 5.21 ps, against 5.00 ps) and
two single states just over (5.28 and 5.16 ps). edfxtp_1 leaves the ss library for it and stands
on the pending list with those errors, until more points pass. Every other study reached the cap
with middles still over half the bound, but within the whole bound that ``verify offgrid``
applies, at most 0.94 of it; the half bound is the study's target, which leaves room for the 0.25
ps resolution of the fresh runs that check a table. The study of sdfxtp_2 at ss was stopped in its
second round to leave the machine to the main job and has not run again, so sdfxtp_2 keeps
dfxtp_4's studied ss axes there, as the pending row ``ot-setuphold:use:full_library_signoff``
says. **Bold** marks the miss.
The worst middle lies in the first clock interval (0.01 to 0.07125 ns) in five of the nine
studies of the flops without side states. In sdfxtp_2 and edfxtp_1 the worst middles are those of the tables of
two side states, where the state that sets the worse end changes between grid points. On
edfxtp_1's final ff axes, each state alone misses by at most 1.04 of the half bound (D rising
setup_end), and the DE tables of two states by up to 1.24 (DE falling hold_end), so a study of
the states alone would not have seen the largest misses of the written tables. The studies of
sdfxtp_2 and edfxtp_1 take three to four times the trials of the others, for their eight and six
races a point. sdfxtp_2's and edfxtp_1's seconds add those of the rounds that ran before the
restart with four workers, which the README of the study reports gives.

Cost
----

These runs came before the clocked start, with trials from ``.ic``. Trials a table point, by
search, before and after each saving of the search, on the committed 7 by 7 axes of commit
``e88ce35`` at tt_025C_1v80, one worker, from
``ot-setuphold characterize -c config/sky130_fd_sc_hd.toml --cells CELL --corners tt_025C_1v80
--only CELL/tt_025C_1v80/D/rise -j 1`` built at each commit in turn, each in a build folder of its
own. Before is commit ``e88ce35``. Each later row adds one saving: the knee only at the table's
contour points (``782336d``), a flop's ``t_ref`` once a clock slew (``0e60f9c``), the end searches'
window cut to the clock edge plus ``(1.5 + pushout) * t_ref`` (``d776eea``), and seeds that go no
further than their interval with a retry from the cold bracket (``17d58cf``). A figure in brackets
is the number of points that ran that search, where it is not all 49.

dfxtp_4, D rising:

==============  =====  =========  ========  ========  ===========  ===========  =======  =======
saving          t_ref  setup_end  hold_end  knee      contour,     contour,     a point  deck, s
                                                      hold fixed   setup fixed
==============  =====  =========  ========  ========  ===========  ===========  =======  =======
before          1.0    7.5        7.0       6.6       32.6 (5)     39.6 (5)     29.4     232.6
knee            1.0    7.5        7.0       13.4 (5)  33.0 (5)     39.0 (5)     24.2     213.1
t_ref           0.1    7.5        7.0       13.4 (5)  33.0 (5)     39.0 (5)     23.3     201.4
window          0.1    7.5        7.0       13.4 (5)  33.0 (5)     39.0 (5)     23.3     170.1
seeds           0.1    7.2        6.9       13.4 (5)  33.4 (5)     39.4 (5)     23.1     173.4
==============  =====  =========  ========  ========  ===========  ===========  =======  =======

dlxtn_1, D rising (the latch's ``t_ref`` depends on the data slew and stays at every point, and
its end searches keep the general window):

==========================  =====  =========  ========  ========  ===========  ===========  =======
saving                      t_ref  setup_end  hold_end  knee      contour,     contour,     a point
                                                                  hold fixed   setup fixed
==========================  =====  =========  ========  ========  ===========  ===========  =======
before                      1.0    6.1        6.0       5.7       21.8 (5)     26.0 (5)     23.6
knee, t_ref and window      1.0    6.1        6.0       13.2 (5)  22.4 (5)     27.0 (5)     19.5
seeds                       1.0    5.7        6.2       13.2 (5)  22.2 (5)     25.0 (5)     19.0
==========================  =====  =========  ========  ========  ===========  ===========  =======

The contour columns are trials of a whole branch of four bisections. A knee at a contour point
now starts from the cold bracket, because its neighbours have no knee to seed it, and takes about
13 trials. The knee, ``t_ref`` and window savings left every written end of both tables equal to
the last digit. The seed change moved 33 of the 49 ends of each table, by at most 0.196 ps
(dfxtp_4) and 0.245 ps (dlxtn_1), within the 0.25 ps resolution, because the committed axes have
intervals whose lever exceeds 1. A repeat of the "before" deck gave equal values. The deck seconds
come from a machine that a CI run shared, and the same "before" deck took 232.6 s in one run and
294.7 s in another, so they show the direction only.

A table is a race's 49 points with contours at five of them.

The CI run at commit ``cd7a83c`` ran on the study's axes and traced the knee and both contours at
each table's middle point alone, so nearly all of a table's trials are ``t_ref`` and the two end
searches. A flop's ``t_ref`` took 0.1 trials a point and the latch's 1.0, and the end searches took
4.8 to 6.3 trials each. Points, trials a point and seconds of each table, each deck on one of the
two workers of a machine that nothing else loaded:

============  ================  ==================================  ===========================
cell, corner  points a table    trials a point: D rising / falling  seconds: D rising / falling
============  ================  ==================================  ===========================
dfxtp_4, ff   132 (12 by 11)    11.2 / 10.6                         138.5 / 146.3
dfxtp_4, tt   132 (12 by 11)    11.5 / 10.9                         144.0 / 140.7
dfxtp_4, ss   132 (12 by 11)    11.8 / 11.5                         208.9 / 209.9
dlxtn_1, ff   84 (12 by 7)      11.7 / 12.9                         99.7 / 110.4
dlxtn_1, tt   120 (12 by 10)    11.2 / 12.0                         147.1 / 152.1
dlxtn_1, ss   132 (12 by 11)    11.6 / 12.1                         233.0 / 228.7
============  ================  ==================================  ===========================

No point failed. At the middle point the knee took 11 to 14 trials, and the contours 4.5 to 12.0
trials a bisection.

The clear and preset flops, in the first main job on the corners' 8 by 8 default axes (trials a
point and seconds a table, on one of six workers):

==================  ============  ============  ============
cell, race          ff_n40C_1v95  tt_025C_1v80  ss_100C_1v60
==================  ============  ============  ============
dfrtp_1, D rising   24.9, 341 s   26.1, 381 s   27.0, 556 s
dfrtp_1, D falling  23.7, 342 s   24.8, 375 s   26.6, 585 s
dfsbp_1, D rising   23.7, 465 s   24.7, 532 s   25.2, 694 s
dfsbp_1, D falling  23.5, 443 s   24.7, 495 s   26.1, 609 s
==================  ============  ============  ============

No point failed. dfsbp_1's tables took longer for as many trials, because its D-rising ``t_ref``
(Q rising) is 720 ps at tt against 471 ps for dfrtp_1, and each trial's window grows with
``t_ref``.

Trials that ngspice stopped
---------------------------

The off-grid run of the first review (dfxtp_4, D rising, tt) is now the simulation test
``OffgridAbort.ReviewGridRunsClean``. Before the clocked start (trials from ``.ic``) it took 111 s on
one worker and ran with no stopped trial and every point found:

================  ==============  =============  ======
clock, data (ns)  setup_end (ps)  hold_end (ps)  trials
================  ==============  =============  ======
0.0772, 0.113     80.566          -64.209        67
0.0772, 0.6003    168.066         -256.584       86
0.0772, 1.4976    225.436         -491.443       66
0.6908, 0.113     26.066          25.041         63
0.6908, 0.6003    100.566         -167.834       45
0.6908, 1.4976    145.436         -416.693       56
1.2023, 0.113     21.760          53.690         58
1.2023, 0.6003    94.260          -138.685       54
1.2023, 1.4976    136.380         -388.543       50
================  ==============  =============  ======

The same deck with the source corners written at six digits, from commit ``692572b`` on a
configuration of these slews, stopped two trials of point (0.0772, 0.6003) ns, and the runner
failed the deck for the error in its log. Its ends were the same except the last hold, -388.293 ps,
one resolution step away. Over six decks (D rising and falling at ff, tt and ss on the same slews,
run both ways), 6 of 108 end values changed, each by 0.25 ps. The trials that ended on a step of
exactly ``tmax`` fell from 2 of 544 to 0 of 545 in the tt D-rising deck.

Liberty parser
--------------

``LibertyKitRoundTrip.*``, which is part of the unit tests, read every Liberty file of sky130A
(``libs.ref/*/lib``) and of sky130_fd_sc_hdll (``nldm``, gzip, read through zlib) from
``$PDK_ROOT``, wrote each and read it again. It took 21.7 s.

===========================================  =====  ==========================  =======  ======================
folder                                       files  equal after the round trip  refused  refused by OpenSTA too
===========================================  =====  ==========================  =======  ======================
sky130A sky130_fd_sc_hd                      18     18                          0        0
sky130A sky130_fd_io and sky130_sram_macros  637    597                         40       40
sky130_fd_sc_hdll                            3      3                           0        0
===========================================  =====  ==========================  =======  ======================

The 40 refused files are 22 ``sky130_fd_io__top_sio_macro_*`` and 18 ``sky130_fd_io__top_pwrdetv2_*``.
In those read here (sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30 among them) stray `` *`` lines
follow the licence comment, and our reader ("unexpected character '*' before the library group")
and OpenSTA 3.1.0 ("syntax error") both refuse the file at line 18. Built from commit ``692572b``,
before the reader took bus pins, unquoted words with a digit, dot or dash, and a ``;`` missing at
the end of a line, the same test refused 107 files, and OpenSTA reads 67 of them.

``bash tests/bench/liberty_bench.sh`` times, as whole processes, our parse and write of the kit's
tt_025C_1v80 file (13 MB) against OpenSTA's ``read_liberty`` of it, as the median of three runs.
On a machine with a load average of about 4.8, three runs of the script gave 0.36, 0.43 and 0.54 s
for ours and 0.87, 0.75 and 0.96 s for OpenSTA. The commit of these runs is not recorded.
