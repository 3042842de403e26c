import json
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# one device per layout, one after another
requests = json.load(open(sys.argv[1]))
for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if device is None:
        sys.exit("no pcell " + request["pcell"])
    top = layout.create_cell(request["name"])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(request["path"])
