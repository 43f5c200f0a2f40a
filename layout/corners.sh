#!/bin/sh
# bitcell6t across its drawable range
#
# Draw the 6T cell at each line of sizes in a clean copy of the repository and run signoff's
# drc and lvs there. Usage: layout/corners.sh SIZES_LIST WORK_FOLDER
set -eu

list=$(realpath "$1")
work=$2
root=$(cd "$(dirname "$0")/.." && pwd)

# Copy the repository with the working tree's sources
rm -rf "$work"
mkdir -p "$work"
git clone -q "$root" "$work/main"
for path in bonsize cells layout benches design signoff Makefile; do
    rm -rf "$work/main/$path"
    cp -r "$root/$path" "$work/main/$path"
done
cd "$work/main"

# Draw and check each line
grep -v '^#' "$list" | while read -r pass_w pass_l pulldown_w pulldown_l pullup_w pullup_l; do
    printf 'param pass_w %s um\nparam pass_l %s um\nparam pulldown_w %s um\nparam pulldown_l %s um\nparam pullup_w %s um\nparam pullup_l %s um\n' \
        "$pass_w" "$pass_l" "$pulldown_w" "$pulldown_l" "$pullup_w" "$pullup_l" > design/sizes6t.tcl
    sizes="$pass_w/$pass_l $pulldown_w/$pulldown_l $pullup_w/$pullup_l"
    if ! make netlists layouts >build.log 2>&1; then
        echo "corners: $sizes did not build"
        continue
    fi
    verdict=$(signoff run signoff/sram4t.toml --only drc,lvs 2>&1 | grep -E '^(PASS|FAIL)' | awk '{print $2, $1}' | tr '\n' ' ')
    echo "corners: $sizes: $verdict"
done | tee corners.out

# Fail on any line that did not build or pass
! grep -Eq 'did not build|FAIL' corners.out
