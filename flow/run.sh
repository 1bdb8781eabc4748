#!/usr/bin/env bash
# nenet_seq through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export N_FAST=${N_FAST:-3} N_READY=${N_READY:-3}
export WORK_HOME=$root/build/flow FLOW_VARIANT=fast${N_FAST}_ready${N_READY}
export TMPDIR=/tmp PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
design=sky130hd/nenet_seq/$FLOW_VARIANT
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
run=$WORK_HOME/timing/$FLOW_VARIANT

# Flow from scratch
for dir in logs objects reports results; do rm -rf "$WORK_HOME/$dir/$design"; done
rm -rf "$run"
mkdir -p "$run"
if ! make -C "$WORK_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "flow failed, see $run/flow.log" >&2
    exit 1
fi
odb=$WORK_HOME/results/$design/6_final.odb
test -f "$odb"

# Slack, one session per corner with its Liberty and RC rules
for corner in "slow ss_100C_1v60 max" "fast ff_n40C_1v95 min"; do
    set -- $corner
    openroad -no_init -no_splash -threads 1 -exit /dev/stdin > "$run/$1.log" 2>&1 <<TCL || { tail -n 20 "$run/$1.log" >&2; exit 1; }
read_liberty ${lib}__$2.lib
read_db $odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.$3.calibre
write_spef $run/$1.spef
read_spef $run/$1.spef
set ::clock_tree_built 1
source $root/flow/nenet_seq.sdc
set_propagated_clock [all_clocks]
# The SDC sets port loads after the first read, and OpenSTA times them wrongly until the SPEF is read again
read_spef $run/$1.spef
report_checks -path_delay min_max -format full_clock_expanded > $run/$1.rpt
foreach {side limit} {setup max hold min} {
    set slack [sta::worst_slack -\$limit]
    if {abs(\$slack) > 1e6} { error "no constrained \$side path" }
    puts [format "%s_slack_$1_ns = %.4f" \$side \$slack]
}
TCL
    grep -E '^(setup|hold)_slack_' "$run/$1.log"
done

# Violations left by the detailed router
drc=$WORK_HOME/reports/$design/5_route_drc.rpt
python3 - "$drc" <<'PY'
import re, sys
count = 0
for line in open(sys.argv[1]):
    if line.startswith("violation type:"):
        count += 1
    elif line.strip() and not re.match(r"\s*(srcs:|bbox = |comment:|congestion information:)", line):
        sys.exit(f"unparsed line in {sys.argv[1]}: {line.rstrip()}")
print(f"route_violations = {count}")
PY
