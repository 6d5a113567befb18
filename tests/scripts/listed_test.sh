#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
    local want=$1; shift
    "$@" > "$work/out" 2>&1
    local got=$?
    if [ "$want" = pass ] && [ $got -ne 0 ] || [ "$want" = fail ] && [ $got -eq 0 ]; then
        echo "wrong outcome ($got, wanted $want): $*"; cat "$work/out"; failures=$((failures + 1))
    fi
}

printf 'PASS a.lib: 3 cells\nFAIL b.lib: yosys stopped\n' > "$work/results"
printf 'ecmis:yosys:b.lib  listed with its reason\n' > "$work/pending"
expect pass bash "$root/scripts/listed.sh" "$work/results" ecmis:yosys "$work/pending" 2

printf 'PASS a.lib: 3 cells\nFAIL b.lib: yosys stopped\nFAIL c.lib: yosys stopped\n' > "$work/unlisted"
expect fail bash "$root/scripts/listed.sh" "$work/unlisted" ecmis:yosys "$work/pending" 3

printf 'PASS a.lib: 3 cells\nPASS b.lib: 3 cells\n' > "$work/healed"
expect fail bash "$root/scripts/listed.sh" "$work/healed" ecmis:yosys "$work/pending" 2

expect fail bash "$root/scripts/listed.sh" "$work/results" ecmis:yosys "$work/pending" 3
expect fail bash "$root/scripts/listed.sh" "$work/nokit_results" ecmis:yosys "$work/pending" 2
printf 'garbled\n' > "$work/garbled"
expect fail bash "$root/scripts/listed.sh" "$work/garbled" ecmis:yosys "$work/pending" 2

expect fail bash "$root/yosys/map.sh" "$work/nokit.lib"
printf 'library (x) {\n  cell (' > "$work/garbled.lib"
expect fail bash "$root/yosys/map.sh" "$work/garbled.lib"
expect fail bash "$root/yosys/map.sh"

printf 'ecmis:checks:x  not built yet\n# sky130:arcs:y  a comment\n' > "$work/clean_pending"
expect pass bash "$root/scripts/accuracy-rows.sh" "$work/clean_pending"
printf 'sky130:reference:tt_025C/extracted  a miss\n' > "$work/reference_pending"
expect fail bash "$root/scripts/accuracy-rows.sh" "$work/reference_pending"
printf 'sg13g2:arcs  a miss\n' > "$work/arcs_pending"
expect fail bash "$root/scripts/accuracy-rows.sh" "$work/arcs_pending"
expect fail bash "$root/scripts/accuracy-rows.sh" "$work/nokit_pending"

echo "$((13 - failures)) passed, $failures failed"
[ $failures -eq 0 ]
