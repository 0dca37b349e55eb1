#!/usr/bin/env bash
# ==============================================================================
# sweep.sh  Drawing sweep of small gates, with signoff's drawn checks
# ==============================================================================

# Draws every decision under tests/cases/draw, from its topology in
# tests/cases/draw/cells or else in cells/, each in a run folder of its own
# with the sizing loop's evaluator (draw, export, CDL, signoff extract), and
# prints its width and signoff's drc, lvs, abutment and lef verdicts.  JOBS
# cases run side by side (default 3).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
jobs=${JOBS:-3}
out=build/sweep
cd "$root" || exit 1
rm -rf "$out"
mkdir -p "$out"

probe() {
    local path=$1 name cell folder topologies width verdicts
    name=$(basename "$path" .tcl)
    cell=$(awk '$1 == "decision" {print $2; exit}' "$path")
    folder=$out/$name
    topologies=tests/cases/draw/cells
    [ -e "$topologies/$cell.tcl" ] || topologies=""
    if ! tclsh <<SCRIPT > "$out/$name.txt" 2>&1
lappend auto_path zonal
package require zonal::evaluate
package require zonal::decision
if {[catch {
    zonal::evaluate::build [pwd] $cell [zonal::decision::read $path] $folder "$topologies"
} message]} {
    puts \$message
    exit 1
}
SCRIPT
    then
        printf '%-26s %s\n' "$name" "$(grep -E '^(draw|lvs):' "$out/$name.txt" | head -1 | cut -c1-200)"
        return
    fi
    width=$(awk '/^  SIZE/ {print $2; exit}' "$folder/lef/$cell.lef")
    verdicts=$(signoff run "$folder/zonal.toml" --only drc,lvs,abutment,lef --out "$folder/signoff" 2>&1 |
        awk '$1 ~ /^(PASS|FAIL|OPEN)$/ {verdict[$2] = $1}
             END {printf "drc %s  lvs %s  abutment %s  lef %s", verdict["drc"], verdict["lvs"],
                  verdict["abutment"], verdict["lef"]}')
    printf '%-26s %5s um  %s\n' "$name" "$width" "$verdicts"
}

for path in tests/cases/draw/*_*.tcl; do
    probe "$path" > "$out/$(basename "$path" .tcl).line" &
    while [ "$(jobs -r | wc -l)" -ge "$jobs" ]; do sleep 0.5; done
done
wait
cat "$out"/*.line
