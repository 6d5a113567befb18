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

# ABC maps nothing without a gate of two inputs
single() {
    printf '  cell (%s) {\n    area : %s;\n    pin (A) { direction : input; }\n' "$1" "$2"
    printf '    pin (Y) { direction : output; function : "%s"; }\n  }\n' "$3"
}
{ echo 'library (nokit_mapping) {'; single inv 1 '!A'; single buf 1 A; echo '}'; } > "$work/one_input.lib"
{ echo 'library (nokit_mapping) {'; single inv 1 '!A'; single buf 1 A
  printf '  cell (nand) {\n    area : 1.5;\n    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n'
  printf '    pin (Y) { direction : output; function : "!(A&B)"; }\n  }\n}\n'; } > "$work/two_input.lib"
expect pass bash "$root/yosys/map.sh" "$work/two_input.lib"
expect fail bash "$root/yosys/map.sh" "$work/one_input.lib"
expect fail bash "$root/yosys/map.sh" "$work/two_input.lib" "$work/one_input.lib"

# with no ecmis:yosys row, every library must map
printf 'ecmis:checks:x  not built yet\n' > "$work/no_rows"
printf 'PASS a.lib: 32 cells\nPASS b.lib: 32 cells\n' > "$work/mapped"
expect pass bash "$root/scripts/listed.sh" "$work/mapped" ecmis:yosys "$work/no_rows" 2
printf 'PASS a.lib: 32 cells\nFAIL b.lib: yosys stopped\n' > "$work/one_failed"
expect fail bash "$root/scripts/listed.sh" "$work/one_failed" ecmis:yosys "$work/no_rows" 2

printf 'ecmis:checks:x  not built yet\n# sky130:arcs:y  a comment\n' > "$work/clean_pending"
expect pass bash "$root/scripts/accuracy-rows.sh" "$work/clean_pending"
printf 'sky130:reference:tt_025C/extracted  a miss\n' > "$work/reference_pending"
expect fail bash "$root/scripts/accuracy-rows.sh" "$work/reference_pending"
printf 'sg13g2:arcs  a miss\n' > "$work/arcs_pending"
expect fail bash "$root/scripts/accuracy-rows.sh" "$work/arcs_pending"
expect fail bash "$root/scripts/accuracy-rows.sh" "$work/nokit_pending"

echo "$((18 - failures)) passed, $failures failed"
[ $failures -eq 0 ]
