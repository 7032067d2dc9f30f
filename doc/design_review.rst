Design review table
===================

This is the project's table of the design review of the plan. Each row names the fault found, its
severity, the fix that the design took, and the test or run that covers it here. A row whose part
is not built yet says so, and its part stands on ``signoff/pending``.

The first table holds the thirteen rows of the first review. The second holds the cases of the
second review, which were found by reading the plan; each is marked with what was done.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - The kit's plain SPICE netlist has no junction areas or wiring capacitance, so dfxtp_4's
       clock-to-Q at tt is a third fast and no kit median can be met.
     - high
     - Characterise the C-only extraction of the kit layout (``signoff extract``); signoff
       re-simulates its own extraction (``parasitics = "c"``, 10% median bound).
     - CI step ``extract``, and signoff's ``reference`` check at tt in CI (``signoff run
       signoff/setuphold.toml``).
   * - 2
     - The knee pair can't meet the 25% kit median, and signoff's "disturbed 30% short" fails on it.
     - high
     - Two libraries from one contour: the conventional one writes the contour's ends and is held
       to the kit median; the jointly safe one writes the knee with ``models.differs``.
     - Conventional library: signoff ``goals`` (tt constraint median) in CI. The knee is searched
       at every point, and the simulation test ``KneeHandCheck.KneePassesAndOnePicosecondShortFails``
       checks one knee at tt with a deck written apart from the template. The knee library and
       ``knee.toml`` are not built yet (pending row ``ot-setuphold:use:jointly_safe_library``).
   * - 3
     - A four-point PWL data pulse shorter than one ramp has its times out of order; ngspice only
       warns and drives D to the rail.
     - high
     - The pulse is two single-ramp sources in series; any ngspice warning about a source fails
       the run.
     - Unit tests ``DataPulse.ShortPulseIsTheSumOfTwoRampsBelowTheRail`` (rendered pulse below one ramp) and
       ``ParseOutput.ErrorOrSourceWarningFails``, and the characterisation's point (0.5, 0.5) ns
       at tt, whose knee search runs data pulses shorter than one ramp.
   * - 4
     - dlxtn_1's Q follows D while open, and edfxtp_1's DE-falling race must hold Q, so one
       push-out rule fails both.
     - high
     - Each race states its outcome: flop push-out, latch D-to-Q push-out, or output holds
       (glitch bound).
     - The three judging rules are unit-tested on PWL stand-ins (``Judge.*``). The
       dlxtn_1 and edfxtp_1 points are not built yet (pending cell rows).
   * - 5
     - A posedge GATE_N IOPATH is read by OpenSTA with no warning and left unannotated.
     - high
     - The SDF merger sets IOPATH edges from timing_type; the OpenSTA check counts annotations.
     - Not built yet (pending rows ``ot-setuphold:use:corner_sdf``,
       ``ot-setuphold:fault:latch_posedge_iopath``).
   * - 6
     - The CI hour does not close with the first plan's numbers.
     - high
     - Ample trials start at the new level, windows are capped at the clock edge plus three
       t_ref plus the ramps, ``--only`` re-runs one part, and CI prints step times.
     - CI log with step times (``.ci/run``). The run recorded in the results document (section
       Cost) took 1643 s in all, 1243 s of it characterisation, with one contour point a branch.
   * - 7
     - A 5 by 5 grid can't meet the off-grid bound.
     - high
     - Dense starting axes (0.01 to 1.5 ns, 8 points) refined by a study.
     - ``verify offgrid`` gate in CI. The refinement study is not run yet (pending row
       ``ot-setuphold:grid:refinement_study``).
   * - 8
     - The kit's ss constraint axes reach 5 ns, and a table point there costs up to a minute.
     - high
     - Axes per corner in the configuration, 0.01 to 1.5 ns, with ``max_transition`` of 1.5 ns.
     - ``verify kit`` at ss in CI, and ``tests/output/max_transition.sh``: OpenSTA reads each
       written library, meets a 1.4 ns input slew on D and CLK and flags 1.6 ns as a violation
       against the written ``max_transition`` of 1.5 ns.
   * - 9
     - A contour bisection that inherits a 0.25 ps bracket gives zero steps, and a 1 ns bracket
       does not hold the kit's ss setups.
     - medium
     - Every bisection simulates both bracket ends and widens by at most eight doublings; a
       bracket that can't be made fails the point.
     - Unit tests ``StandIn.*`` (bracket missing on each side, answer at a bracket end,
       bracket out of reach).
   * - 10
     - OpenSTA's default analysis puts the max slot of a SETUPHOLD hold triple on hold checks.
     - medium
     - ``set_operating_conditions -analysis_type bc_wc`` before ``read_sdf``.
     - Not built yet (pending row ``ot-setuphold:use:sdf_in_opensta``).
   * - 11
     - ``report_clock_skew`` after ``read_sdf`` in one sta process crashes, and a clock with no
       cell shows no skew.
     - medium
     - Separate sta processes and an unequal buffered clock tree.
     - Not built yet (pending row ``ot-setuphold:use:sdf_in_opensta``).
   * - 12
     - dlxtn_1 stores on the rising edge of GATE_N, not the falling one.
     - low
     - setup_rising and hold_rising against GATE_N, and a simulation test of the storing edge.
     - Not built yet (pending row ``ot-setuphold:cell:sky130_fd_sc_hd__dlxtn_1``).
   * - 13
     - The kit's ff and ss tables were not made with ``combined`` models, so those corners would
       miss the 10% kit median for a reason outside the characteriser.
     - high
     - ff and ss are ``unlike_kit`` in the lock; ``verify kit`` holds them to 20% for delays and
       slews and 25% for constraints.
     - ``verify kit`` at ff and ss in CI, signoff ``reference`` at tt.

Second review
-------------

The second review's cases were read against the plan and, where a part exists, checked with the
shortest run that shows them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 48

   * - #
     - case
     - outcome
     - what covers it
   * - 1
     - A race's hold was filed under its leading edge, so the rise and fall holds were exchanged.
     - fixed
     - A race's hold is written under its return edge: the D-rising race fills setup
       ``rise_constraint`` and hold ``fall_constraint``, the D-falling race the reverse. Unit test
       ``ConstraintArcs.EachRaceLandsUnderItsEdges`` (four unequal values) and
       ``Offgrid.HoldIsNamedByItsReturnEdge``.
   * - 2
     - CI never ran the kit comparison at ff and ss.
     - fixed
     - ``.ci/run`` runs ``verify kit`` after characterisation and fails when a median misses its
       bound or can't be computed (unit tests ``VerifyKit.*``).
   * - 3
     - No check would notice a wrong pin capacitance.
     - fixed
     - The timed-path test (``tests/output/timed_path.sh``) simulates a kit buffer driving our
       CLK pins in ngspice and compares the path delay with OpenSTA's; the pin-capacitance
       bench is compared with a second, small-signal simulation in a unit test.
   * - 4
     - The sign-off configuration can't cover the cells that CI does not characterise.
     - not built yet
     - ``signoff/setuphold.toml`` names only the cells that CI builds. A full-library sign-off
       configuration run by the main job stands on the pending list
       (``ot-setuphold:use:full_library_signoff``).
   * - 5
     - ctest checked the written files before CI had written them.
     - fixed
     - ctest is split by label: ``unit`` runs before characterisation and ``output`` after it,
       reading ``build/lib/`` and failing when a file is missing. ``scripts/test.sh`` runs both.
