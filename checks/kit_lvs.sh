#!/usr/bin/env bash
set -euo pipefail

cell=${1:-}
if [[ -z $cell || $# -ne 1 ]]; then
    echo "usage: checks/kit_lvs.sh CELL" >&2
    exit 2
fi

# overrides are taken from the caller's folder, defaults from the repository
for name in KIT_LVS_LAYOUT KIT_LVS_SCHEMATIC KIT_LVS_RUN_DIR; do
    value=${!name:-}
    if [[ -n $value && $value != /* ]]; then
        printf -v "$name" '%s/%s' "$PWD" "$value"
    fi
done
cd "$(dirname "$0")/.."

# the shell's PDK can name another kit, so this check keeps its own setting
pdk=${KIT_LVS_PDK:-ihp-sg13g2}
python=${PYTHON_EXE:-python3}
layout=${KIT_LVS_LAYOUT:-build/gds/$cell.gds}
schematic=${KIT_LVS_SCHEMATIC:-schematic/$cell.spice}
run_dir=${KIT_LVS_RUN_DIR:-build/kit_lvs/$cell}
limit=${KIT_LVS_TIMEOUT:-1800}

mismatch() {
    echo "kit_lvs $cell: MISMATCH ($1)"
    exit 1
}
trap 'mismatch "script failed at line $LINENO"' ERR

# klayout and the deck get a fresh temporary folder, because the kit's PyCell
# library writes and deletes a fixed file name there as KLayout starts
TMPDIR=$(mktemp -d)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

# tools and kit
[[ -n ${PDK_ROOT:-} ]] || mismatch "PDK_ROOT is not set"
deck=$PDK_ROOT/$pdk/libs.tech/klayout/tech/lvs/run_lvs.py
[[ -f $deck ]] || mismatch "no LVS deck at $deck"
for tool in klayout tclsh timeout; do
    command -v "$tool" > /dev/null || mismatch "$tool not found"
done
"$python" -c "import klayout.db" 2> /dev/null || mismatch "$python cannot import klayout.db"

# inputs
[[ -f $layout ]] || mismatch "no layout $layout"
[[ -f $schematic ]] || mismatch "no schematic $schematic"

# fresh run folder
# run_lvs.py names its log and report after the layout file up to the first dot
stem=$(basename "$layout")
stem=${stem%%.*}
mkdir -p "$run_dir"
rm -f "$run_dir/$cell.spice" "$run_dir/$cell.full.spice" "$run_dir/$stem.log" "$run_dir/$stem.lvsdb" \
    "$run_dir/${stem}_extracted.cir" "$run_dir"/lvs_run_*.log \
    "$run_dir/run.log" "$run_dir/netlist.log" "$run_dir/report.log"

# a block's schematic calls the leaves by name, and each leaf's subcircuit
# comes from its own file beside the block's, as signoff takes it
full=$run_dir/$cell.full.spice
cp "$schematic" "$full"
while :; do
    missing=$(awk '
        tolower($1) == ".subckt" { defined[tolower($2)] = 1 }
        toupper(substr($1, 1, 1)) == "X" {
            for (i = NF; i > 1; i--) if ($i !~ /=/) { called[$i] = 1; break }
        }
        END { for (name in called) if (!(tolower(name) in defined)) print name }' "$full" |
        while read -r name; do
            leaf=$(dirname "$schematic")/$name.spice
            if [[ -f $leaf ]] && grep -qi "^\.subckt $name\( \|$\)" "$leaf"; then echo "$name"; fi
        done | sort)
    [[ -z $missing ]] && break
    for name in $missing; do
        cat "$(dirname "$schematic")/$name.spice" >> "$full"
    done
done

# schematic in the form the deck reads
netlist=$run_dir/$cell.spice
if ! tclsh checks/kit_netlist.tcl "$full" "$netlist" 2> "$run_dir/netlist.log"; then
    mismatch "$(head -n 1 "$run_dir/netlist.log")"
fi

# deck run
status=0
timeout "$limit" "$python" "$deck" \
    --layout="$layout" \
    --netlist="$netlist" \
    --run_dir="$run_dir" \
    --topcell="$cell" \
    --run_mode=deep \
    > "$run_dir/run.log" 2>&1 || status=$?
if (( status == 124 )); then
    mismatch "deck timed out after $limit s"
elif (( status != 0 )); then
    mismatch "deck exited with $status, see $run_dir/run.log"
fi

# verdict from the deck log
# run_lvs.py exits 0 after a mismatch too, so only the log and report tell.
log=$run_dir/$stem.log
report=$run_dir/$stem.lvsdb
[[ -f $log ]] || mismatch "no deck log $log"
[[ -f $report ]] || mismatch "no report $report"
matches=$(grep -c "Congratulations! Netlists match." "$log" || true)
misses=$(grep -c "ERROR : Netlists don't match" "$log" || true)
if (( matches + misses != 1 )); then
    mismatch "no single verdict in $log"
fi

# cross-check with the report
if ! summary=$("$python" - "$report" "$cell" 2> "$run_dir/report.log" <<'EOF'
import re
import sys

import klayout.db as db

path, cell = sys.argv[1], sys.argv[2]
lvs = db.LayoutVsSchematic()
lvs.read(path)
xref = lvs.xref()
good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


def describe(side, device):
    parameters = " ".join(
        f"{p.name}={device.parameter(p.name):g}"
        for p in device.device_class().parameter_definitions()
    )
    nodes = " ".join(
        (device.net_for_terminal(t.id()).name or "?") if device.net_for_terminal(t.id()) else "-"
        for t in device.device_class().terminal_definitions()
    )
    return f"{side} {device.expanded_name()} {device.device_class().name} {parameters} ({nodes})"


pairs = list(xref.each_circuit_pair())
if not pairs:
    sys.exit("report holds no comparison")
top = [p for p in pairs if p.first() and p.first().name == cell]
if not top:
    sys.exit(f"report holds no comparison for {cell}")

extracted, drawn, nets, pins = [], [], 0, 0
for pair in pairs:
    if pair.status() in good:
        continue
    for device in xref.each_device_pair(pair):
        if device.status() in good:
            continue
        if device.first():
            extracted.append(describe("layout", device.first()))
        if device.second():
            drawn.append(describe("schematic", device.second()))
    nets += sum(1 for n in xref.each_net_pair(pair) if n.status() not in good)
    pins += sum(1 for p in xref.each_pin_pair(pair) if p.status() not in good)

with open(path) as text:
    found = re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", text.read())
messages = [re.sub(r"\\(.)", r"\1", message) for message in found]

if all(p.status() in good for p in pairs):
    print("match")
    print(messages[0] if messages else "")
    sys.exit(0)

devices = extracted + drawn
reasons = devices[:3]
if len(devices) > 3:
    reasons.append(f"{len(devices) - 3} more devices")
if nets:
    reasons.append(f"{nets} nets unmatched")
if pins:
    reasons.append(f"{pins} pins unmatched")
if not reasons:
    reasons = messages[:1] or ["circuits do not match"]
print("mismatch")
print("; ".join(reasons))
EOF
); then
    mismatch "cannot read report $report: $(tail -n 1 "$run_dir/report.log")"
fi
reason=
{ read -r verdict; read -r reason || true; } <<< "$summary"

if (( misses == 1 )); then
    if [[ $verdict == match ]]; then
        # flag_missing_ports fails the run after a clean compare
        reason=${reason:-top-level ports missing or mislabelled}
    fi
    mismatch "$reason"
fi
[[ $verdict == match ]] || mismatch "deck log says match but report differs: $reason"

echo "kit_lvs $cell: match"
