#!/bin/sh
# Leaf cell across its drawable range
#
# Draw a cell at each line of sizes in a clean copy of the repository and run signoff's drc
# and lvs there. Usage: layout/corners.sh CELL SIZES_LIST WORK_FOLDER
#
# A bitcell4t line gives access_w access_l access_fingers latch_w latch_l, and the levels
# and edges come from design/sizes.tcl. A bitcell6t line gives pass_w pass_l pulldown_w
# pulldown_l pullup_w pullup_l.
set -eu

if [ $# -ne 3 ]; then
    echo "usage: layout/corners.sh CELL SIZES_LIST WORK_FOLDER" >&2
    exit 2
fi
if [ ! -r "$2" ]; then
    echo "corners: no sizes list $2" >&2
    exit 2
fi
cell=$1
list=$(realpath "$2")
work=$3
root=$(cd "$(dirname "$0")/.." && pwd)
case $cell in
    bitcell4t) columns=5 ;;
    bitcell6t) columns=6 ;;
    *) echo "corners: the cell is bitcell4t or bitcell6t, not $cell" >&2; exit 2 ;;
esac

# Copy the repository with the working tree's sources
rm -rf "$work"
mkdir -p "$work"
git clone -q "$root" "$work/main"
for path in bonsize cells layout benches design signoff Makefile; do
    rm -rf "$work/main/$path"
    cp -r "$root/$path" "$work/main/$path"
done
cd "$work/main"

# Keep the levels and edges of the 4T file for every line
cp design/sizes.tcl "$work/sizes_levels.tcl"
keys4t='access_w access_l access_fingers latch_w latch_l'

# Write a parameter file from one line of sizes
write_sizes() {
    if [ "$cell" = bitcell4t ]; then
        {
            echo "# bitcell4t sizes for layout/corners.sh"
            for key in $keys4t; do
                unit=um
                [ "$key" = access_fingers ] && unit=fingers
                printf 'param %-15s %9s %s\n' "$key" "$1" "$unit"
                shift
            done
            grep '^param' "$work/sizes_levels.tcl" | awk -v keys="$keys4t" \
                'BEGIN { split(keys, list, " "); for (i in list) skip[list[i]] = 1 } !($2 in skip)'
        } > design/sizes.tcl
    else
        printf 'param pass_w %s um\nparam pass_l %s um\nparam pulldown_w %s um\nparam pulldown_l %s um\nparam pullup_w %s um\nparam pullup_l %s um\n' \
            "$@" > design/sizes6t.tcl
    fi
}

# Draw and check each line, keeping the signoff logs of a failing one
number=0
grep -v '^#' "$list" | grep -v '^[[:space:]]*$' | while read -r line; do
    number=$((number + 1))
    set -- $line
    if [ $# -ne "$columns" ]; then
        echo "corners: $cell: $line did not build, it gives $# sizes, not $columns"
        continue
    fi
    write_sizes "$@"
    if ! make netlists layouts >build.log 2>&1; then
        echo "corners: $cell: $line did not build"
        cp build.log "$work/build_$number.log"
        continue
    fi
    verdict=$(signoff run signoff/sram4t.toml --only drc,lvs 2>&1 | grep -E '^(PASS|FAIL)' | awk '{print $2, $1}' | tr '\n' ' ')
    for check in drc lvs; do
        case $verdict in
            *"$check "*) ;;
            *) verdict="$verdict$check FAIL (no verdict) " ;;
        esac
    done
    echo "corners: $cell: $line: $verdict"
    case $verdict in
        *FAIL*) cp -r build/signoff/sram4t "$work/signoff_$number" ;;
    esac
done | tee corners.out

# Fail on an empty list and on any line that did not build or pass
if [ ! -s corners.out ]; then
    echo "corners: $list holds no sizes"
    exit 1
fi
! grep -Eq 'did not build|FAIL' corners.out
