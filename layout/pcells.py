# Kit devices for the drawn arrays
import math
import os
import pya

units = [1, 2, 4, 8, 16, 32, 192]
devices = [("cmim", "cmim", {"w": "2u", "l": "2u"}),
           ("nmos_reset", "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
           ("ptap", "ptap1", {"w": "1u", "l": "1u"}),
           ("ntap", "ntap1", {"w": "1u", "l": "1u"})]
# 0.3 um of NMOS width for each unit, PMOS twice as wide, in few fingers, because the
# extracted netlist holds each finger as its own device: at most 7.2 um (NMOS) for the
# Ca switches and 4.8 um for the bits, as in layout/fine_array.py.
for count in units:
    fingers = max(1, math.ceil(0.3 * count / (7.2 if count == 192 else 4.8) - 1e-9))
    devices.append((f"nmos_{count}", "nmos", {"w": f"{0.3 * count:.1f}u", "l": "0.13u", "ng": str(fingers)}))
    devices.append((f"pmos_{count}", "pmos", {"w": f"{0.6 * count:.1f}u", "l": "0.13u", "ng": str(fingers)}))

# Coarse array: one unit size, the reset, and fingers of at most 6 um (NMOS) and 12 um (PMOS)
devices.append(("coarse_cmim", "cmim", {"w": "12.86u", "l": "12.86u"}))
devices.append(("coarse_reset", "nmos", {"w": "6u", "l": "0.13u", "ng": "1"}))
for width, fingers in [(2, 1), (4, 1), (6, 1), (8, 2), (12, 2), (16, 4), (24, 4)]:
    devices.append((f"coarse_nmos_{width}u_{fingers}", "nmos", {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)}))
    devices.append((f"coarse_pmos_{2 * width}u_{fingers}", "pmos",
                    {"w": f"{2 * width}u", "l": "0.13u", "ng": str(fingers)}))

layout = pya.Layout()
layout.technology_name = "sg13g2"

# make each PCell in turn and keep a static copy under its own name
for name, pcell, params in devices:
    print(f"pcell {name}: {pcell} {params}")
    variant = layout.create_cell(pcell, "SG13_dev", params)
    static = layout.create_cell("kit_" + name)
    static.copy_tree(variant)

for cell in list(layout.each_cell()):
    if not cell.name.startswith("kit_"):
        layout.delete_cell(cell.cell_index())

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/pcells.gds")
print("wrote build/gds/pcells.gds")
