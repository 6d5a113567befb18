#!/usr/bin/env bash
# COMMIT: the arcs and pair tables published at that commit, for reports/published_before.txt. The fitted ones come
# from the commit's reports and kit files, the left-out ones from its signoff/pending; run it in the repository
set -euo pipefail

fail() { echo "published-before.sh: $*" >&2; exit 1; }

[ $# -eq 1 ] || { echo "usage: scripts/published-before.sh COMMIT" >&2; exit 2; }
commit=$1
full=$(git rev-parse --verify --quiet "$commit^{commit}") || fail "no commit $commit in $(pwd)"

at() { git show "$full:$1" 2>/dev/null || fail "$1 is missing at $commit"; }

# the arcs of one cell, INPUT-OUTPUT/rise and /fall for each input named in each output's function
cell_arcs() {
    awk -v cell="$2" '
        /^\[/ { inside = 0 }
        /^name = / { inside = ($3 == "\"" cell "\"") }
        inside && /^inputs = / { line = $0; gsub(/.*\[|\].*|[" ]/, "", line); count = split(line, inputs, ",") }
        inside && /^functions = / {
            line = $0; sub(/^functions = \{ */, "", line); sub(/ *\} *$/, "", line)
            functions = line
        }
        END {
            if (count == 0 || functions == "") exit 1
            outputs = split(functions, parts, /" *, */)
            for (o = 1; o <= outputs; ++o) {
                output = parts[o]; sub(/ *=.*/, "", output)
                function_text = parts[o]; sub(/^[^"]*"/, "", function_text); sub(/"$/, "", function_text)
                for (k = 1; k <= count; ++k)
                    if (function_text ~ ("(^|[^A-Za-z0-9_])" inputs[k] "($|[^A-Za-z0-9_])"))
                        printf "%s-%s/rise\n%s-%s/fall\n", inputs[k], output, inputs[k], output
            }
        }' <<< "$1"
}

# unique CELL NAME of the pending rows of the checks given, for one kit and corner, the cell in short
pending_names() {
    local pattern="^ecmis:($2):$3/$4/"
    grep -E "$pattern" <<< "$1" | awk '{ print $1 }' | sed -E "s#$pattern##; s#^$5##; s#/# #" | sort -u || true
}

# each CELL NAME left out must be one of those fitted
only_fitted() {
    local what=$1 left=$2 fitted=$3 cell item
    while read -r cell item; do
        [ -n "$cell" ] || continue
        grep -qxF "$cell $item" <<< "$fitted" || fail "signoff/pending leaves out the $what $item of $kit $corner $cell, which was not fitted"
    done <<< "$left"
}

# the figures of one report
corner_rows() {
    local kit=$1 corner=$2 report=$3 pending=$4
    local kit_file prefix cells cell found arcs tables counted names left_arcs left_tables
    kit_file=$(at "kits/$kit.toml")
    prefix=$(sed -nE 's/^cell_prefix = "(.*)"$/\1/p' <<< "$kit_file")
    [ -n "$prefix" ] || fail "kits/$kit.toml names no cell_prefix at $commit"

    grep -qx "Own checks of the fitted cells, $kit $corner" <<< "$report" || fail "reports/${kit}_$corner.txt has no own checks section"
    cells=$(sed -nE "s#^    build/checks/$kit/$corner/([^/]+)/unseen\.json \(.*#\1#p" <<< "$report")
    if [ -z "$cells" ] && ! grep -q "No cell is fitted at $corner" <<< "$report"; then
        fail "reports/${kit}_$corner.txt lists no unseen check and does not say that no cell is fitted"
    fi
    arcs=""
    for cell in $cells; do
        found=$(cell_arcs "$kit_file" "$cell") || fail "kits/$kit.toml holds no inputs and functions of $cell at $commit"
        arcs+=$(sed "s#^#$cell #" <<< "$found")$'\n'
    done
    arcs=$(grep . <<< "$arcs" || true)

    # the cost rules count two rows an arc, one of each coloring, so they count the arcs a second way
    if [ -n "$cells" ]; then
        counted=$(sed -nE 's/^  all arcs: +([0-9]+) rows.*/\1/p' <<< "$report")
        [ -n "$counted" ] || fail "reports/${kit}_$corner.txt has no cost rows of all arcs"
        [ "$counted" -eq $((2 * $(grep -c . <<< "$arcs"))) ] ||
            fail "$kit $corner: the kit file gives $(grep -c . <<< "$arcs") arcs of $(echo $cells), the cost rules $counted rows"
    fi

    grep -qE "^Pairs, .*, $kit $corner$" <<< "$report" || fail "reports/${kit}_$corner.txt has no pairs section"
    tables=$(sed -nE "s#^    build/pairs/$kit/$corner/[^ ]+\.model\.json \(([0-9]+) pair tables, .*#\1#p" <<< "$report" |
             awk '{ s += $1 } END { print s + 0 }')
    if [ "$tables" -eq 0 ] && ! grep -q "No pairs were run for $kit at $corner" <<< "$report"; then
        fail "reports/${kit}_$corner.txt lists no candidate skew model and does not say that no pairs were run"
    fi
    names=$(awk '/^Skew axis ends/ { inside = 1; next } inside && (!/^  [^ ]/ || /^  left out by the sweep/) { inside = 0 }
                 inside && !/^  cell / { print $1, $2 }' <<< "$report" | sort -u)
    [ "$(grep -c . <<< "$names" || true)" -eq "$tables" ] ||
        fail "${kit} $corner: the candidate models hold $tables pair tables, the axis ends table $(grep -c . <<< "$names" || true)"

    left_arcs=$(pending_names "$pending" "unseen|differences" "$kit" "$corner" "$prefix")
    left_tables=$(pending_names "$pending" "playback|pair_differences" "$kit" "$corner" "$prefix")
    only_fitted arc "$left_arcs" "$arcs"
    only_fitted "pair table" "$left_tables" "$names"

    local fitted_arcs left_arc_count left_table_count
    fitted_arcs=$(grep -c . <<< "$arcs" || true)
    left_arc_count=$(grep -c . <<< "$left_arcs" || true)
    left_table_count=$(grep -c . <<< "$left_tables" || true)
    echo "$kit $corner sensitivities $fitted_arcs $left_arc_count $((fitted_arcs - left_arc_count))"
    echo "$kit $corner skew_model $tables $left_table_count $((tables - left_table_count))"
}

pending=$(at signoff/pending)
rows=""
for file in $(git ls-tree --name-only "$full" reports/); do
    name=$(basename "$file" .txt)
    report=$(at "$file")
    [[ ${report%%$'\n'*} =~ ^Ecmis\ report,\ ([^ ]+)\ ([^ ]+)$ ]] || continue
    kit=${BASH_REMATCH[1]} corner=${BASH_REMATCH[2]}
    [ "$name" = "${kit}_$corner" ] || fail "$file holds the report of $kit $corner"
    rows+=$(corner_rows "$kit" "$corner" "$report" "$pending")$'\n'
done
[ -n "$rows" ] || fail "no report of a kit and corner under reports/ at $commit"

echo "# generated by scripts/published-before.sh $commit (commit $full): fitted from reports/KIT_CORNER.txt and kits/KIT.toml," \
     "left out by signoff/pending (unseen and differences for arcs, playback and pair_differences for pair tables)"
awk '{ fitted[$3] += $4; published[$3] += $6 }
     END { printf "# over every kit and corner: sensitivities %d of %d arcs published, skew model %d of %d pair tables\n",
                  published["sensitivities"], fitted["sensitivities"], published["skew_model"], fitted["skew_model"] }' <<< "$rows"
echo "# kit corner model fitted left_out published"
printf '%s' "$rows"
