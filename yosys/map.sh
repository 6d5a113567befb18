#!/usr/bin/env bash
# maps yosys/small.v with each Liberty file given; fails on a library that Yosys cannot read or map with
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
[ $# -gt 0 ] || { echo "map.sh: no Liberty file given" >&2; exit 2; }
command -v yosys >/dev/null || { echo "map.sh: yosys is not on PATH" >&2; exit 2; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

status=0
for lib in "$@"; do
    if [ ! -s "$lib" ]; then
        echo "FAIL $lib: missing or empty"; status=1; continue
    fi
    log="$work/$(basename "$lib").log"
    if ! TMPDIR=/tmp yosys -q -l "$log" -p "read_verilog $here/small.v; synth -top small -flatten; abc -liberty $lib; opt_clean; stat -liberty $lib; write_verilog -noattr $work/mapped.v" >/dev/null 2>&1; then
        reason=$(grep -m1 '^ERROR' "$log" || grep -m1 -iE 'error|failed' "$log" || tail -n1 "$log")
        echo "FAIL $lib: yosys stopped: $reason"; status=1; continue
    fi
    unmapped=$(grep -cE '^\s+\\?\$_' "$work/mapped.v" || true)
    cells=$(grep -cE '^\s+\\?[A-Za-z][A-Za-z0-9_]*\s+[_A-Za-z\\]' "$work/mapped.v" || true)
    if [ "$unmapped" != "0" ] || [ "$cells" = "0" ]; then
        echo "FAIL $lib: $unmapped internal gates left, $cells library cells"; status=1; continue
    fi
    echo "PASS $lib: $cells cells"
done
exit $status
