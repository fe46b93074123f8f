#!/usr/bin/env bash
# sar_trim: place and route (ORFS, sky130hd), timing, violations, LVS
set -uo pipefail
out=${1:-build/flow}
root=$(pwd)
fail() { echo "flow: $*" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT must be set}" "${FLOW_HOME:?FLOW_HOME must be set}"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
lib=$kit/lib
slow_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
netlist=build/logic/sar_trim.v
[[ -s $netlist ]] || fail "no $netlist (make logic)"
for f in flow/config.mk flow/sar_trim.sdc flow/report.tcl flow/extract.tcl flow/lvs.tcl \
         "$slow_lib" "$fast_lib" "$FLOW_HOME/Makefile"; do
    [[ -r $f ]] || fail "cannot read $f"
done
# the config names the same two Liberty files
grep -q "$(basename "$slow_lib")" flow/config.mk && grep -q "$(basename "$fast_lib")" flow/config.mk \
    || fail "flow/config.mk and flow/flow.sh name different corners"

mkdir -p "$out"
res=$out/results/sky130hd/sar_trim/base
logs=$out/logs/sky130hd/sar_trim/base
# the ORFS run is reused while its inputs' checksums match
stamp=$( { sha256sum "$netlist" flow/config.mk flow/sar_trim.sdc "$slow_lib" "$fast_lib" | cut -d' ' -f1
           echo "$FLOW_HOME"; openroad -version 2>/dev/null | head -n 1; } | sha256sum | cut -d' ' -f1)
finished() { for f in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do [[ -s $res/$f ]] || return 1; done
             [[ -s $logs/5_2_route.log ]]; }
if [[ -f $out/stamp && $(cat "$out/stamp") == "$stamp" ]] && finished; then
    echo "flow: ORFS run reused: $out (its inputs are unchanged; stamp $out/stamp)"
else
    rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/stamp" "$out/time"
    echo "flow: ORFS run: make -C \$FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=$out finish (log $out/flow.log)"
    /usr/bin/time -f "%U %S %e" -o "$out/time" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$out" finish \
        > "$out/flow.log" 2>&1 || fail "the ORFS run failed (see $out/flow.log)"
    finished || fail "the ORFS run left no 6_final.odb, .gds, .spef, .v or route log in $res"
    echo "$stamp" > "$out/stamp"
fi
if [[ -s $out/time ]]; then
    read -r user sys wall < "$out/time"
    echo "flow: the ORFS run took ${user} s user and ${sys} s system CPU, ${wall} s wall (/usr/bin/time)"
fi

# timing and antennas
RESULTS=$res SDC=flow/sar_trim.sdc SLOW_LIB=$slow_lib FAST_LIB=$fast_lib KIT_CDL=$kit/cdl/sky130_fd_sc_hd.cdl \
CDL_OUT=$out/sar_trim.cdl openroad -exit -no_init -threads 1 flow/report.tcl > "$out/report.log" 2>&1 \
    || fail "openroad failed on the routed design (see $out/report.log)"
fig() { awk -v n="$1" '$1 == "figure" && $2 == n { v = $3 } END { if (v == "") exit 1; print v }' "$out/report.log" \
        || fail "no $1 in $out/report.log"; }
num() { [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1 is not a number: '$2'"; }
setup_slow=$(fig setup_slack_slow_ns) && hold_slow=$(fig hold_slack_slow_ns) \
 && setup_fast=$(fig setup_slack_fast_ns) && hold_fast=$(fig hold_slack_fast_ns) \
 && antenna=$(fig antenna_violations) || exit 1
for v in setup_slow hold_slow setup_fast hold_fast antenna; do num $v "${!v}"; done
grep -q "^No paths found" "$out/report.log" && fail "a corner has no timed paths (see $out/report.log)"

# detailed-routing violations
drc=$(awk '/DRT-0199\]   Number of violations =/ { v = $NF } END { sub(/\.$/, "", v); print v }' "$logs/5_2_route.log")
[[ $drc =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"

# logic bench on the routed netlist
vvp=$out/tb_routed.vvp
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE -s sar_trim_tb -o "$vvp" tests/sar_trim_tb.sv model/shoal_trim_model.sv "$res/6_final.v" \
    "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" > "$out/tb_routed.log" 2>&1 \
    || fail "the routed netlist does not compile with the logic bench (see $out/tb_routed.log)"
timeout 600 vvp -n "$vvp" >> "$out/tb_routed.log" 2>&1 || fail "the logic bench on the routed netlist did not finish"
routed_failures=$(awk '/^logic_failures = / { v = $3 } END { print v }' "$out/tb_routed.log")
[[ $routed_failures =~ ^[0-9]+$ ]] || fail "no logic_failures in $out/tb_routed.log"

# LVS
lvs=$out/lvs
rm -rf "$lvs"; mkdir -p "$lvs"
( cd "$lvs" && GDS=$root/$res/6_final.gds SPICE_OUT=sar_trim.layout.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/extract.tcl" \
  > extract.log 2>&1 < /dev/null ) || fail "magic failed (see $lvs/extract.log)"
grep -q '^\.subckt sar_trim ' "$lvs/sar_trim.layout.spice" 2>/dev/null || fail "no extracted sar_trim (see $lvs/extract.log)"
[[ -s $out/sar_trim.cdl ]] || fail "write_cdl wrote no $out/sar_trim.cdl"
LAYOUT=$lvs/sar_trim.layout.spice REFERENCE=$out/sar_trim.cdl KIT_SPICE=$kit/spice/sky130_fd_sc_hd.spice \
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl REPORT=$lvs/lvs.report \
    netgen -batch source flow/lvs.tcl > "$lvs/lvs.log" 2>&1 || fail "netgen failed (see $lvs/lvs.log)"
final=$(awk '/^Final result:/ { v = $0; sub(/^Final result: */, "", v); if (v == "") { getline; v = $0 } }
             END { print v }' "$lvs/lvs.report")
[[ -n $final ]] || fail "no final result in $lvs/lvs.report"
# every cell compared that does not match, at least one where the top does not match uniquely
lvs_mismatches=$(grep -c 'do not match' "$lvs/lvs.report")
[[ $final == "Circuits match uniquely." ]] || (( lvs_mismatches > 0 )) || lvs_mismatches=1

min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b ? a : b) }'; }
echo "flow: slack from OpenSTA on $res/6_final.odb with 6_final.spef (OpenRCX) and flow/sar_trim.sdc, derate 0.95/1.05,"
echo "flow:   slow = $(basename "$slow_lib"), fast = $(basename "$fast_lib"); setup includes recovery, hold removal ($out/report.log)"
echo "flow: violations = detailed-routing DRC ($logs/5_2_route.log) + check_antennas on 6_final.odb"
echo "flow: LVS: Magic's extraction of 6_final.gds against write_cdl of 6_final.odb, Netgen: $final ($lvs/lvs.report)"
echo "flow: routed_failures: tests/sar_trim_tb.sv on 6_final.v with the kit's cell models ($out/tb_routed.log)"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
echo "lvs_mismatches = $lvs_mismatches"
echo "routed_failures = $routed_failures"
