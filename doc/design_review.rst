Design review table
===================

This is the project's table of the design review of the plan. Each row names the fault found, its
severity, the fix that the design took, and the test or run that covers it here. A row whose part
is not built yet says so, and its part stands on ``signoff/pending``.

The first table holds the thirteen rows of the first review and the second the five rows of its
second round (the plan after the first cell). The third holds the cases of a second review of the
plan, which were found by reading it, and the fourth the findings of the review of the first
cell (a clean-clone CI run, a probe of every gate with small faults, a run of the method at
random off-grid slews, the kit's other Liberty files read with our reader, and a simulation study
of the CLK pin's load). Each is marked with what was done. The fifth holds the third round of the
design review (the plan after four cells, rows 19 to 29), and the sixth the rows found after the
full library (H1 to H3).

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
     - CI step ``extract`` (``signoff extract signoff/library.toml``, every built cell), and
       signoff's ``reference`` check at tt in CI (``signoff run signoff/setuphold.toml``) and in
       the main job for every built cell (``signoff run signoff/library.toml``).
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
     - The three judging rules are unit-tested on PWL stand-ins (``Judge.*``), the latch's two
       rules just past each limit (``Judge.LatchDelayJustInsideAndJustPastThePushout``,
       ``Judge.LatchExcursionJustInsideAndJustPastTheGlitch``,
       ``Judge.LatchPassesOnlyWhenBothRulesPass``), and its reference trial on a stand-in latch
       (``StandInLatch.ReferenceTrialIsTheOpenDelayAndTheEndsAreKnown``). dlxtn_1 is
       characterised at every corner in CI. The output-holds race takes its ``t_ref`` from the
       switch of a lost race, so its trials see the output after the clock (stand-in cases
       ``OutputHolds.TrialSeesTheOutputAfterTheClock``, a listed miss until then, and
       ``OutputHolds.SearchFindsBothEndsJustShortOfTheFlip``). edfxtp_1's DE-falling races are
       judged by it in the main job, and the simulation test
       ``OutputHoldsDeck.EndsHoldAndTwoStepsShortFail`` compares both ends of DE/fall/D1_IQ0 at
       tt with a hand-written deck: each end holds and two resolution steps short flips. With DE
       falling by a real edge 8 ns before the clock the written hold holds
       (``OutputHoldsDeck.HoldEndHoldsWhenDEFellLongBefore``), which failed while the search took
       an ample setup from the operating point; every ample setup is now a real edge after a
       storing clock edge (method document, section "Races", and row H1 below). Both hand-written
       decks time that history as the search deck does.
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
       t_ref plus the ramps, ``--only`` re-runs one part, and CI prints step times. Ample trials
       no longer start at the new level: each trial has a clocked history (row H1).
     - CI log with step times (``.ci/run``). The run recorded in the results document (section
       CI run) took 2335 s in all, 1572 s of it characterisation of two cells at three corners.
   * - 7
     - A 5 by 5 grid can't meet the off-grid bound.
     - high
     - Dense starting axes (0.01 to 1.5 ns, 8 points) refined by a study.
     - ``verify offgrid`` in CI on the committed axes, at seven held-out points a table: one third
       into the first interval of each axis alone and of both, into an interior interval likewise,
       and into the last interval of both (row 19). The refinement study's runs on dfxtp_4 and
       dlxtn_1 at ff, tt and ss at the cap of 12 set the committed axes (results document, section
       Refinement study), and the study's own rule and cap are unit-tested on stand-in surfaces
       (``GridStudy.*``). sdfxtp_2 and edfxtp_1 use dfxtp_4's studied axes of each corner until
       their own study runs, and ``verify offgrid`` in the main job checks their tables at the
       same seven points, taking the worse of a pin's side states.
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
     - Simulation test ``LatchEdge.GateNRisingStoresAndFallingOpens`` on the extracted dlxtn_1
       at tt, and dlxtn_1's ``setup_rising`` and ``hold_rising`` tables against GATE_N in every
       written library.
   * - 13
     - The kit's ff and ss tables were not made with ``combined`` models, so those corners would
       miss the 10% kit median for a reason outside the characteriser.
     - high
     - ff and ss are ``unlike_kit`` in the lock; ``verify kit`` holds them to 20% for delays and
       slews and 25% for constraints.
     - ``verify kit`` at ff and ss in CI, signoff ``reference`` at tt.

Second round: the plan after the first cell
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 14
     - ``verify kit`` failing on every kit table without a counterpart would fail on the kit's
       ``min_pulse_width`` tables, which this release does not write.
     - high
     - The missing-table rule covers the timing types that this release writes; the kit's
       ``min_pulse_width``, ``recovery`` and ``removal`` tables are printed as not compared and
       stand on the pending list.
     - Unit tests ``VerifyKit.MissingKitTableOfAWrittenTypeFails`` and
       ``VerifyKit.MissingKitTableOfTheNextReleaseIsNamedAndPasses``, and ``verify kit`` in CI.
   * - 15
     - A conventional pair replayed jointly fails, a latch hold has no push-out, and
       output-holds races have none either.
     - high
     - Each end is replayed with the other skew ample and judged by its search's bound quantity.
     - ``verify replay`` in CI on dfxtp_4 (four push-out-bound ends a table) and dlxtn_1 (setups
       push-out bound, holds excursion bound and replayed on both sides). Unit tests
       ``Races.EachEndIsBoundByItsOutcomesQuantity``,
       ``StandIn.ExcursionReplayJustInsideAndJustPastEachLimit`` (flip 0.4 ps and 0.6 ps past the
       written value on each side) and ``Replay.*``. A table of two side states replays each:
       every state must be safe at the written value and the state that set it must meet the
       criterion, or fail past it (``Replay.SideStatesEachSafeAndOneAtTheCriterion``,
       ``Replay.SideStatesEachPassAtTheValueAndOneFailsPast``, and ``verify replay`` on sdfxtp_2
       and edfxtp_1 in the main job, whose DE-falling ends are excursion bound). The knee pair's
       joint replay comes with the jointly safe library (pending row
       ``ot-setuphold:use:jointly_safe_library``).
   * - 16
     - With two cells in the CI sample, failing ``characterize`` for any configured cell left out
       would fail CI for the four cells it does not run.
     - medium
     - The rule covers the cells selected for the run.
     - Unit tests ``LeftOut.SelectedFailedCellNotListedFails``,
       ``LeftOut.SelectedFailedCellListedPassesWithItsLine`` and
       ``LeftOut.UnselectedFailedCellDoesNotFail``. CI selects its sample and names dfrtp_1 and
       dfsbp_1 as not selected; the main job (``scripts/run.sh --all``) selects every cell.
   * - 17
     - At ff and ss the kit's clkbuf_2 tables carry the model mismatch, so a 5% bound on the
       driver stage fails whatever our capacitance is.
     - high
     - The written capacitance is bounded at every corner by ideal capacitors in ngspice; the
       timed path stays at tt, the path within 10% and each stage reported.
     - ``WrittenCapacitance.WithinDriverEquivalentsAtEveryCorner`` (output test, every input of
       every written cell at ff, tt and ss against a kit clkbuf_2 in ngspice; on the main job's
       library it covers RESET_B and SET_B at ff and tt, the corners whose library holds them) and
       ``tests/output/timed_path.sh`` at tt (path gated at 10%, stages reported).
   * - 18
     - The budget did not close with contour bisections at five points and 8 by 8 axes.
     - medium
     - The refinement study starts from the kit's three points and runs on the CI cells first;
       CI keeps 10 minutes of its hour free.
     - CI step times (``.ci/run``, recorded in the results document), the trials a point per
       search before and after the contour points and the tighter seeds, and the refinement
       study's runs. The committed axes of the CI cells come from the study at the plan's cap of
       12 points, each corner its own, and CI pays for them by the savings of rows 25 and 28.

Cases from a second review of the plan
--------------------------------------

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
       CLK pins in ngspice and compares the path delay with OpenSTA's. The written capacitance is
       checked against a kit driver in ngspice at every corner (row R16 of the review of the
       first cell, which replaced the first, small-signal second simulation).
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

Review of the first cell
------------------------

The findings below come from a clean-clone CI run, a probe of every gate with small faults on
commit ``692572b``, a run of the method at random off-grid slews, a read of the machine's other
Liberty files with our reader, and a simulation study of the CLK pin's load. Each was repaired
with tests that pass after the repair. Where a repair's tests could be built against the code
before it, they were run there, and the tests of the finding itself failed (cases that the old code
already handled, such as pending names that its rule caught, passed). Tests that call functions
added by a repair (those of R9, and some of R10 and R16) could not be run that way; for R9 the old
code's left-out rule was read instead.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - #
     - finding
     - fix
     - covering test
   * - R1
     - ``pending check`` counted rows of our own accuracy checks (``ot-setuphold:check:replay``,
       ``...:check:kit``, ``...:check:written_capacitance``) and signoff's ``spec``, ``logic``,
       ``rebuilt`` and ``record`` as no accuracy check.
     - A row is an accuracy check by its check part (signoff's accuracy checks, ``check``,
       ``verify``, ``accuracy``) or by an accuracy name anywhere in its key (offgrid, replay,
       kit, median, unseen, timed path, capacitance).
     - ``PendingAccuracy.RowFails/*`` (one case a name), ``Pending.CellsArcsUsesCornersAndFaultsPass``.
   * - R2
     - ``scripts/test.sh unit`` passed when ctest found no test.
     - Every group runs through ``scripts/test_group.sh`` with ``--no-tests=error``.
     - ctest ``test_group.empty`` (a group with a label that matches nothing must fail).
   * - R3
     - ``verify kit`` walked only our tables: a kit table with no counterpart was never reported,
       and a scalar table of ours added no entries and no problem.
     - The kit's timing groups of each compared cell are walked too. A missing table of a
       written timing type fails; the kit's ``min_pulse_width``, ``recovery`` and ``removal``
       tables are printed as not compared and must stand on the pending list; any other kit
       timing type, and a table of ours with no entries or other dimensions, fail.
     - ``VerifyKit.MissingKitTableOfAWrittenTypeFails``, ``.MissingDelayTableFails``,
       ``.MissingKitTableOfTheNextReleaseIsNamedAndPasses``, ``.KitTableOfAnUnlistedTypeFails``,
       ``.ScalarTableOfOursFails``, ``.TableMissingFromKitIsAProblem``,
       ``.CommandFailsWithoutItsPendingList``.
   * - R4
     - ``verify kit`` read a one-dimensional table as ``values[i][j]`` over ``index_1`` and
       crashed comparing one with itself.
     - One-dimensional entries are read from the single row over ``index_1``.
     - ``VerifyKit.OneDimensionalTableAgainstItself``, ``.OneDimensionalTableAgainstAnother``
       (errors worked out in closed form off the grid), ``.OneDimensionalAgainstTwoDimensionalIsAProblem``.
   * - R5
     - ``verify kit`` gated medians only over all delays and slews and over all constraints.
     - Medians are printed and gated per corner and arc class (delay, slew, each constraint
       ``timing_type``), with the totals still gated; a class with no entries fails.
     - ``VerifyKit.MedianAtEachBound`` (just past and just under 20% and 25%),
       ``.FailingClassFailsInEitherOrder``, ``.OtherCornersArePrintedNotGated``,
       ``.ClassWithNoEntriesFails``, ``.InterpolatesTheKitOffGridInItsLastIntervals``, and
       ``verify kit`` in CI.
   * - R6
     - ``verify replay`` simulated (0.5, 0.5) ns, where a transposed table reads the same value.
     - The replayed point is the one nearest the middle whose two slews differ; a grid with no
       such point fails. The planted push-out fault re-runs that point of dfxtp_4 at tt, asked of
       the tool on the committed axes (row 29).
     - ``Replay.*`` (configured grids, 8 by 8 with equal and unequal axes, 4 by 4, 3 by 3, 2 by
       2, 1 by 2, and 1 by 1, which fails).
   * - R7
     - A swap of rise and fall pin capacitance passed every test.
     - A stand-in pin (a reverse-biased junction) whose edges differ by 35%, and the output test
       compares ``rise_capacitance`` and ``fall_capacitance`` each on its own.
     - ``Pincap.UnequalEdgesLandInTheirOwnAttributes``,
       ``Library.RiseAndFallCapacitanceUnderTheirOwnNames``, and the output test. A swap applied
       to a scratch copy in the deck template, the library writer and the stored results each
       failed one of these. A swap confined to D is not caught by the output test at tt and ss,
       where D's two edges differ by 1 to 3%.
   * - R8
     - A name in ``verify.kit_corners`` that is not a configured corner was accepted and dropped
       that corner out of the gate.
     - Loading the configuration fails on it.
     - ``Config.UnknownKitCornerFails``.
   * - R9
     - ``characterize`` exited 0 with a selected cell left out, as long as another cell was
       written.
     - It fails when a selected cell or corner is left out of a written library, unless the
       configuration's pending list (``files.pending``) names it with its measured error or
       reason; an unselected cell does not fail it. A corner that gets no library loses its
       earlier file.
     - ``LeftOut.*``, ``Config.PendingListIsTakenRelativeToTheFile``,
       ``Config.MissingPendingListFails``.
   * - R10
     - In an off-grid run of dfxtp_4's D-rising race at tt (clock 0.0772, 0.6908 and 1.2023 ns;
       data 0.113, 0.6003 and 1.4976 ns) two trials at (0.0772, 0.6003) ns stopped with
       "Timestep too small" at their end time. The search judged their partial vectors and the
       runner voided the whole deck. The source corners reached ``alter`` through ``$&`` at six
       digits, so corners and end time shared a 10 fs grid, and 5 ps steps met the end time
       113 ulps short, between ngspice's end test and its smallest step.
     - The corners go to ``alter`` as vectors at full precision. A stopped trial (``sim_status``
       set, or a last time point more than 0.1 ps short of its end) fails its own point with its
       time and ngspice's reason; the runner lets an abort through only when the deck's
       ``abort@`` line accounts for it, and any other error still fails the deck.
     - ``OffgridAbort.ReviewGridRunsClean`` (simulation test, the whole 3 by 3 grid),
       ``StandIn.AbortedTrialFailsOnlyItsPoint``,
       ``SourceCorners.ReviewTrialStopsOnlyWithSixDigitCorners``,
       ``AbortCheck.JustInsideAndJustPastTheSlack``, ``SearchDeck.SourceCornersAreVectors``,
       ``ReadSearch.AbortedPointFailsWithItsTimeAndReasonAndTheOtherStands``,
       ``ReadSearch.AbortThatNoPointAccountsForFailsTheRun``,
       ``ReadSearch.GarbledAbortLinesFailThePoint``,
       ``ReadReplay.AbortedTrialFailsWithItsTimeAndReason``, ``ParseOutput.AccountedAbortPassesWithItsReason``,
       ``ParseOutput.AbortThatNoPointAccountsForFails``, ``ParseOutput.GarbledAbortLinesFail``.
   * - R11
     - The reader refused bus and bundle pins with bracketed names (every SRAM macro).
     - A word token with ``[N]``, ``[N:M]`` and ``<N>`` subscripts, written back without quotes.
     - ``LibertyConstructs.BusAndBundlePins``, ``.GarbledBusPinFails``,
       ``LibertyKitRoundTrip.Sky130aOtherLibraries``.
   * - R12
     - The reader refused unquoted words that begin with a digit or hold a dot or a dash
       (``0_1k``, ``1.0.0``, ``deep_sleep_lfclk_max_-40``).
     - The same word token, kept as written.
     - ``LibertyConstructs.UnquotedWords``, ``.GarbledUnquotedWordFails``.
   * - R13
     - The reader refused a ``;`` missing at the end of a line.
     - Taken when the next token is on a later line, ``}`` or the end of the file; still refused
       within one line.
     - ``LibertyConstructs.MissingSemicolonAtTheEndOfALine``,
       ``.MissingSemicolonWithinALineFails``.
   * - R14
     - A number outside the range of a double was read but could not be written back.
     - Kept as text and written as written; a table that needs it as a number fails with a
       reason.
     - ``LibertyConstructs.NumbersOutsideTheRangeOfADouble``, ``.GarbledHugeNumberFails``.
   * - R15
     - The gzipped Liberty files of sky130_fd_sc_hdll could not be read, and no test read the
       kit's other Liberty files.
     - ``parse_file`` reads plain and gzip files through zlib. A round-trip test reads every
       Liberty file of sky130A (``libs.ref/*/lib``) and sky130_fd_sc_hdll from ``$PDK_ROOT``;
       a file we refuse must be refused by OpenSTA too.
     - ``LibertyConstructs.GzipFileReadsAsItsPlainText``, ``.TruncatedGzipFileFails``,
       ``LibertyKitRoundTrip.Sky130FdScHd``, ``.Sky130aOtherLibraries``, ``.Sky130FdScHdll``.
   * - R16
     - Pins were written as the charge over the whole swing (CLK 2.04 fF at tt), which includes
       Miller charge that arrives after the pin's 50% point, so every pin came out 6 to 17% above
       the kit. The small-signal second simulation integrated the same C(V) and agreed with it
       (-0.06%).
     - Each edge is the charge drawn up to the input threshold under a 100 ps ramp, over that
       share of the swing, and ``capacitance`` is the mean of the two. The second simulation is
       a kit clkbuf_2 driving eight copies of the pin at every corner; the written value must
       lie between the ideal capacitors that give the same 50% delay and the same slew, or
       within 5% of the nearer. The timed path is gated on the whole path at 10% and reports
       each stage.
     - ``WrittenCapacitance.WithinDriverEquivalentsAtEveryCorner`` (8 of 12 edges failed on the
       previous library, all 12 pass), ``PincapLoad.IdealPinGivesItsOwnValue``,
       ``PincapLoad.BoundBetweenOrWithinFivePercent``, ``PincapLoad.NoBracketFails``,
       ``PincapLoad.ParseErrorsFail``, ``Pincap.StandInCapacitorUpToTheMidpoint``,
       ``timed_path.cases`` and ``output.timed_path``.
   * - R17
     - ``verify kit`` never read the tables' template variables and took our ``index_1`` to be the
       kit's. A library whose template declared the variables in the other order was compared
       transposed: the same data showed up to 50% error, and values left in the wrong order were
       misreported.
     - Each table's axes are read from its template's variables, in ours and in the kit's, and
       the kit's table is interpolated at the same physical point. A missing template, a missing
       variable for a dimension, or other variables than the kit's fail the run.
     - ``VerifyKit.TransposedTemplateWithTransposedValuesMatchesTheKit``,
       ``.TransposedTemplateWithValuesInTheKitsOrderMisses``, ``.MissingTemplateFails``,
       ``.TemplateWithoutVariablesFails``, ``.VariablesOtherThanTheKitsFail``,
       ``.TemplateIndexesServeATableWithoutItsOwn``, ``.KitAgainstItselfReadsEveryTemplate``.
   * - R18
     - Our library named a template by its shape and by whether ``variable_1`` was
       ``related_pin_transition``, so two tables of one shape with other axes would have shared
       one template, and one of them would have been declared wrong.
     - A template is named by its variables in their order and by its shape; a variable that we
       do not write fails.
     - ``Library.TablesOfOneShapeWithOtherAxesGetTheirOwnTemplates``,
       ``Library.TableVariableThatWeDoNotWriteFails``.

Third round: the plan after four cells
--------------------------------------

These rows come from a clean-clone CI run, a probe of every own gate, a random draw of off-grid
slews and a study of the trial's cost on the four built cells. Every row is built but row 27,
which comes with the corner SDF.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 19
     - No held-out point of ``verify offgrid`` lies in the first interval, where the tables bend
       most, so the gate passed at 0.78 of its bound while the study's middles missed it there.
     - high
     - The fixed list covers the first interval of each axis alone and both together, an interior
       interval likewise, and the last interval of both.
     - ``Offgrid.PointsSitOneThirdIntoTheirIntervals`` (seven points a table),
       ``Offgrid.FirstIntervalOfUnequalAxes``, ``Offgrid.InteriorIntervalIsNeverTheFirst``,
       ``Offgrid.ShortAxisFails``, and ``verify offgrid`` in CI on the study's axes (results
       document, section Constraints off the grid, with the interval of each table's worst error).
   * - 20
     - ``pending check`` finds accuracy rows by a list of words, so the ``study:`` rows and
       made-up keys stand with CI green.
     - high
     - The list's project keys name a part; every other key is an accuracy check.
     - ``Pending.EachPartPasses`` (one row of each part), ``PendingNoPart.*`` (signoff's accuracy
       checks, our own checks by any name, keys that borrow a part's word, an unknown part, corner,
       cell, arc, fault or miss name), ``Pending.EveryStudyRowIsAnAccuracyCheck`` (the ten
       ``study:`` rows that the list held), and ``pending check`` in CI.
   * - 21
     - ``verify kit`` pools every cell into one median a class, so one cell far from the kit goes
       unseen (dfrtp_1 alone 23.06% in the ff slew class, which passes pooled at 17.00%).
     - high
     - The gate stays the pooled class; each cell's own class median is printed beside it, and a
       cell over the bound is named with its figure and measured cause.
     - ``VerifyKit.EachCellsOwnMedianIsShownAndAFarCellNamedInBothOrders``,
       ``VerifyKit.CellJustOverAndJustUnderItsClassBound``,
       ``VerifyKit.ClassOfOneTableGivesTheCellItsTablesMedian``,
       ``VerifyKit.ComparisonKeepsEachCellsEntries``, and ``verify kit`` in CI and in the main
       job (results document, section Kit median error).
   * - 22
     - No test calls the comparison that decides ``verify offgrid``'s verdict.
     - medium
     - The comparison is a function of the written tables, the held-out points and the simulated
       ends, and the tables must lie on the configured axes.
     - ``OffgridVerdict.*`` (just under and over the bound on setup and on hold, two points in
       both orders, a failed point, a missing hold table, axes that differ, a count that
       differs) and ``WrittenTables.ReadOnTheConfiguredAxesAndRefusedOnOthers``, which
       ``verify replay`` reads through as well.
   * - 23
     - A suite whose name starts with "Miss" fell under the non-gating ``miss`` label, and a bare
       ``cell:CELL`` row excused a configured cell at every corner.
     - medium
     - The ``miss`` label holds exactly the cases that the list's ``miss:SUITE.NAME`` rows name,
       and a configured cell is excused only by ``cell:CELL/CORNER``.
     - ``ListedMisses.*`` (the pairing in both directions, a garbled name, and the real list
       against this build's ctest labels), ``Pending.BareRowOfAConfiguredCellFails``,
       ``Pending.CellRowWithItsCornerPasses``, ``Pending.BareRowOfACellNotConfiguredPasses`` and
       ``LeftOut.BareCellRowDoesNotExcuseAConfiguredCell``.
   * - 24
     - A knee seed extrapolated with a lever of 41 to 1 landed beyond eight doublings of its
       bracket, so three points of a draw failed.
     - medium
     - A seed's extrapolation is limited to the interval it spans, and a seeded bracket that
       can't be made is tried once from the cold bracket.
     - ``StandIn.SeedGoesNoFurtherThanTheIntervalItSpans`` (intervals that differ 41 to 1, on both
       axes and in both directions) and ``StandIn.SeededBracketOutOfReachRetriesFromTheColdBracket``
       (the retry, and a point that fails when the cold bracket fails too).
   * - 25
     - The study's axes at the cap of 12 need about an hour of characterisation for the CI cells.
     - high
     - The knee only at the contour points, ``t_ref`` once a clock slew, and the end searches'
       shorter window.
     - Trials a point by search before and after each saving on dfxtp_4's and dlxtn_1's D-rising
       tables at tt (results document, section Cost), ``StandIn.KneeAtEveryPointWhenTheScopeAsks``,
       ``StandInLatch.ReferenceAtEveryPoint``. A flop's ``t_ref`` now runs at every point, because
       its D edge after the storing edge has the point's data slew (``StandIn.FlopReferenceAtEveryPoint``),
       ``SearchDeck.OnlyASwitchingFlopCutsItsEndWindow``, and the simulation test
       ``EndWindow.EndsOfDfxtp4StayWithinTheResolution``.
   * - 26
     - signoff's ``NAME:liberty:CELL/CORNER/present`` rows name no part of the project's list.
     - high
     - They stand only beside the project's ``cell:CELL/CORNER`` row with its error.
     - ``Pending.SignoffRowBesideItsCellRowPasses``, and the cases ``signoff_unpaired`` and
       ``signoff_paired_other_corner`` of ``PendingNoPart.*``.
   * - 27
     - With dlxtn_1 out of one corner, the latch's SDF fault fails on a missing library, or the
       kit's tables go into one slot of our SDF.
     - high
     - The merger refuses an instance whose cell a corner's library leaves out, naming it.
     - Not built yet: it comes with the corner SDF (pending row ``ot-setuphold:use:corner_sdf``).
   * - 28
     - The refined axes give about 45 minutes of CI on a quiet machine, which a slower machine
       takes to 60.
     - high
     - CI must end within 45 minutes on a quiet machine, saving where both CI cells keep all
       three corners.
     - ``StandIn.EndWindowIsCutAndCappedByTheGeneralWindow`` (a criterion of 100 leaves every
       trial's window at the general one), ``ContourPoints.MiddleOnlyForCIAndAllFiveForTheMainJob``
       and ``StandIn.ContourAtTheMiddlePointAlone`` for CI's contour at the middle point alone, and
       the CI step times of two quiet runs (results document, section CI run).
   * - 29
     - The push-out fault re-runs the fixed point (3,4), which is not ``verify replay``'s point
       on the 12 by 11 axes.
     - medium
     - The fault's build asks the tool for replay's point on the committed axes.
     - ``characterize --only CELL/CORNER/PIN/EDGE/replay`` re-runs the point that ``verify
       replay`` chooses on the configured axes, and the fault's build uses it.
       ``PushoutFault.RebuildsReplaysPointOnTheCommittedAxes`` reads the fault from
       ``signoff/setuphold.toml`` and checks that its point is replay's on the committed axes, and
       ``Only.ReplayFormAsksForReplaysPoint`` checks the selection on a grid of its own.

Review after the full library
-----------------------------

Fresh ngspice runs of issues, against the committed samples, found the faults below. Our own
benches showed each first (simulation tests ``ClockedStart.*``), and the characterisation was then
mended at the cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - H1
     - Trials started from ``.ic``, inputs at race levels; tables were up to 25 ps optimistic.
     - high
     - A real clock edge stores the old value; inputs move by real edges after it.
     - ``ClockedStart.*``; the main job (results document).
   * - H2
     - edfxtp_1's DE history was optimistic: DE-falling hold by 12.6 ps (D ramped with DE's edge), DE-rising setup by 21 ps (D fell while DE was high).
     - high
     - Constrained pin's own history edge first, then side pins; each ends its lead before the race.
     - ``ClockedStart.EdfxtpDEFallingHoldWithDSettledBeforeDE``; ``ClockedStart.EdfxtpDERisingSetupWithDEHeldLowWhileDFalls``; ``StandIn.OwnHistoryEdgeFirstThenSidePinsEachALeadBeforeTheRace``.
   * - H3
     - Replay's push-out band (0.10 +- 0.01) was narrower than one search step where push-out rises steeply; two cells left ff for it.
     - medium
     - A push-out end must pass and fail one resolution step past.
     - ``ReplayResolved.*``; ``Replay.Pushout*``; ``StandIn.PushoutReplayJustInsideAndJustPastEachLimit``.
