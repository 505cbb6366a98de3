#!/usr/bin/env bash
# routes rtl/sinc3.sv with the stock flow and times it at the slow and fast corners, one at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/orfs
platform=ihp-sg13g2
: "${FLOW_HOME:?FLOW_HOME is not set}"

# two threads at most, on a machine that is shared
cores=${NUM_CORES:-2}
[ "$cores" -le 2 ] || cores=2

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow; a caller's make (make -j4 test) would hand its job server and flags down through
# MAKEFLAGS, and the stock flow's rules then stop on a missing floorplan SDC
unset MAKEFLAGS MFLAGS MAKELEVEL
status=0
/usr/bin/time -f "%e %U %S" -o time.txt \
	make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" DECIMATOR_ROOT="$root" \
	WORK_HOME="$work" NUM_CORES="$cores" finish > flow.log 2>&1 || status=$?
read -r wall user system < <(tail -n 1 time.txt) || true
echo "flow: ${wall:-?} s wall, $(echo "${user:-0} ${system:-0}" | awk '{print $1 + $2}') s CPU on $cores cores, log in $work/flow.log"
if [ "$status" -ne 0 ]; then
	tail -n 30 flow.log >&2
	echo "run.sh: the flow stopped with status $status" >&2
	exit 1
fi

results=$work/results/$platform/sinc3/base
reports=$work/reports/$platform/sinc3/base
logs=$work/logs/$platform/sinc3/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
	if [ ! -f "$file" ]; then
		echo "run.sh: $file is missing" >&2
		exit 1
	fi
done

# sign-off timing, one corner loaded at a time
for corner in slow fast; do
	case $corner in
		slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
		fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
	esac
	DECIMATOR_LIB="$FLOW_HOME/platforms/$platform/lib/$lib" DECIMATOR_ODB="$results/6_final.odb" \
		DECIMATOR_SPEF="$results/6_final.spef" DECIMATOR_SDC="$root/flow/constraint.sdc" \
		openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 || {
			tail -n 30 "timing_$corner.log" >&2
			echo "run.sh: timing at the $corner corner failed" >&2
			exit 1
		}
done

python3 "$root/flow/figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
	--slow timing_slow.log --fast timing_fast.log
