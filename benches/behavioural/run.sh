#!/usr/bin/env bash
# Bench aid: runs the closed-loop bench (benches/loop.py) at the typical corner on the behavioural
# stand-ins of benches/behavioural/cells.spice, with the named cells swapped for their transistor
# netlists from build/netlists/ (one at a time while the loop is being closed). Not a sign-off run.
#   benches/behavioural/run.sh [CELL ...]      e.g. benches/behavioural/run.sh vco coil
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=$root/build/work/behavioural/${*:-all}
dir=${dir// /+}
mkdir -p "$dir"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
cat >"$dir/header.spice" <<HDR
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_typ
.lib $models/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
.param vcc=2.5
HDR
swap=" $* "
python3 - "$root/benches/behavioural/cells.spice" "$dir/cells.spice" "$swap" "$root/build/netlists" <<'PY'
import re, sys
from pathlib import Path
source, target, swap, netlists = sys.argv[1:]
swap = swap.split()
text = Path(source).read_text()
kept = [part for part in re.split(r"(?m)^(?=\.subckt )", text)
        if not (part.startswith(".subckt ") and part.split()[1] in swap)]
out = "".join(kept)
for cell in swap:
    net = Path(netlists, f"{cell}.spice").read_text()
    net = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", net)
    net = re.sub(r"(?m)^\*\*\.ends", ".ends", net)
    net = re.sub(r"(?m)^\.end\s*$", "", net)
    out += "\n" + net
Path(target).write_text(out)
PY
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
export PDK=ihp-sg13g2
cd "$dir"
SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir \
SIGNOFF_VDD=1.2 SIGNOFF_VCC=2.5 SIGNOFF_RATIO=${RATIO:-32} python3 "$root/benches/loop.py"
