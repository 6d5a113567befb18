#!/usr/bin/env bash
# PENDING: fails when a row holds an accuracy figure that signoff judges (kit median, delays and slews),
# since such a miss leaves its part out of the library and is never an open item
set -euo pipefail

pending=$1
[ -f "$pending" ] || { echo "accuracy-rows.sh: $pending is missing" >&2; exit 2; }
if grep -nE '^[^#[:space:]]+:(reference|arcs)([:[:space:]]|$)' "$pending"; then
    echo "accuracy-rows.sh: $pending holds an accuracy row of signoff's" >&2
    exit 1
fi
