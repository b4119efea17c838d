"""Draws pga_core from the kit's PCells: the amplifier half above the capacitor and switch half."""

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(HERE), str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

import cap_switches  # noqa: E402
import ota_cmfb  # noqa: E402
from floorplan import BOUNDARY_Y, CROSSINGS  # noqa: E402


def build():
    if not KIT.is_dir():
        raise SystemExit(f"pga_core: no KLayout PCells at {KIT}; set PDK_ROOT")
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pga_core")
    cap_switches.draw(layout, top)
    ota_cmfb.draw(layout, top)

    # PORTS THAT CROSS
    # One label a net, on the lower half's end of its crossing wire.
    labelled = set()
    for net, x, layer, _ in CROSSINGS:
        if net not in labelled:
            cap_switches.label(top, layer, net, x, BOUNDARY_Y - 0.5)
            labelled.add(net)
    return layout, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/pga_core.gds")
    options = parser.parse_args()
    layout, top = build()
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(options.output)
    box = top.dbbox()
    print(f"pga_core: {options.output}, {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
