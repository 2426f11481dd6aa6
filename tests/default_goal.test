#!/usr/bin/env bash
set -uo pipefail

cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0

check() {
    local name=$1
    shift
    if "$@"; then
        passed=$((passed + 1))
        echo "pass: $name"
    else
        failed=$((failed + 1))
        echo "FAIL: $name"
    fi
}

# a copy of the sources, without anything built
copy=$scratch/tree
mkdir -p "$copy"
tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$copy"
cells=$(cd "$copy/layout/cells" && ls *.tcl | sed 's/\.tcl$//')

# every leaf layout is in the plan
plans_layouts() {
    local plan=$1 cell
    [[ -n $cells ]] || return 1
    for cell in $cells; do
        grep -q "build/gds/$cell.gds" <<< "$plan" || { echo "no plan for $cell"; return 1; }
    done
}

plan_clean=$(make -C "$copy" -n 2>&1)
check "plain make plans every leaf layout" plans_layouts "$plan_clean"
check "plain make plans the device views" grep -q "npn13g2.py" <<< "$plan_clean"
check "plain make plans the schematics" grep -q "schematic/leaves.tcl" <<< "$plan_clean"

# a timing netlist already written must not satisfy plain make
mkdir -p "$copy/build/timing"
touch "$copy/build/timing/gilbert_flat.spice"
plan_timing=$(make -C "$copy" -n 2>&1)
check "a built timing netlist leaves the layouts planned" plans_layouts "$plan_timing"
check "plain make is not up to date with the timing netlist" \
    bash -c '! grep -q "up to date" <<< "$1"' - "$plan_timing"

default_goal() {
    make -C "$copy" -n -p 2>/dev/null | awk '$1 == ".DEFAULT_GOAL" { goal = $3 } END { print goal }'
}
check "the default goal is all" test "$(default_goal)" = all

echo "default_goal: $passed passed, $failed failed"
test $failed -eq 0
