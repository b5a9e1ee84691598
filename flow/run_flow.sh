#!/bin/sh
# elba_cal through the stock sky130hd flow, then slack at each library corner and routing faults
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/flow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ELBA_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" TMPDIR=/tmp > flow.log 2>&1 || {
    tail -30 flow.log
    exit 1
}

results=$work/results/sky130hd/elba_cal/base
logs=$work/logs/sky130hd/elba_cal/base
test -s "$results/6_final.odb" && test -s "$results/6_final.spef"

# one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    LIBERTY=$liberty ODB=$results/6_final.odb SDC=$results/6_final.sdc SPEF=$results/6_final.spef \
        openroad -exit -no_init "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1
    setup=$(sed -n 's/^setup_ns = //p' "sta_$corner.log")
    hold=$(sed -n 's/^hold_ns = //p' "sta_$corner.log")
    test -n "$setup" && test -n "$hold" || { cat "sta_$corner.log"; exit 1; }
    echo "setup_${corner}_ns = $setup"
    echo "hold_${corner}_ns = $hold"
done

# detailed-routing and antenna faults left in the routed design
route=$logs/5_2_route.log
drc=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$route" | tail -1)
antenna=$(sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p' "$route" | tail -1)
test -n "$drc" && test -n "$antenna" || { echo "no routing or antenna summary in $route"; exit 1; }
echo "route_violations = $((drc + antenna))"
