#!/usr/bin/env bash
# A test group whose label matches no test must fail.
set -uo pipefail
cd "$(dirname "$0")/../.."
output=$(bash scripts/test_group.sh no_such_label 2>&1)
status=$?
if [ $status -eq 0 ]; then
    echo "FAIL: a group with no test exited 0"
    echo "$output"
    exit 1
fi
if ! grep -q "No tests were found" <<<"$output"; then
    echo "FAIL: the group failed for another reason (exit $status)"
    echo "$output"
    exit 1
fi
echo "pass: a group with no test fails (exit $status)"
