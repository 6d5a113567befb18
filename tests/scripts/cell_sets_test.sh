#!/usr/bin/env bash
# the cells that each signoff configuration lists are the cells that make builds, in both sets
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
failures=0 compared=0

declare -A prefix=([sky130]=sky130_fd_sc_hd__ [sg13g2]=sg13g2_)
for set in main sample; do
    listing=$(make -s --no-print-directory -C "$root" cells SET=$set) || { echo "make cells SET=$set failed"; exit 1; }
    while read -r kit corner rest; do
        built=$(echo "${rest%%fitted:*}" | tr ' ' '\n' | grep . | sort)
        name=$kit; [ "$corner" = tt_025C ] || name=${kit}_$corner
        file="$root/signoff/cells/$name.$set.toml"
        if ! grep -q "^include = \"signoff/cells/$name.\$set.toml\"" "$root/signoff/$name.toml"; then
            echo "signoff/$name.toml does not take its cells from signoff/cells/$name.\$set.toml"; failures=$((failures + 1))
        fi
        [ -f "$file" ] || { echo "$file is missing"; failures=$((failures + 1)); continue; }
        names=$(grep -oE '"[A-Za-z0-9_]+"' "$file" | tr -d '"')
        listed=$(echo "$names" | grep -v '_c21$' | sed "s/^${prefix[$kit]}//" | sort)
        both=$(echo "$names" | grep '_c21$' | sed "s/^${prefix[$kit]}//; s/_c21\$//" | sort)
        if [ -z "$built" ] || [ "$built" != "$listed" ] || [ "$built" != "$both" ]; then
            echo "$name ($set): make builds [$(echo $built)], $file lists [$(echo $listed)] and C21 of [$(echo $both)]"
            failures=$((failures + 1))
        fi
        compared=$((compared + 1))
    done <<< "$listing"
done

echo "$compared sets compared, $failures failed"
[ $compared -eq 8 ] && [ $failures -eq 0 ]
