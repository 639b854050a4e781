import os
import sys
kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# output_stage's devices from the kit's PCells, one cell each
CELLS = {
    "os_npn": ("npn13G2V", {"Nx": 4, "le": "5u"}),
    "os_r1": ("rppd", {"w": "10u", "l": "1.65u", "b": "0"}),
    "os_r2": ("rppd", {"w": "1u", "l": "1.66u", "b": "0"}),
    "os_r3": ("rppd", {"w": "1u", "l": "9.79u", "b": "0"}),
    "os_r4": ("rppd", {"w": "0.5u", "l": "3.9u", "b": "0"}),
    "os_r5": ("rhigh", {"w": "0.5u", "l": "15.6u", "b": "0"}),
    "os_c1": ("cmim", {"w": "25u", "l": "25u"}),
}
layout = db.Layout()
layout.dbu = 0.001
for name, (device, params) in CELLS.items():
    # a static copy, since GDS kept only the first of several renamed PCell variants
    proxy = layout.create_cell(device, "SG13_dev", params)
    cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    cell.name = name
    layout.delete_cell(proxy.cell_index())
layout.write(sys.argv[1])
