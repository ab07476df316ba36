import os
import pya

out = globals().get("out") or "build/layout"
os.makedirs(out, exist_ok=True)

for emitters in (10, 1):
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters, "le": "0.9u", "we": "0.07u"})
    if device is None:
        raise SystemExit("npn13g2.py: the SG13_dev library has no npn13G2 PCell; is KLAYOUT_PATH set?")
    # One flat cell, so that Magic copies it unchanged with 'gds readonly true'
    cell = layout.create_cell(f"npn13g2_nx{emitters}")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(out, f"npn13g2_nx{emitters}.gds"), options)
