#!/usr/bin/env bash
# Install the Debian packages the build needs and build ot-setuphold.
set -euo pipefail
cd "$(dirname "$0")/.."

packages=(g++ cmake ninja-build bison flex libeigen3-dev libgtest-dev libtomlplusplus-dev
          libcli11-dev nlohmann-json3-dev libssl-dev zlib1g-dev pkg-config gnuplot-nox)
missing=()
for p in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing+=("$p")
done
if [ ${#missing[@]} -gt 0 ]; then
    SUDO=""
    [ "$(id -u)" -eq 0 ] || SUDO=sudo
    $SUDO apt-get update -q
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -q "${missing[@]}"
fi

cmake -S . -B build/cmake -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo
cmake --build build/cmake -j "$(nproc)"
