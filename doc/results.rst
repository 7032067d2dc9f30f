Results
=======

Every figure here comes from one run unless its paragraph names another: ``.ci/run`` on a clean
clone of commit ``1ced424`` (2026-12-19), on an 8-core machine with nothing else running, with
the configuration's two ngspice workers. That run characterised the CI sample, dfxtp_4 at
ff_n40C_1v95, tt_025C_1v80 and ss_100C_1v60, and ended in ``SIGNOFF PASS``. The commands
are the steps of ``.ci/run``.

Kit median error
----------------

Median relative error of our tables against the kit's tables of the same corner, interpolated at
our points. At tt the figures are signoff's (``reference`` and the locked constraint
``[[goal]]``); ``ot-setuphold verify kit`` gives the same two numbers there. At ff and ss they are
``verify kit``'s, which gates them at 20% for delays and slews and 25% for constraints (the lock
marks both corners ``unlike_kit``).

.. list-table::
   :header-rows: 1

   * - corner
     - delays and slews (196 entries)
     - bound
     - constraints (256 entries)
     - bound
   * - ff_n40C_1v95
     - 14.50%
     - 20%
     - 13.71%
     - 25%
   * - tt_025C_1v80
     - 3.45%
     - 10% (signoff)
     - 12.75%
     - 25% (signoff goal)
   * - ss_100C_1v60
     - 17.97%
     - 20%
     - 15.43%
     - 25%

Per table (``verify kit``), in percent:

.. list-table::
   :header-rows: 1

   * - table
     - ff
     - tt
     - ss
   * - cell_rise
     - 12.07
     - 2.04
     - 19.82
   * - cell_fall
     - 18.65
     - 3.07
     - 12.15
   * - rise_transition
     - 14.53
     - 3.48
     - 18.12
   * - fall_transition
     - 12.89
     - 6.11
     - 17.26
   * - setup_rising rise_constraint
     - 20.06
     - 13.83
     - 11.43
   * - setup_rising fall_constraint
     - 9.17
     - 8.90
     - 18.61
   * - hold_rising rise_constraint
     - 28.14
     - 15.73
     - 21.34
   * - hold_rising fall_constraint
     - 10.61
     - 10.33
     - 12.61

Two tables lie past 25% or near it on their own: hold ``rise_constraint`` is 28.1% from the kit
at ff and 21.3% at ss. The gate is the median over the constraint class, which passes; the
per-table figure is not gated and is listed here as a miss. The kit's ff and ss tables were not
made with the ``combined`` models, so part of these figures is the kit's own offset (ot-setuphold
architecture, section "Cells, corners and arcs"). The hold tables near zero also give large relative errors for
small absolute ones.

The kit's tables file each race's hold under its return edge, as ours do: at tt and
(0.01, 0.01) ns our D-rising race gives a hold of -39.6 ps, written under ``fall_constraint``,
where the kit has -38.3 ps.

Delays against fresh ngspice
----------------------------

signoff's ``arcs`` check re-simulated each delay and slew table at one grid point and one point
between grid points. The largest differences were at ss, between points in the last slew
interval: clock-to-Q fall 1177 ps in the table against 1209 ps (2.6%), and rise 1700 ps against
1734 ps (2.0%). The bound is 5% or 2 ps.

Constraints off the grid
------------------------

``ot-setuphold verify offgrid`` re-ran the whole search at four fixed pairs of slews a race, one
third into an interval, and compared ``setup_end`` and ``hold_end`` with bilinear interpolation of
the written table. 48 values were compared; the worst was 0.30 of its bound.

.. list-table::
   :header-rows: 1

   * - corner
     - table
     - worst error (ps)
     - its bound (ps)
   * - ff_n40C_1v95
     - setup rise / hold fall (D rising)
     - 0.52 / 0.61
     - 2.88 / 5.00
   * - ff_n40C_1v95
     - setup fall / hold rise (D falling)
     - 0.72 / 0.59
     - 5.00 / 2.00
   * - tt_025C_1v80
     - setup rise / hold fall (D rising)
     - 0.63 / 0.73
     - 4.26 / 5.00
   * - tt_025C_1v80
     - setup fall / hold rise (D falling)
     - 0.63 / 0.51
     - 5.00 / 3.31
   * - ss_100C_1v60
     - setup rise / hold fall (D rising)
     - 0.82 / 0.83
     - 5.00 / 5.00
   * - ss_100C_1v60
     - setup fall / hold rise (D falling)
     - 0.79 / 0.66
     - 5.00 / 5.00

Push-out replay
---------------

``ot-setuphold verify replay`` simulated the written setup (hold ample) and the written hold (setup
ample) at (0.5 ns, 0.5 ns) of each table in a second deck, and measured the push-out of
clock-to-Q over its own ``t_ref``. The criterion is 0.10, and the replay must agree within 0.01.

.. list-table::
   :header-rows: 1

   * - corner
     - D rising: setup / hold
     - D falling: setup / hold
   * - ff_n40C_1v95
     - 0.0997 / 0.0994
     - 0.0979 / 0.0972
   * - tt_025C_1v80
     - 0.0993 / 0.0999
     - 0.0993 / 0.0962
   * - ss_100C_1v60
     - 0.0996 / 0.0998
     - 0.0996 / 0.0973

The written value is the passing end of a 0.25 ps bracket, so each replay lies at or under 0.10.

Other checks of written files
-----------------------------

The timed path (``tests/output/timed_path.sh``) drives eight dfxtp_4 CLK pins from a kit
clkbuf_2 at tt with a 0.1 ns input slew and 10 fF on Q. Port to Q is 517.8 ps (rise) and 537.4 ps
(fall) in ngspice, and 520.4 ps and 540.1 ps in OpenSTA with our library, 0.5% apart; the bound is
max(5%, 2 ps). The buffer's own delay, port to CLK, is 8.3% slow in OpenSTA (162.1 ps against
149.7 ps). Our CLK capacitance, 2.037 fF, is the charge drawn over the swing, which the
architecture defines and signoff measures the same way (2.035 to 2.037 fF); as a load for the
buffer it acts smaller. This is not gated and is listed as a miss.

The written capacitances agree with the small-signal simulation within the test's 2%
(``tests/output/test_written_capacitance.cpp``). A later run of the same test on the same tt
tables (``build/cmake/output_tests``, which prints the figures) gave CLK 2.0373 fF written against
2.0386 fF small-signal (-0.06%) and D 1.6943 fF against 1.6967 fF (-0.14%). The kit has 1.775 fF
and 1.553 fF. Yosys mapped the eight registers of the small
design onto dfxtp_4 with each library and proved the result equal to the source. OpenSTA met a
1.4 ns input slew on D and CLK and flagged 1.6 ns against the written ``max_transition`` of
1.5 ns at all three corners.

Cost
----

.. list-table::
   :header-rows: 1

   * - part
     - figure
   * - trials a table point (setup-hold search, one contour point a branch)
     - 37.5 to 39.6, mean per deck
   * - trials a deck (64 points)
     - 2403 to 2532
   * - characterisation of the sample, 18 decks on two workers
     - 1243 s

CI step times of the same run:

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - setup (apt check and build)
     - 35
   * - unit tests
     - 15
   * - extract
     - 2
   * - simulation tests
     - 14
   * - characterize
     - 1243
   * - tests of written files
     - 32
   * - verify offgrid
     - 156
   * - verify replay
     - 48
   * - verify kit
     - 1
   * - signoff (with both faults)
     - 97
   * - total
     - 1643

The build ran with eight compile jobs; on a two-core machine the setup step takes longer, and the
simulation steps, which use two workers, about the same.

With two contour points a branch, an earlier characterisation at tt took 56 trials a point and
about 10 minutes a deck (``ot-setuphold characterize --corners tt_025C_1v80``, run during
development with other jobs on the machine), against the architecture's estimate of two minutes
for an 8 by 8 table. Trials take about 0.17 s each rather than 0.04 s, because windows at large
slews hold ramps of 2.5 ns plus three ``t_ref`` at a 5 ps time step. The configuration therefore
sets one contour point a branch.

Liberty parser
--------------

``bash tests/bench/liberty_bench.sh`` times, as whole processes, our parse and write of the kit's
tt_025C_1v80 file (13 MB) against OpenSTA's ``read_liberty`` of it, as the median of three runs.
On a machine with a load average of about 4.8, three runs of the script gave 0.36, 0.43 and 0.54 s
for ours and 0.87, 0.75 and 0.96 s for OpenSTA.
