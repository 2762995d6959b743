#!/bin/sh
# map_cells.sh LEVEL BUDGET OUT LIBDIR [read_slang options] SOURCES: one level's cells on the slow libraries
set -eu
level=$1 budget=$2 out=$3 libdir=$4
shift 4

seq=$(ls "$libdir"/*SEQ*.lib)
libs=""
for f in "$libdir"/*.lib; do libs="$libs -liberty $f"; done
latches='t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*'

# A proc and opt_clean ahead of synth: flattened at once, train's loop-local pos reads as a logic loop.
# abc hangs with a long TMPDIR.
TMPDIR=/tmp yosys -q -e '.*' -l "$out/$level.map.log" -p "
  read_slang $*; hierarchy -top $level; proc; opt_clean;
  synth -top $level -flatten; select -assert-none $latches;
  dfflibmap -liberty $seq; abc $libs;
  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; opt_clean;
  tee -q -o $out/$level.map.stat stat"

cells=$(grep -E '^ +[0-9]+ +cells$' "$out/$level.map.stat" | head -1 | awk '{print $1}')
[ -n "$cells" ] || { echo "map-$level: no cell count in $out/$level.map.stat"; exit 1; }

# the top's own cells: its macros are black boxes, each one cell of the count
macros=0
if [ "$level" = phy_slice ]; then
  lanes=$(awk '$2 == "dq_lane" {n += $1} END {print n + 0}' "$out/$level.map.stat")
  ctls=$(awk '$2 == "byte_ctl" {n += $1} END {print n + 0}' "$out/$level.map.stat")
  [ "$lanes" -eq 16 ] && [ "$ctls" -eq 2 ] ||
    { echo "map-$level: $lanes dq_lane and $ctls byte_ctl black boxes, not 16 and 2"; exit 1; }
  macros=18
fi
own=$((cells - macros))

if [ "$own" -le "$budget" ]; then verdict="within"; else verdict="over"; fi
if [ "$macros" -gt 0 ]; then
  echo "map-$level: $own cells of its own (its $macros macros as black boxes), budget $budget, $verdict"
else
  echo "map-$level: $own cells, budget $budget, $verdict"
fi
