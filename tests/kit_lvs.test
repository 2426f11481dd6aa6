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

converts_mim() {
    tclsh checks/kit_netlist.tcl "$cases/cmim.spice" "$scratch/cmim.spice" &&
        diff -u "$cases/cmim.expected" "$scratch/cmim.spice"
}

# the same for a MIM bank
mim_reports() {
    local expected=$1 schematic=$2 output
    output=$(KIT_LVS_SCHEMATIC=$schematic KIT_LVS_RUN_DIR=$scratch/mim \
        bash checks/kit_lvs.sh cmim_bank_lo)
    local status=$?
    echo "  $output"
    case $expected in
        match) [[ $status -eq 0 && $output == "kit_lvs cmim_bank_lo: match" ]] ;;
        *) [[ $status -ne 0 && $output == "kit_lvs cmim_bank_lo: MISMATCH ("*")" ]] ;;
    esac
}

converts_rppd() {
    tclsh checks/kit_netlist.tcl "$cases/rppd.spice" "$scratch/rppd.spice" &&
        diff -u "$cases/rppd.expected" "$scratch/rppd.spice"
}

# the same for an rppd array
rppd_reports() {
    local expected=$1 schematic=$2 output
    output=$(KIT_LVS_SCHEMATIC=$schematic KIT_LVS_RUN_DIR=$scratch/rppd \
        bash checks/kit_lvs.sh rppd_array_bias)
    local status=$?
    echo "  $output"
    case $expected in
        match) [[ $status -eq 0 && $output == "kit_lvs rppd_array_bias: match" ]] ;;
        *) [[ $status -ne 0 && $output == "kit_lvs rppd_array_bias: MISMATCH ("*")" ]] ;;
    esac
}

converts_mos() {
    tclsh checks/kit_netlist.tcl "$cases/mos.spice" "$scratch/mos.spice" &&
        diff -u "$cases/mos.expected" "$scratch/mos.spice"
}

converts_thick() {
    tclsh checks/kit_netlist.tcl "$cases/thick.spice" "$scratch/thick.spice" &&
        diff -u "$cases/thick.expected" "$scratch/thick.spice"
}

# the same for a mirror
mos_reports() {
    local expected=$1 schematic=$2 output
    output=$(KIT_LVS_SCHEMATIC=$schematic KIT_LVS_RUN_DIR=$scratch/mos \
        bash checks/kit_lvs.sh nmos_mirror_small)
    local status=$?
    echo "  $output"
    case $expected in
        match) [[ $status -eq 0 && $output == "kit_lvs nmos_mirror_small: match" ]] ;;
        *) [[ $status -ne 0 && $output == "kit_lvs nmos_mirror_small: MISMATCH ("*")" ]] ;;
    esac
}

# a block whose halves come from a file beside its schematic
calls_report() {
    local expected=$1 folder=$2 output
    output=$(KIT_LVS_SCHEMATIC=$folder/hbt_pair_n4.spice KIT_LVS_RUN_DIR=$scratch/calls \
        bash checks/kit_lvs.sh hbt_pair_n4)
    local status=$?
    echo "  $output"
    case $expected in
        match) [[ $status -eq 0 && $output == "kit_lvs hbt_pair_n4: match" ]] ;;
        *) [[ $status -ne 0 && $output == *"unknown device 'half'"* ]] ;;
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
check "rppd converts to R lines, dummy on one net left out" converts_rppd
check "rppd with two nodes is refused" rejects "$cases/rppd_nodes.spice" "XR1 has 2 nodes, rppd needs 3"
check "rppd with an unknown parameter is refused" rejects "$cases/rppd_parameter.spice" "unknown parameter 'r' of XR1"
check "cap_cmim converts to C lines" converts_mim
check "cap_cmim with three nodes is refused" rejects "$cases/cmim_nodes.spice" "XC1 has 3 nodes, cap_cmim needs 2"
check "sg13_lv_nmos converts to M lines" converts_mos
check "sg13_lv_nmos with three nodes is refused" rejects "$cases/mos_nodes.spice" "XM1 has 3 nodes, sg13_lv_nmos needs 4"
check "sg13_hv_pmos and sg13_hv_nmos convert to M lines" converts_thick
check "sg13_hv_nmos with three nodes is refused" rejects "$cases/thick_nodes.spice" "XMN1 has 3 nodes, sg13_hv_nmos needs 4"

# deck runs
sed '0,/Nx=1/s//Nx=2/' schematic/hbt_pair_n4.spice > "$scratch/nx.spice"
check "schematic copy has one Nx changed" \
    test "$(diff schematic/hbt_pair_n4.spice "$scratch/nx.spice" | grep -c '^>')" -eq 1
check "unchanged hbt_pair_n4 matches" lvs_reports match schematic/hbt_pair_n4.spice
check "a block's subcircuit is taken from the file beside it" calls_report match "$cases/calls"
check "a subcircuit that no file beside the block defines is a mismatch" calls_report mismatch "$cases/calls_missing"
check "changed Nx is a mismatch" lvs_reports mismatch "$scratch/nx.spice"
sed '0,/TOP BOT cap_cmim/s//BOT TOP cap_cmim/' schematic/cmim_bank_lo.spice > "$scratch/plates.spice"
check "schematic copy has one MIM turned round" \
    test "$(diff schematic/cmim_bank_lo.spice "$scratch/plates.spice" | grep -c '^>')" -eq 1
check "unchanged cmim_bank_lo matches" mim_reports match schematic/cmim_bank_lo.spice
check "MIM turned round is a mismatch" mim_reports mismatch "$scratch/plates.spice"
sed '0,/N1_1 N1_2 VSS rppd/s//N1_1 N2_2 VSS rppd/' schematic/rppd_array_bias.spice > "$scratch/chain.spice"
check "schematic copy has one rppd moved to the other chain" \
    test "$(diff schematic/rppd_array_bias.spice "$scratch/chain.spice" | grep -c '^>')" -eq 1
check "unchanged rppd_array_bias matches" rppd_reports match schematic/rppd_array_bias.spice
check "rppd moved to the other chain is a mismatch" rppd_reports mismatch "$scratch/chain.spice"
sed '0,/XMDUMMY_1 S S S VSS/s//XMDUMMY_1 S G S VSS/' schematic/nmos_mirror_small.spice > "$scratch/dummy.spice"
check "schematic copy has one dummy gate on G" \
    test "$(diff schematic/nmos_mirror_small.spice "$scratch/dummy.spice" | grep -c '^>')" -eq 1
check "unchanged nmos_mirror_small matches" mos_reports match schematic/nmos_mirror_small.spice
check "dummy gate on G is a mismatch" mos_reports mismatch "$scratch/dummy.spice"
check "wrong kit name fails" wrong_kit

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
