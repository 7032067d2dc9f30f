#!/usr/bin/env bash
# Set up, extract the netlists and characterise the configuration's sample cells at every corner.
# With --all: every configured cell, then the verify checks, the tests of the written files and
# the library's sign-off.
set -euo pipefail
cd "$(dirname "$0")/.."
bin=./build/cmake/ot-setuphold
config=config/sky130_fd_sc_hd.toml

all=false
if [ "${1:-}" = "--all" ]; then
    all=true
    shift
fi

bash scripts/setup.sh
signoff extract signoff/library.toml
if ! $all; then
    $bin characterize -c $config "$@"
    exit 0
fi

# the main job: each step runs and is reported, and any failure fails the job
failed=""
run() {
    local name=$1; shift
    local start=$SECONDS
    echo "=== $name"
    "$@" || failed="$failed $name"
    echo "=== $name: $((SECONDS - start)) s"
}
# the command and commit that wrote build/lib, for the samples (scripts/samples.sh)
commit=$(git rev-parse HEAD)
[ -z "$(git status --porcelain --untracked-files=no)" ] || commit="$commit with uncommitted changes"
run characterize $bin characterize -c $config --cells all "$@"
if [[ " $failed " != *" characterize "* ]]; then
    printf 'command: scripts/run.sh --all%s\ncommit: %s\n' "${*:+ $*}" "$commit" > build/lib/main_job.txt
fi
run verify-offgrid $bin verify offgrid -c $config --cells all "$@"
run verify-replay $bin verify replay -c $config --cells all "$@"
run verify-kit $bin verify kit -c $config --cells all
run output-tests bash scripts/test.sh output
run signoff signoff run signoff/library.toml
if [ -n "$failed" ]; then
    echo "main job FAILED:$failed"
    exit 1
fi
echo "main job passed"
