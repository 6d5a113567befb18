#!/usr/bin/env bash
# RESULTS PREFIX PENDING COUNT: every FAIL line of RESULTS stands in PENDING as a row PREFIX:PATH,
# every such row still fails, and RESULTS holds COUNT results
set -euo pipefail

results=$1 prefix=$2 pending=$3 count=$4
[ -f "$results" ] && [ -f "$pending" ] || { echo "listed.sh: missing $results or $pending" >&2; exit 2; }

status=0
found=$(grep -cE '^(PASS|FAIL) ' "$results" || true)
if [ "$found" != "$count" ]; then
    echo "listed.sh: $results holds $found results, not $count"; status=1
fi
while read -r word path _; do
    path=${path%:}
    if [ "$word" = FAIL ] && ! grep -qE "^$prefix:$path[[:space:]]" "$pending"; then
        echo "listed.sh: $path fails and has no row $prefix:$path in $pending"; status=1
    fi
done < <(grep -E '^(PASS|FAIL) ' "$results")
while read -r key _; do
    path=${key#"$prefix":}
    if ! grep -qE "^FAIL $path:" "$results"; then
        echo "listed.sh: the row $key stands, but $path no longer fails; remove the row"; status=1
    fi
done < <(grep -E "^$prefix:" "$pending")
exit $status
