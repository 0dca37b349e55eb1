#!/usr/bin/env bash
# ==============================================================================
# parasitics.sh  Liberty from C-only and RC extraction, side by side
# ==============================================================================

# Characterises every cell twice in a scratch copy of the built project: once
# on the netlist that signoff extract writes with parasitics = "c" and once
# with "rc", and prints how much slower the RC tables are, per cell, corner
# and kind of table.  Run it after make.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cells="zo_inv_1 zo_majn_1"
corners="tt ss"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cp -r "$root/." "$scratch/"
rm -rf "$scratch/.git" "$scratch/build/extracted" "$scratch/build/char" "$scratch/build/signoff"
cd "$scratch" || exit 1

# extraction both ways
for kind in c rc; do
    sed -i "s/^parasitics = .*/parasitics = \"$kind\"/" signoff/zonal.toml
    signoff extract signoff/zonal.toml >/dev/null || exit 1
    mv build/extracted "build/extracted_$kind"
done

# characterisation, two jobs at a time
jobs=""
for kind in c rc; do
    for cell in $cells; do
        for corner in $corners; do
            jobs="$jobs $kind:$cell:$corner"
        done
    done
done
printf '%s\n' $jobs | xargs -P 2 -I{} sh -c '
    IFS=: read -r kind cell corner <<JOB
{}
JOB
    bin/zonal liberty "$cell" "$corner" "build/extracted_$kind/$cell.spice" \
        "build/probe/$kind/$corner/$cell.lib" >/dev/null || exit 255' || exit 1

# comparison
tclsh <<'COMPARE'
lappend auto_path zonal
package require zonal::tables
puts [format "%-10s %-6s %-16s %8s %8s" cell corner table "least %" "most %"]
foreach cell {zo_inv_1 zo_majn_1} {
    foreach corner {tt ss} {
        set c [zonal::tables::timing build/probe/c/$corner/$cell.lib $cell]
        set rc [zonal::tables::timing build/probe/rc/$corner/$cell.lib $cell]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set changes {}
            dict for {output arcs} $rc {
                dict for {input arc} $arcs {
                    foreach row [dict get $arc $table values] \
                            base [dict get $c $output $input $table values] {
                        foreach value $row baseValue $base {
                            lappend changes [expr {100.0 * ($value / $baseValue - 1)}]
                        }
                    }
                }
            }
            set changes [lsort -real $changes]
            puts [format "%-10s %-6s %-16s %8.1f %8.1f" $cell $corner $table \
                [lindex $changes 0] [lindex $changes end]]
        }
    }
}
COMPARE
