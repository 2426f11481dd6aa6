#!/usr/bin/env bash
set -uo pipefail

cd "$(dirname "$0")/.."
cases=tests/cases/kit_lvs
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

# expects a non-zero exit and a message naming the problem
rejects() {
    local source=$1 pattern=$2 message
    rm -f "$scratch/rejected.spice"
    if message=$(tclsh checks/kit_netlist.tcl "$source" "$scratch/rejected.spice" 2>&1); then
        return 1
    fi
    [[ ! -e $scratch/rejected.spice ]] && grep -q -- "$pattern" <<< "$message"
}

converts() {
    tclsh checks/kit_netlist.tcl "$cases/good.spice" "$scratch/good.spice" &&
        diff -u "$cases/good.expected" "$scratch/good.spice"
}

# runs the deck with a changed schematic and layout, in the scratch folder
lvs_reports() {
    local expected=$1 schematic=$2 output
    output=$(KIT_LVS_SCHEMATIC=$schematic KIT_LVS_RUN_DIR=$scratch/run \
        bash checks/kit_lvs.sh hbt_pair_n4)
    local status=$?
    echo "  $output"
    case $expected in
        match) [[ $status -eq 0 && $output == "kit_lvs hbt_pair_n4: match" ]] ;;
        *) [[ $status -ne 0 && $output == "kit_lvs hbt_pair_n4: MISMATCH ("*")" ]] ;;
    esac
}

wrong_kit() {
    local output
    output=$(KIT_LVS_PDK=nokit bash checks/kit_lvs.sh hbt_pair_n4) && return 1
    [[ $output == *"no LVS deck"* ]]
}

# converter
check "good netlist converts" converts
check "garbled line is refused" rejects "$cases/garbled.spice" "garbled.spice:3: cannot parse"
check "unknown device is refused" rejects "$cases/unknown.spice" "unknown device 'pnpMPA'"
check "missing file is refused" rejects "$cases/missing.spice" "cannot read"

# deck runs
sed '0,/Nx=1/s//Nx=2/' schematic/hbt_pair_n4.spice > "$scratch/nx.spice"
check "schematic copy has one Nx changed" \
    test "$(diff schematic/hbt_pair_n4.spice "$scratch/nx.spice" | grep -c '^>')" -eq 1
check "unchanged hbt_pair_n4 matches" lvs_reports match schematic/hbt_pair_n4.spice
check "changed Nx is a mismatch" lvs_reports mismatch "$scratch/nx.spice"
check "wrong kit name fails" wrong_kit

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
