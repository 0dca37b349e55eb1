#!/usr/bin/env bash
# ==============================================================================
# bands.sh  Widest finger of each diffusion band, by drawing and drc
# ==============================================================================

# Draws zo_majn_1 in a scratch copy of the project with every finger of one
# band stepped by 0.01 um from the template's maximum, the other band at its
# maximum, and prints signoff's drc verdict for each: upward until the first
# failure, or downward until the first pass when the maximum itself fails.
# The scratch template's limits are raised so that the reader accepts the
# wider fingers.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
read -r nmax pmax < <(awk '$2=="nband_max"{n=$3} $2=="pband_max"{p=$3} END{print n, p}' "$root/config/template.tcl")

probe() {
    local n=$1 p=$2 scratch verdict
    scratch=$(mktemp -d)
    cp -r "$root/." "$scratch/"
    rm -rf "$scratch/build" "$scratch/.git"
    cd "$scratch" || exit 1
    sed -i 's/^param nband_max .*/param nband_max 1.0/; s/^param pband_max .*/param pband_max 1.0/' config/template.tcl
    sed -i 's/^cells .*/cells     = ["zo_majn_1"]/' signoff/zonal.toml
    mkdir -p probe
    cat > probe/zo_majn_1.tcl <<DECISION
decision zo_majn_1 -source probe
size nab -fingers 1 -finger_width $n -length 0.15
size nc  -fingers 1 -finger_width $n -length 0.15
size pab -fingers 1 -finger_width $p -length 0.15
size pc  -fingers 3 -finger_width $p -length 0.15
DECISION
    if make -s views CELLS=zo_majn_1 SIZING=probe >/dev/null 2>&1; then
        verdict=$(signoff run signoff/zonal.toml --only drc | grep -E '^(PASS|FAIL) +drc' | awk '{print $1}')
    else
        verdict="UNDRAWN"
    fi
    cd "$root" && rm -rf "$scratch"
    echo "nfet $n um, pfet $p um: $verdict"
    [ "$verdict" = PASS ]
}

for band in n p; do
    base=$([ $band = n ] && echo "$nmax" || echo "$pmax")
    try() {
        if [ $band = n ]; then probe "$1" "$pmax"; else probe "$nmax" "$1"; fi
    }
    if try "$base"; then
        for step in 1 2 3 4 5; do
            try "$(awk -v b="$base" -v s="$step" 'BEGIN{printf "%.2f", b + s / 100}')" || break
        done
    else
        for step in 1 2 3 4 5; do
            try "$(awk -v b="$base" -v s="$step" 'BEGIN{printf "%.2f", b - s / 100}')" && break
        done
    fi
done
