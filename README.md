# ot-setuphold

On a fresh Debian machine with the tools listed below, these two commands set up and run the main
job on the default configuration (the CI sample), then run the tests:

```sh
bash scripts/run.sh
bash scripts/test.sh
```

`scripts/run.sh` installs the Debian packages, builds, extracts the cell netlists with
`signoff extract` and characterises the configuration's sample cells at all three corners into
`build/lib/CORNER.lib`. `scripts/test.sh` runs the unit tests and then the tests of the written
files, which fail when `build/lib/` has not been written.

ot-setuphold measures the interdependent setup and hold of the sky130_fd_sc_hd sequential cells
with ngspice 45, from cold-fast to hot-slow, and writes Liberty that OpenSTA and Yosys read. Every
number in a written file comes from our own ngspice runs on the C-only extraction of the kit's
layout, with the kit's `combined` device models.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/setuphold.toml`) and netlist extraction (`signoff extract`) |
| ngspice 45 | every simulation |
| OpenSTA (`sta`), Yosys | reading the written Liberty, timed-path checks |
| sky130A in `$PDK_ROOT` | device models, the kit's Liberty headers and LEF |
| Debian packages | g++, cmake, ninja-build, bison, flex, libeigen3-dev, libgtest-dev, libtomlplusplus-dev, libcli11-dev, nlohmann-json3-dev, libssl-dev, gnuplot-nox (installed by `scripts/setup.sh`) |

Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that
everything that failed stands on the pending list (`signoff/pending`), and nothing on that list
is signed off.

## Commands

| command | what it does |
|---|---|
| `ot-setuphold characterize -c config/sky130_fd_sc_hd.toml` | simulates the sample cells (`--cells all` for every configured cell) at every corner and writes `build/lib/CORNER.lib` |
| `ot-setuphold characterize --only CELL/CORNER/PART[/EDGE][/i,j]` | re-runs one part and takes the rest from the stored results |
| `ot-setuphold verify offgrid` | re-runs the method at fixed off-grid slews and compares with interpolation of the written tables |
| `ot-setuphold verify replay` | simulates the written pair at one point a table and measures the push-out |
| `ot-setuphold verify kit` | median error against the kit's tables at ff and ss |
| `ot-setuphold lib roundtrip IN OUT` | parses and writes a Liberty file |
| `ot-setuphold pending check signoff/pending` | fails when an accuracy check stands on the pending list |

Long runs print progress: decks done, decks in all, and decks taken from the cache.

## Files

| path | contents |
|---|---|
| `config/` | corners, cells and their functions, slew and load axes, criteria |
| `templates/` | SPICE deck templates |
| `src/` | the C++ sources (`liberty`, `spice`, `characterize`, `verify`) |
| `signoff/` | `setuphold.toml`, the locked `setuphold.limits.toml`, `pending` |
| `doc/` | method, results with the run that made each figure, `design_review.rst` |
