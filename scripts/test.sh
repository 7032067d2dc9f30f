#!/usr/bin/env bash
# Unit tests, then the simulation tests (which need build/extracted), then the tests of the
# written files (which need build/lib from a characterisation), then the listed misses. An
# argument runs one group: unit, sim, output or miss.
set -euo pipefail
cd "$(dirname "$0")/.."
group=${1:-all}
[ -x build/cmake/unit_tests ] || bash scripts/setup.sh
cmake --build build/cmake -j "$(nproc)"
if [ "$group" = all ] || [ "$group" = unit ]; then
    bash scripts/test_group.sh unit --output-on-failure -j 2
fi
if [ "$group" = all ] || [ "$group" = sim ]; then
    bash scripts/test_group.sh sim --output-on-failure -j "$(nproc)"
fi
if [ "$group" = all ] || [ "$group" = output ]; then
    bash scripts/test_group.sh output --verbose
fi
if [ "$group" = all ] || [ "$group" = miss ]; then
    # each listed miss stands on signoff/pending; its result is printed and does not fail the run
    if ! grep -q '^ot-setuphold:miss:' signoff/pending; then
        echo "listed misses: signoff/pending lists none"
    elif ctest --test-dir build/cmake -L miss --output-on-failure; then
        echo "listed misses: every one passed now; take its row off signoff/pending"
    else
        echo "listed misses: failing as recorded on signoff/pending"
    fi
fi
