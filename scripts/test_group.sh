#!/usr/bin/env bash
# One group of ctest tests by label. No test under the label is a failure, so that a renamed
# label or an empty build can't pass.
set -euo pipefail
cd "$(dirname "$0")/.."
label=$1
shift
ctest --test-dir build/cmake -L "$label" --no-tests=error "$@"
