"""Kit PCell to GDS"""

import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: pcell.py OUT.gds CELL PCELL [name=value ...]")
    path, name, pcell = argv[1:4]
    parameters = dict(item.split("=", 1) for item in argv[4:])

    # Draw one variant and rename it
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"pcell.py: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    layout.cleanup()
    layout.write(path)
    print(f"pcell.py: wrote {pcell} {parameters} as {name} to {path}, {cell.dbbox()}")


if __name__ == "__main__":
    main(sys.argv)
