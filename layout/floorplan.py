"""Floorplan of pga_core: where the amplifier half meets the capacitor and switch half."""

# The core is mirrored about x = 0, with the P side (AP, XN, YP, ZP, OUTP) on the left.
# The capacitor array and switches lie below y = 0 and ota_fc with cmfb_sc above it.
# Every net that passes between the halves crosses y = 0 as one vertical wire, which each half
# draws up to the boundary exactly, so the two pieces abut.

BOUNDARY_Y = 0.0

# Nothing but the crossing wires comes nearer the boundary than this, in either half.
KEEPOUT_METAL = 1.0    # um, metals and vias
KEEPOUT_DEVICE = 3.0   # um, wells, active, poly and implants

# NET CROSSINGS
# (net, x centre in um, layer, width in um). The supplies cross on both sides, so each half can
# feed both of its sides. The TopMetal1 VSS lines are the shields beside the X crossings.
CROSSINGS = [
    ("XN", -5.0, "TopMetal1", 2.0),
    ("XP", 5.0, "TopMetal1", 2.0),
    ("OUTP", -20.0, "Metal3", 1.0),
    ("OUTN", 20.0, "Metal3", 1.0),
    ("vcm", -30.0, "Metal2", 1.0),
    ("p1", -40.0, "Metal2", 0.6),
    ("p1b", -43.0, "Metal2", 0.6),
    ("p2", -46.0, "Metal2", 0.6),
    ("p2b", -49.0, "Metal2", 0.6),
    ("VSS", -60.0, "Metal2", 4.0),
    ("VSS", 60.0, "Metal2", 4.0),
    ("VDD", -70.0, "Metal2", 4.0),
    ("VDD", 70.0, "Metal2", 4.0),
    ("VSS", -8.7, "TopMetal1", 2.0),
    ("VSS", 0.0, "TopMetal1", 2.0),
    ("VSS", 8.7, "TopMetal1", 2.0),
]
