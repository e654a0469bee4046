# The kit's KLayout PCells (library SG13_dev) that a layout script places, written as plain cells of a GDS
# file of their own, which the Magic script reads with `gds readonly true` (signoff help drawn: Magic's
# generators clamp a cap_cmim to 2 um and write rppd without EXTBlock; the PCells keep the kit's layers).
#
#   klayout -b -r layout/pcells.py -rd out=build/gds/X_pcells.gds -rd cells="NAME=PCELL:key=value,...;..."
#
# Each NAME becomes a static cell of that name; values are the PCell's own (w and l with units, e.g.
# w=8u,l=0.13u,ng=2 for an nmos of 8 um total width in two fingers).
import os
import sys

import pya

if not os.environ.get("PDK_ROOT"):  # (KLayout ends a SystemExit with a message silently, with status 0)
    sys.stderr.write("layout/pcells.py: PDK_ROOT is not set (the folder that holds the kit ihp-sg13g2)\n")
    sys.exit(1)
PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [PY, os.path.join(PY, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)



def fail(message):
    """Stop with status 1 and the message on stderr (KLayout ends a SystemExit with a message silently, with
    status 0, which the layout script would take for success)."""
    sys.stderr.write(f"layout/pcells.py: {message}\n")
    sys.exit(1)


if pya.Library.library_by_name("SG13_dev") is None:
    fail("the kit's PCell library SG13_dev did not load")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pcells")
for entry in filter(None, (part.strip() for part in cells.split(";"))):  # noqa: F821  (cells: -rd)
    name, _, spec = entry.partition("=")
    pcell, _, given = spec.partition(":")
    params = dict(item.split("=", 1) for item in given.split(",") if item)
    proxy = layout.create_cell(pcell, "SG13_dev", params)
    if proxy is None:
        fail(f"no PCell {pcell} in SG13_dev")
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    static.name = name
    top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))
for cell in [cell for cell in layout.each_cell() if cell.is_proxy()]:
    cell.delete()
layout.write(out)  # noqa: F821  (out: -rd)
print(f"pcells: wrote {out}")  # noqa: F821
