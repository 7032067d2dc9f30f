#!/usr/bin/env bash
# Set up, extract the netlists and characterise the configuration's default cells at every corner.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
signoff extract signoff/setuphold.toml
./build/cmake/ot-setuphold characterize -c config/sky130_fd_sc_hd.toml "$@"
