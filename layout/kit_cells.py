import sys
kit = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/python"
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
    proxy = layout.create_cell(device, "SG13_dev", params)
    cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    cell.name = name
    layout.delete_cell(proxy.cell_index())
    if "-v" in sys.argv:
        print(name, cell.bbox())
        for ln, dt in ((8, 0), (10, 0), (36, 0), (126, 0), (129, 0)):
            li = layout.find_layer(ln, dt)
            if li is not None:
                print(" ", f"{ln}/{dt}", [s.bbox().to_s() for s in cell.each_shape(li)][:8])
options = db.SaveLayoutOptions()
# no library context, so readers without the PCells get plain cells
options.write_context_info = False
layout.write(sys.argv[1], options)
