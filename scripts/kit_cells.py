#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_cells.py  run-time copy of named kit cell models
# ------------------------------------------------------------------------------
"""Writes the Verilog models of the named sg13g2 standard cells to one file.

Icarus cannot read the kit's whole cell file (it stops on its ifnone paths),
so the few cells that the sequencer instantiates are cut out of it at build
time, with the kit's primitives. The output goes under build/ and is never
committed.
"""

import os
import re
import sys
from pathlib import Path


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: kit_cells.py OUTPUT CELL [CELL ...]")
    output, names = Path(sys.argv[1]), sys.argv[2:]
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    cells = (folder / "sg13g2_stdcell.v").read_text()
    primitives = (folder / "sg13g2_udp.v").read_text()
    parts = ["`timescale 1ns/10ps", primitives]
    for name in names:
        match = re.search(rf"(?ms)^module {re.escape(name)} \(.*?^endmodule", cells)
        if not match:
            sys.exit(f"kit_cells.py: no module {name} in {folder / 'sg13g2_stdcell.v'}")
        parts += ["`celldefine", match[0], "`endcelldefine"]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(parts) + "\n")


if __name__ == "__main__":
    main()
