Results
=======

Every figure here comes from one run unless its paragraph names another: ``.ci/run`` on a clean
clone of commit ``348f366`` (2026-12-20), on an 8-core machine with nothing else running, with
the configuration's two ngspice workers. That run characterised the CI sample, dfxtp_4 at
ff_n40C_1v95, tt_025C_1v80 and ss_100C_1v60, and ended in ``SIGNOFF PASS``. The commands are the
steps of ``.ci/run``. Two earlier clean-clone runs, of commits ``8e17c0d`` and ``0447d57``, gave
the same kit, off-grid and replay figures to the last digit printed, and the second the same pin
capacitance and timed-path figures. Later commits change only documents.

Kit median error
----------------

Median relative error of our tables against the kit's tables of the same corner, interpolated at
our points, per arc class (``ot-setuphold verify kit``). It gates the classes at ff and ss, 20% for
delays and slews and 25% for each constraint ``timing_type``, because the lock marks both corners
``unlike_kit``. At tt the two totals are also signoff's (``reference`` and the locked constraint
``[[goal]]``), and ``verify kit`` prints the same figures there without gating them. Entries per
class: delay 98, slew 98, setup_rising 128, hold_rising 128.

.. list-table::
   :header-rows: 1

   * - corner
     - delay
     - slew
     - setup_rising
     - hold_rising
     - delays and slews
     - constraints
   * - ff_n40C_1v95 (bounds 20 / 25%)
     - 15.13%
     - 13.84%
     - 12.11%
     - 14.38%
     - 14.50%
     - 13.71%
   * - tt_025C_1v80 (signoff: 10% and the 25% goal)
     - 2.38%
     - 3.80%
     - 11.23%
     - 14.92%
     - 3.45%
     - 12.75%
   * - ss_100C_1v60 (bounds 20 / 25%)
     - 17.97%
     - 17.70%
     - 13.25%
     - 18.86%
     - 17.97%
     - 15.43%

The kit's ``min_pulse_width`` tables of CLK are printed as not compared at each corner. They are
the next release's and stand on the pending list (``ot-setuphold:arc:min_pulse_width``).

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

One table lies past 25% on its own: hold ``rise_constraint`` (the D-falling race's hold) is 28.1%
from the kit at ff, and 21.3% at ss. The gate is the median of each arc class, which for
hold_rising is 14.4% at ff; the per-table figure is not gated and is listed here as a miss. The
kit's ff and ss tables were not made with the ``combined`` models, so part of these figures is
the kit's own offset (ot-setuphold architecture, section "Cells, corners and arcs"). The hold
tables near zero also give large relative errors for small absolute ones.

The kit's tables file each race's hold under its return edge, as ours do: at tt and
(0.01, 0.01) ns our D-rising race gives a hold of -39.6 ps, written under ``fall_constraint``,
where the kit has -38.3 ps.

Delays against fresh ngspice
----------------------------

signoff's ``arcs`` check re-simulated each delay and slew table at one grid point and one point
between grid points (``table_ps`` and ``ngspice_ps`` of its items in
``build/signoff/setuphold/report.json``). The largest differences were at ss, between points in
the last slew interval: clock-to-Q fall 1176.7 ps in the table against 1208.7 ps (-2.6%), and rise
1700.5 ps against 1733.7 ps (-1.9%). The bound is 5% or 2 ps.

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
ample) of each table in a second deck, at point 4,5 (clock slew 0.5 ns, data slew 0.75 ns), the
point nearest the middle whose two slews differ, so that a transposed table would read another
value (D-rising setup at tt is 121.0 ps at 4,5 and 89.3 ps at 5,4). It measured the push-out of
clock-to-Q over its own ``t_ref``. The criterion is 0.10, and the replay must agree within 0.01.

.. list-table::
   :header-rows: 1

   * - corner
     - D rising: setup / hold
     - D falling: setup / hold
   * - ff_n40C_1v95
     - 0.0996 / 0.0999
     - 0.0998 / 0.0994
   * - tt_025C_1v80
     - 0.0993 / 0.0998
     - 0.0996 / 0.0979
   * - ss_100C_1v60
     - 0.0996 / 0.0999
     - 0.0999 / 0.0981

The written value is the passing end of a 0.25 ps bracket, so each replay lies at or under 0.10.

Trials that ngspice stopped
---------------------------

The off-grid run of the first review (dfxtp_4, D rising, tt; clock 0.0772, 0.6908 and 1.2023 ns;
data 0.113, 0.6003 and 1.4976 ns) is now the simulation test ``OffgridAbort.ReviewGridRunsClean``.
Run on commit ``0447d57`` (``build/cmake/sim_tests --gtest_filter='OffgridAbort.*'``, 111 s on one
worker), it ran with no stopped trial and every point found. The last column gives the values of
the same deck with the source corners written at six digits (``ot-setuphold characterize --only
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D/rise`` on a configuration of these slews, built from
commit ``692572b``), where two trials of point (0.0772, 0.6003) ns stopped and the runner failed
the deck for the error in its log.

.. list-table::
   :header-rows: 1

   * - clock, data (ns)
     - setup_end (ps)
     - hold_end (ps)
     - trials
     - six-digit corners: setup_end / hold_end (ps)
   * - 0.0772, 0.113
     - 80.566
     - -64.209
     - 67
     - 80.566 / -64.209
   * - 0.0772, 0.6003
     - 168.066
     - -256.584
     - 86
     - 168.066 / -256.584
   * - 0.0772, 1.4976
     - 225.436
     - -491.443
     - 66
     - 225.436 / -491.443
   * - 0.6908, 0.113
     - 26.066
     - 25.041
     - 63
     - 26.066 / 25.041
   * - 0.6908, 0.6003
     - 100.566
     - -167.834
     - 45
     - 100.566 / -167.834
   * - 0.6908, 1.4976
     - 145.436
     - -416.693
     - 56
     - 145.436 / -416.693
   * - 1.2023, 0.113
     - 21.760
     - 53.690
     - 58
     - 21.760 / 53.690
   * - 1.2023, 0.6003
     - 94.260
     - -138.685
     - 54
     - 94.260 / -138.685
   * - 1.2023, 1.4976
     - 136.380
     - -388.543
     - 50
     - 136.380 / -388.293

Only the last hold moved, by one resolution step. Over six decks (D rising and falling at ff, tt
and ss on the same slews, run both ways), 6 of 108 end values changed, each by 0.25 ps, and the
trials that ended on a step of exactly ``tmax`` fell from 2 of 544 to 0 of 545 in the tt D-rising
deck.

Pin capacitance
---------------

``WrittenCapacitance.WithinDriverEquivalentsAtEveryCorner`` (the output tests, 82 s) drives eight
copies of each input from a kit clkbuf_2 in ngspice at every corner, and finds the ideal capacitor
that gives the same 50% delay of the driver (delay-equivalent) and the one that gives the same slew
(slew-equivalent). Each written value must lie between them, or within 5% of the nearer. Values
per pin in fF; "outside" is how far the written value lies outside the two.

.. list-table::
   :header-rows: 1

   * - corner
     - pin, edge
     - written
     - delay-equivalent
     - slew-equivalent
     - kit
     - outside
   * - ff_n40C_1v95
     - CLK rise
     - 1.7730
     - 1.7658
     - 2.1305
     - 1.9420
     - 0
   * - ff_n40C_1v95
     - CLK fall
     - 1.5762
     - 1.5710
     - 1.7331
     - 1.7990
     - 0
   * - ff_n40C_1v95
     - D rise
     - 1.5585
     - 1.5559
     - 1.8188
     - 1.6740
     - 0
   * - ff_n40C_1v95
     - D fall
     - 1.4648
     - 1.4609
     - 1.5336
     - 1.5990
     - 0
   * - tt_025C_1v80
     - CLK rise
     - 1.6966
     - 1.6917
     - 1.9144
     - 1.8480
     - 0
   * - tt_025C_1v80
     - CLK fall
     - 1.5412
     - 1.5373
     - 1.6680
     - 1.7010
     - 0
   * - tt_025C_1v80
     - D rise
     - 1.4785
     - 1.4746
     - 1.7736
     - 1.5970
     - 0
   * - tt_025C_1v80
     - D fall
     - 1.4311
     - 1.4277
     - 1.4791
     - 1.5090
     - 0
   * - ss_100C_1v60
     - CLK rise
     - 1.6308
     - 1.6336
     - 1.7518
     - 1.7220
     - 0.17%
   * - ss_100C_1v60
     - CLK fall
     - 1.5056
     - 1.5077
     - 1.6065
     - 1.6710
     - 0.14%
   * - ss_100C_1v60
     - D rise
     - 1.4087
     - 1.4106
     - 1.6279
     - 1.4650
     - 0.14%
   * - ss_100C_1v60
     - D fall
     - 1.3934
     - 1.3939
     - 1.4172
     - 1.4100
     - 0.03%

The written value is the charge drawn up to the input threshold under a 100 ps ramp (the method
document, section "Pin capacitance"). It lies within 0.5% of the delay-equivalent load at every
corner, pin and edge, and 1.2% to 12.4% below the kit's value. The same test on the previous library,
which wrote the charge over the whole swing (CLK 2.037 fF at tt), found 8 of 12 edges 6.4% to
24.1% outside the band (run in the branch that made the change, not in CI). signoff's ``arcs``
check compares capacitance with the charge over the swing within a factor of 1.35, which the new
values meet (CLK at ff 1.675 fF against about 2.07 fF).

Timed path
----------

``tests/output/timed_path.sh`` drives eight dfxtp_4 CLK pins from a kit clkbuf_2 at tt with a
0.1 ns input slew and 10 fF on Q, and compares ngspice with OpenSTA on our library. The whole path
is gated at 10%; each stage is reported.

.. list-table::
   :header-rows: 1

   * - figure
     - ngspice (ps)
     - OpenSTA (ps)
     - error
   * - port to Q, rise (gated)
     - 517.8
     - 505.3
     - -2.41%
   * - port to Q, fall (gated)
     - 537.4
     - 525.1
     - -2.29%
   * - port to CLK pin, port rising
     - 149.7
     - 152.2
     - +1.65%
   * - port to CLK pin, port falling
     - 158.3
     - 152.8
     - -3.44%
   * - CLK slew
     - 92.2
     - 83.8
     - -9.14%
   * - CLK to Q, rise
     - 368.1
     - 353.2
     - -4.06%
   * - CLK to Q, fall
     - 387.7
     - 372.9
     - -3.81%

With the charge over the swing the buffer stage was 8.3% slow and the path 0.5% apart, because
the slow driver stage hid a CLK to Q stage 2.7% fast. With the delay-equivalent load the driver
stage is within 3.5%, and OpenSTA's CLK slew is 9% fast, which is the slew-side cost of leaning
to the delay-equivalent load. The CLK to Q stage, timed from OpenSTA's faster clock edge, is then
4% fast.

Other checks of written files
-----------------------------

Yosys mapped the eight registers of the small design onto dfxtp_4 with each library and proved
the result equal to the source. OpenSTA met a 1.4 ns input slew on D and CLK and flagged 1.6 ns
against the written ``max_transition`` of 1.5 ns at all three corners.

Cost
----

.. list-table::
   :header-rows: 1

   * - part
     - figure
   * - trials a table point (setup-hold search, one contour point a branch)
     - 37.6 to 39.5, mean per deck
   * - trials a deck (64 points)
     - 2406 to 2529
   * - characterisation of the sample, 18 decks on two workers
     - 2123 s

CI step times of the same run:

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - setup (apt check and build)
     - 83
   * - unit tests
     - 26
   * - extract
     - 3
   * - simulation tests
     - 164
   * - characterize
     - 2123
   * - tests of written files
     - 110
   * - verify offgrid
     - 215
   * - verify replay
     - 61
   * - verify kit
     - 1
   * - signoff (with both faults)
     - 124
   * - total
     - 2910

The build ran with eight compile jobs; on a two-core machine the setup step takes longer, and the
simulation steps, which use two workers, about the same. The simulation tests now hold the
review's 3 by 3 off-grid deck (about 2 minutes), and the tests of written files the
written-capacitance benches at three corners (82 s).

The same characterisation took 1243 s in the run of commit ``1ced424`` on 2026-12-19, with the
same trial counts within 0.2 a point. To tell the deck's cost from the machine's, the tt
D-rising deck (64 points) was run side by side on one worker each, built from commit ``692572b``
and from this commit (``ot-setuphold characterize --only
sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D/rise -j 1``): 489.9 s for 2511 trials before and 497.0 s
for 2510 trials after, 0.195 and 0.198 s a trial. The source corners as vectors and the stop check
after each trial cost about 1.5%, and the rest of the difference is the machine's.

With two contour points a branch, an earlier characterisation at tt took 56 trials a point and
about 10 minutes a deck (``ot-setuphold characterize --corners tt_025C_1v80``, run during
development with other jobs on the machine), against the architecture's estimate of two minutes
for an 8 by 8 table. Trials take about 0.17 to 0.2 s each rather than 0.04 s, because windows at
large slews hold ramps of 2.5 ns plus three ``t_ref`` at a 5 ps time step. The configuration
therefore sets one contour point a branch.

Liberty parser
--------------

``build/cmake/unit_tests --gtest_filter='LibertyKitRoundTrip.*'`` (also part of the unit tests),
run on commit ``0447d57``, read every Liberty file of sky130A (``libs.ref/*/lib``) and of
sky130_fd_sc_hdll (``nldm``, gzip, read through zlib) from ``$PDK_ROOT``, wrote each and read it
again.

.. list-table::
   :header-rows: 1

   * - folder
     - files
     - equal after the round trip
     - refused
     - refused by OpenSTA too
   * - sky130A sky130_fd_sc_hd
     - 18
     - 18
     - 0
     - 0
   * - sky130A sky130_fd_io and sky130_sram_macros
     - 637
     - 597
     - 40
     - 40
   * - sky130_fd_sc_hdll
     - 3
     - 3
     - 0
     - 0

The 40 refused files are 22 ``sky130_fd_io__top_sio_macro_*`` and 18
``sky130_fd_io__top_pwrdetv2_*``. In those read here (sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30
among them) the licence comment ends at line 17 and stray `` *`` lines follow it. Each file is
refused at line 18, by our reader ("unexpected character '*' before the
library group") and by OpenSTA 3.1.0 ("syntax error"). Before the reader took bus pins, unquoted
words with a digit, dot or dash, and a ``;`` missing at the end of a line, the same test built from commit
``692572b`` refused 107 of these files, and OpenSTA reads 67 of them. The whole test took 21.7 s.

``bash tests/bench/liberty_bench.sh`` times, as whole processes, our parse and write of the kit's
tt_025C_1v80 file (13 MB) against OpenSTA's ``read_liberty`` of it, as the median of three runs.
On a machine with a load average of about 4.8, three runs of the script gave 0.36, 0.43 and 0.54 s
for ours and 0.87, 0.75 and 0.96 s for OpenSTA.
