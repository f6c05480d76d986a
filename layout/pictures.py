import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (128, 0), (14, 0)}

for name in ("pair_array", "res_string", "input_pair"):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        raise RuntimeError(f"{gds} is missing: run make layout first")
    view = pya.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(LAYERS))
    # Implants, blocks and markers hide the devices, so only wells, active, poly and the metals are shown.
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    width = 800
    height = min(800, max(160, round(width * box.height() / box.width()) + 20))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / f"{name}.png"), width, height)
