# ot-setuphold

On a fresh Debian machine with the tools listed below, these two commands set up and run the main
job on the default configuration (the CI sample), then run the tests:

```sh
bash scripts/run.sh
bash scripts/test.sh
```

`scripts/run.sh` installs the Debian packages, builds, extracts the cell netlists with
`signoff extract` and characterises the configuration's sample cells (the CI sample, the flop
dfxtp_4 and the negative latch dlxtn_1) at all three corners into `build/lib/CORNER.lib`.
`bash scripts/run.sh --all` is the main job before a release: it characterises every configured
cell (dfxtp_4, dlxtn_1, the clear flop dfrtp_1, the preset flop dfsbp_1, the scan flop sdfxtp_2
and the enable flop edfxtp_1) at the three corners, runs `verify offgrid`, `verify replay` and
`verify kit` on all of them, and signs the library off with `signoff run signoff/library.toml`.
Its characterisation is a job of more than an hour: on an 8-core machine, with `-j 8` and every
constraint trial from its clocked history, it took 4,581 s from an empty cache (Results, section
"Main job"), so CI does not run it. `mkdir -p build && bash scripts/run.sh --all 2>&1 | tee build/main_job.log` keeps the log from which
`scripts/summarize_main_job.py` writes `doc/main_job.rst`; then `ot-setuphold report kit` draws the
histograms and `bash scripts/samples.sh` copies the three libraries into `samples/`.
A cell whose measured model misses at a corner is left out of that corner's library by `left_out`
in `config/cells.toml` and stands on `signoff/pending` with its error. The ff and tt libraries hold
all six cells. The ss library holds dfxtp_4, dlxtn_1 and sdfxtp_2: edfxtp_1 is out because middles of its
studied ss axes missed the off-grid bound, dfsbp_1 because its written SET_B rise and fall
capacitances lie in the opposite order to a kit driver's equivalents, and dfrtp_1 because without
dfsbp_1 its RESET_B to Q transition alone makes the ss clear and preset slew class 22.41% against
20%. `signoff run signoff/library.toml` therefore ends in `SIGNOFF OPEN`, which is not a sign-off.
`scripts/test.sh` runs the unit tests, then the simulation tests (which need the extracted
netlists), then the tests of the written files, which fail when `build/lib/` has not been
written, and last the listed misses (`bash scripts/test.sh miss`). A listed miss is a test case
that fails today and stands on `signoff/pending` as `ot-setuphold:miss:SUITE.NAME`, its exact
name. CMake reads those rows and puts exactly those cases under the ctest label `miss`, whose
results are printed and do not fail the run; every other case gates. CI (`.ci/run`) runs the same steps, then the `verify` commands and signoff.

ot-setuphold measures the interdependent setup and hold of the sky130_fd_sc_hd sequential cells
with ngspice 45, from cold-fast to hot-slow, and writes Liberty that OpenSTA and Yosys read. Every
number in a written file comes from our own ngspice runs on the C-only extraction of the kit's
layout, with the kit's `combined` device models. Every constraint trial starts from the state that
a clocked cell has: a real clock edge stores the old value (the latch closes once), and every
input that then changes level does so by a real edge before the race; no node is set by `.ic`
(method document, section "Races").

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/setuphold.toml`) and netlist extraction (`signoff extract`) |
| ngspice 45 | every simulation |
| OpenSTA (`sta`), Yosys | reading the written Liberty, the timed-path, max_transition and mapping checks |
| sky130A in `$PDK_ROOT` | device models, the kit's Liberty headers and LEF |
| Debian packages | g++, cmake, ninja-build, bison, flex, libeigen3-dev, libgtest-dev, libtomlplusplus-dev, libcli11-dev, nlohmann-json3-dev, libssl-dev, zlib1g-dev, pkg-config, gnuplot-nox (installed by `scripts/setup.sh`; every package the plan names is served by Debian 13 under these names) |

Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that
everything that failed stands on the pending list (`signoff/pending`), and nothing on that list
is signed off.

## Commands

| command | what it does |
|---|---|
| `ot-setuphold characterize -c config/sky130_fd_sc_hd.toml` | simulates the sample cells (`--cells all` for every configured cell) at every corner and writes `build/lib/CORNER.lib` |
| `ot-setuphold characterize --only CELL/CORNER/PIN[/EDGE][/i,j]` | re-runs one part (a constrained pin's races or one point of them, or an output's delay tables) and takes the rest from the stored results |
| `ot-setuphold characterize --contours middle` | traces the whole contour, and the knee that seeds it, at each table's middle point alone instead of all five contour points; CI's run uses it, because the conventional library writes neither |
| `ot-setuphold characterize --only CELL/CORNER/PIN/EDGE/replay` | re-runs the table point that `verify replay` simulates on the configured axes |
| `ot-setuphold characterize --only CELL/CORNER/PIN/capacitance` | re-runs one input's capacitance deck |
| `ot-setuphold study grid -c config/sky130_fd_sc_hd.toml --cells CELL --corners CORNER` | the refinement study of a cell's constraint axes: starts from 0.01, 0.5 and 1.5 ns, inserts each interval's middle where interpolation misses by more than half the off-grid bound, and prints the axes as `config/grids.toml` lines; its report goes to `build/study/` |
| `ot-setuphold verify offgrid` | searches the setup and hold ends again at fixed off-grid slews, each bisected about the written table's interpolated value, and compares them with that interpolation |
| `ot-setuphold verify replay` | simulates each written end at one point a table and judges it by the quantity that bound its search |
| `ot-setuphold verify kit` | median error against the kit's tables at ff and ss, per arc class pooled over the library, with each cell's own class median printed beside it |
| `ot-setuphold report kit -c config/sky130_fd_sc_hd.toml` | draws, with gnuplot, a histogram of the relative error against the kit per corner and arc class (clock to output delay, transition, clear and preset, latch D to Q, setup, hold) of the cells that each library holds, with the median and the bound marked, into `doc/figures/kit.CORNER.CLASS.svg`; its error lists go to `build/report/` |
| `bash scripts/samples.sh` | copies the main job's three libraries into `samples/`, each with a header comment naming the command and commit that wrote it |
| `python3 scripts/summarize_main_job.py LOG --command C --commit X` | prints the main job's kit median, worst off-grid error and replay figure of every table as reStructuredText (`doc/main_job.rst`) |
| `ot-setuphold lib roundtrip IN OUT` | parses a Liberty file (plain or gzip) and writes it |
| `ot-setuphold pending check signoff/pending` | fails on every row whose key names no part of the plan (an accuracy check), and on a row `ot-setuphold:cell:CELL` without a corner that names a configured cell |

Long runs print progress: table points done out of all, decks done, and decks taken from the
cache.

## Checks

| check | what it does | where |
|---|---|---|
| sign-off | OpenSTA and Yosys read every corner, fresh ngspice delays and slews within 5% or 2 ps, the tt kit medians, constraints roughly, and the planted faults | `signoff run signoff/setuphold.toml` (the CI sample), `signoff run signoff/library.toml` (every built cell, main job) |
| off-grid constraints | the setup and hold ends searched again at seven fixed slew pairs a table, one third into an interval (the first interval of each axis alone and of both, an interior interval likewise, and the last interval of both), each bisected from a bracket about the written table's interpolated value with no knee or contour, against bilinear interpolation of the written table, within min(5 ps, max(5%, 2 ps)); a table of several side states (sdfxtp_2's SCE, edfxtp_1's DE) re-runs each and compares the worse end; the written tables must lie on the configured axes | `ot-setuphold verify offgrid` |
| replay | the written setup and the written hold at the table point nearest the middle whose clock and data slews differ, each simulated by a second deck with the other skew ample; each end is judged by what its search resolves: a push-out-bound end (a flop's ends, the latch's setup) must meet the push-out criterion (0.10 of `t_ref`) at the written value and miss it one resolution step (0.25 ps) past it, on the side of less setup or less hold, and an excursion-bound end (the latch's hold, both ends of edfxtp_1's DE falling) must pass at the written value and fail two resolution steps (0.5 ps) past it; a table of several side states replays each, where every state must pass at the written value and the state that set it must fail past it; a written table whose `index_1` or `index_2` is not the configured axis fails, rather than being read by index | `ot-setuphold verify replay` |
| kit medians at ff and ss | median error against the kit's tables at our points, per corner and arc class (delay, slew, clear and preset delay, clear and preset slew, and each constraint `timing_type`) pooled over the library, 20% for delays and slews, 25% for constraints; a kit table of a type we write with no counterpart in ours fails; each cell's own class median is printed beside the pooled one, and a cell over the bound is named (shown, not gated); the kit writes sdfxtp_2's and edfxtp_1's constraints without a condition, so each of our conditioned tables is compared with the kit's table of the same pin, type and edge, and a line says so | `ot-setuphold verify kit` |
| timed path | at tt, a kit clock buffer driving eight dfxtp_4 CLK pins, ngspice against OpenSTA with our library: port to Q within 10% of the ngspice value (no floor), and each stage's error (port to CLK pin, CLK to Q, rise and fall) reported | `tests/output/timed_path.sh` |
| written capacitance | at every corner, a kit clkbuf_2 drives eight copies of each input in ngspice; each written `rise_capacitance` and `fall_capacitance` must lie between the ideal capacitors that give the same 50% delay and the same slew, or within 5% of the nearer; and where the delay-equivalent and slew-equivalent differences (rise - fall) agree in sign beyond their search resolution, the written difference must not lie on the other side of zero, so that rise and fall written swapped fail | `tests/output/test_written_capacitance.cpp` |
| mapping | Yosys maps a small design's registers onto our dfxtp_4, and a small design of negative-enable latches onto our dlxtn_1, with each written library, and proves each result equal; on a library of our writer it maps active-low reset and set registers onto dfrtp_1 and dfsbp_1 and proves them, and a clear written with the wrong sense fails the proof; it maps enable registers (high and low active) onto edfxtp_1 and proves them, and an enable written with the wrong sense fails the proof; Yosys 0.69 maps nothing onto the scan flop sdfxtp_2 | `tests/output/yosys_mapping.sh`, `tests/unit/test_async_mapping.cpp` |
| conditioned constraints | OpenSTA reads the `when` and `sdf_cond` of every conditioned setup and hold of sdfxtp_2 and edfxtp_1 from our writer with no warning, annotates each from an SDF `SETUPHOLD` with the same `COND`, and leaves a check with a wrong `COND` unannotated with its warning | `tests/unit/test_conditioned_sta.cpp` |
| clear_preset_var | OpenSTA reads dfsbp_1's `clear_preset_var1` and `clear_preset_var2` from our writer with no warning, and flags a value it does not take; OpenSTA 3.1.0 gives Tcl no way to read the values back | `tests/unit/test_clear_preset_sta.cpp` |
| max_transition | OpenSTA meets an input slew just under the written `max_transition` and flags one just over it, on the pins of dfxtp_4 and dlxtn_1 | `tests/output/max_transition.sh` |
| read back | every written library is parsed again and must equal the tree that was written | `ot-setuphold characterize` |
| Liberty round trip | every Liberty file of sky130A (`libs.ref/*/lib`) and sky130_fd_sc_hdll on the machine is read, written and read again to an equal tree; a file we refuse must be refused by OpenSTA too | `tests/unit/test_liberty_kit_roundtrip.cpp` |

The Liberty reader keeps every value as written, but not the comments: `ot-setuphold lib
roundtrip` and every library operation write the parsed tree in one fixed layout, so the output
equals the input as a tree, not as text.

The constraint axes of every cell (`config/grids.toml`) come from the refinement study at the
plan's cap of 12 points an axis, each corner its own, except sdfxtp_2 at ss, whose study was
stopped in its second round and which keeps dfxtp_4's studied ss axes there. The study of a cell
with side states (sdfxtp_2, edfxtp_1) also compares each table as written, the worse of its two
states. Only edfxtp_1 at ss ends with middles over the whole off-grid bound; `verify offgrid`
checks every table on its final axes. CI pays for the extra points with a cheaper search (the knee and the contour at
the middle point alone, a shorter window for a flop's end searches); the main job traces the
contour at all five contour points. The history before each trial made the constraint decks about
2.5 times longer (dfxtp_4's D-rising table at tt took 397 s against 142 s on one worker, by
`characterize --only sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D/rise --contours middle -j 1` at
commits `8cc29bc` and `5265dc6`, side by side beside other runs), so CI runs one ngspice process a core (`-j "$(nproc)"`), where it used two workers before.

The figures of the last full run are in `doc/results.rst`, each with the command that made it.
`doc/method.rst` describes the method, and `doc/design_review.rst` maps each row of the design
review to its test or run. Parts of the plan that are not built yet stand on `signoff/pending`.

## Files

| path | contents |
|---|---|
| `config/` | corners, cells and their functions, slew and load axes, criteria |
| `templates/` | SPICE deck templates |
| `sta/`, `synth/` | OpenSTA and Yosys scripts of the output checks |
| `tests/unit/`, `tests/sim/`, `tests/output/` | unit tests, simulation tests that need the extracted netlists, and tests of written files |
| `tests/cases/`, `tests/faults/` | inputs we write, and the planted faults with their build steps |
| `src/` | the C++ sources (`liberty`, `spice`, `characterize`, `verify`, `report`) |
| `samples/` | the main job's conventional Liberty files of the three corners, each with a header comment naming the command and commit that wrote it |
| `signoff/` | `setuphold.toml` (the CI sample), `library.toml` (every built cell, for the main job), the locked `setuphold.limits.toml`, `pending` |
| `doc/` | method, results with the run that made each figure, the main job's figures by table (`main_job.rst`, generated), the kit-error histograms (`figures/`, generated by `report kit`), the study reports (`study/`), `design_review.rst` |
