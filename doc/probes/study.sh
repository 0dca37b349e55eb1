#!/usr/bin/env bash
# ==============================================================================
# study.sh  Study sizes of zo_majn_1 under a hand-balanced Ln = 2.0 um inverter
# ==============================================================================

# Draws, in a scratch copy of the project, zo_inv_1 and zo_majn_1 from the
# decisions tests/cases/draw/zo_inv_1_balanced.tcl and zo_majn_1_study.tcl,
# extracts them, and prints the widths, the fo4 bench's ratios and ramps at
# tt and ss from signoff's spec run, and the threshold at tt (signoff's
# threshold bench) and at ss (the same sweep with the ss model subset).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cp -r "$root/." "$scratch/"
rm -rf "$scratch/build" "$scratch/.git"
cd "$scratch" || exit 1
mkdir -p probe
cp tests/cases/draw/zo_inv_1_balanced.tcl probe/zo_inv_1.tcl
cp tests/cases/draw/zo_majn_1_study.tcl probe/zo_majn_1.tcl

make -s views models extract benches SIZING=probe > make.log 2>&1 || { tail -20 make.log; exit 1; }
grep '^zonal: drew' make.log
signoff run signoff/zonal.toml --only drc,lvs,spec > spec.log 2>&1
grep -E '^(PASS|FAIL|OPEN) +(drc|lvs)' spec.log

for corner in tt ss; do
    sed -n '/zonal:begin/,/zonal:end/p' build/signoff/zonal/spec/fo4/$corner/run.log |
        grep -E '^(ramp_rise_ps|ramp_fall_ps|rise_ratio_zo_majn_1|fall_ratio_zo_majn_1) =' |
        sed "s/^/$corner /"
done
grep '^vm_zo_inv_1 =' build/signoff/zonal/spec/threshold/tt/run.log | sed 's/^/tt /'

# threshold at ss: the threshold bench's sweep at 1.6 V and 100 C
cat > threshold_ss.sp <<'DECK'
* threshold of zo_inv_1 at ss
.include build/models/ss.spice
.option gmin=1e-16 abstol=1e-15
.temp 100
.include build/extracted/zo_inv_1.spice
vdd   vdd  0 1.6
vunit unit 0 0
ein   a    0 unit 0 1.6
xdut  a y 0 0 vdd vdd zo_inv_1
.control
dc vunit 0 1 1e-4
meas dc threshold find v(a) when v(y)=v(a) > /dev/null
let vm_zo_inv_1 = threshold / 1.6
print vm_zo_inv_1
.endc
.end
DECK
echo "set num_threads=1" > .spiceinit
ngspice -b threshold_ss.sp 2>&1 | grep '^vm_zo_inv_1' | sed 's/^/ss /'
