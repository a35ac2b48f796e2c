#!/bin/bash
# ==================================================================================================
# run.sh: control logic through the stock flow, timing and DRC
# ==================================================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

design=gadrix_ctrl
platform=ihp-sg13g2
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base
kit=${PDK_ROOT:-}/ihp-sg13g2
declare -A corner_lib=(
  [slow]=$kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)

declare -A setup hold
figures=()

fail() { echo "run.sh: $*" >&2; exit 1; }

# a "name = number" line, kept until every figure has been read
figure() {
  [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1: no number in '$2'"
  figures+=("$1 = $2")
}

# tools and sources
# The kit's DRC and the pin copy need a Python with KLayout's module and docopt, which the project's
# venv lacks: the kits' Python ($PYTHON_EXE) has both.
py=${PYTHON_EXE:-python3}
for tool in make yosys openroad sta klayout "$py"; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
"$py" -c 'import klayout.db, docopt' 2>/dev/null || fail "$py has no klayout or docopt module"
[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "FLOW_HOME holds no flow"
[[ -f $kit/libs.tech/klayout/tech/drc/run_drc.py ]] || fail "no ihp-sg13g2 kit under PDK_ROOT"
compgen -G "$root/rtl/*.sv" >/dev/null || fail "no rtl/*.sv"
start=$(date +%s)

# flow, from a clean folder
# Extra arguments go to make (VERILOG_FILES=... tries another source).
rm -rf "$work"/{logs,objects,reports,results}/$platform/$design "$work/drc"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@") >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped (flow.log)"
fi
for file in "$results"/6_final.{v,odb,spef,gds} "$logs/5_2_route.log" "$logs/6_report.log"; do
  [[ -s $file ]] || fail "the flow left no $file"
done

# timing at each corner, 5% derate on cells and nets
for corner in slow fast; do
  cat >"$work/sta_$corner.tcl" <<EOF
read_liberty ${corner_lib[$corner]}
read_verilog $results/6_final.v
link_design $design
set ::clock_tree_built 1
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers of a net that the SPEF missed (the tree's dummy loads drive none)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated 0
foreach line [split [sta::redirect_string_end] "\n"] {
  set pin [string trim \$line]
  if {[regexp {^Found|^\$} \$pin]} continue
  if {[[get_pins \$pin] net] ni {"" NULL}} { incr unannotated; puts "no parasitics: \$pin" }
}
puts "unannotated nets \$unannotated"

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "sta done"
EOF
  sta -no_init -no_splash -exit "$work/sta_$corner.tcl" >"$work/sta_$corner.log" 2>&1 ||
    fail "sta stopped at $corner (sta_$corner.log)"
  log=$work/sta_$corner.log
  grep -q '^sta done' "$log" || fail "sta did not finish at $corner (sta_$corner.log)"
  grep -q '^Error' "$log" && fail "sta reported an error at $corner (sta_$corner.log)"
  unannotated=$(sed -nE 's/^unannotated nets ([0-9]+)$/\1/p' "$log")
  [[ $unannotated == 0 ]] || fail "${unannotated:-unknown} drivers without parasitics at $corner (sta_$corner.log)"
  setup[$corner]=$(sed -nE 's/^worst slack max (\S+)$/\1/p' "$log")
  hold[$corner]=$(sed -nE 's/^worst slack min (\S+)$/\1/p' "$log")
done

# detailed router's last count, antenna check after it
route=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$' || true)
[[ -f $reports/5_route_drc.rpt ]] || fail "no 5_route_drc.rpt"
antenna=$(grep -oE 'ANT-0002\] Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+' | tail -n 1 || true)

# cells less fill, tap and decap, from the final cell report
cells=$(awk '/^Cell type report:/ {on = 1; next}
             on && /^  Total/ {total = $2; on = 0}
             on && /(Fill|Tap|Decap|Endcap) cell/ {physical += $3}
             END {if (total != "") print total - physical}' "$logs/6_report.log")
read -r die core < <("$py" -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["finish__design__die__area"], metrics["finish__design__core__area"])' "$logs/6_report.json") ||
  fail "no die and core area in 6_report.json"

# kit's DRC on the final GDS
# Pin shapes (datatype 2) are copied onto the drawing datatype first, so none is left unchecked.
# The extra rule set takes four minutes more on one core and the density rules are the host
# chip's, so both are left out here.
mkdir -p "$work/drc"
"$py" - "$results/6_final.gds" "$work/drc/$design.gds" <<'EOF' >"$work/drc/pins.log" 2>&1 || fail "pin copy failed (drc/pins.log)"
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
copied = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype != 2:
        continue
    drawing = layout.layer(info.layer, 0)
    pins = db.Region(top.begin_shapes_rec(index)) - db.Region(top.begin_shapes_rec(drawing))
    copied += pins.count()
    top.shapes(drawing).insert(pins)
layout.write(sys.argv[2])
print(f"pin shapes copied onto drawing: {copied}")
EOF
drc_status=0
"$py" "$kit/libs.tech/klayout/tech/drc/run_drc.py" --path="$work/drc/$design.gds" --topcell=$design \
  --run_dir="$work/drc" --mp=2 --density_thr=2 --no_density --disable_extra_rules >"$work/drc/run_drc.log" 2>&1 || drc_status=$?
reports_drc=("$work"/drc/*_full.lyrdb)
[[ -f ${reports_drc[0]} ]] || fail "the kit's DRC left no merged report (drc/run_drc.log)"
drc=$("$py" -c '
import sys, xml.etree.ElementTree as tree
print(sum(1 for _ in tree.parse(sys.argv[1]).getroot().iter("item")))' "${reports_drc[0]}") ||
  fail "unreadable DRC report ${reports_drc[0]}"
(( drc == 0 && drc_status != 0 )) && fail "the kit's DRC exited $drc_status with no violation listed"

# figures
figure setup_slack_slow_ns "${setup[slow]:-}"
figure hold_slack_slow_ns  "${hold[slow]:-}"
figure setup_slack_fast_ns "${setup[fast]:-}"
figure hold_slack_fast_ns  "${hold[fast]:-}"
figure route_violations    "$route"
figure antenna_violations  "$antenna"
figure drc_count           "$drc"
figure cell_count          "$cells"
figure die_area_um2        "$die"
figure core_area_um2       "$core"
figure wall_time_s         "$(( $(date +%s) - start ))"
printf '%s\n' "${figures[@]}"
