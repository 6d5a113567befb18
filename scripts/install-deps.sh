#!/usr/bin/env bash
# installs the Debian packages that the build and the tests use, where missing
set -euo pipefail

packages=(cmake g++ make git ccache libeigen3-dev libtomlplusplus-dev nlohmann-json3-dev libssl-dev libgtest-dev coreutils)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${missing[@]}"
fi

for tool in ngspice magic netgen sta yosys signoff; do
    command -v "$tool" >/dev/null || { echo "install-deps: $tool is not on PATH; it comes with the machine image" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT" ] || { echo "install-deps: PDK_ROOT is not set or missing" >&2; exit 1; }
