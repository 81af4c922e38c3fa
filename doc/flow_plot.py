"""Draws doc/plots/logic_layout.png from the GDS of the logic's flow (make flow first), in KLayout:
klayout -zz -r doc/flow_plot.py [-rd gds=FILE]"""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "sky130hd.lyp"
DEFAULT_GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "clodra_logic" / "base" / "6_final.gds"

gds = Path(globals().get("gds") or DEFAULT_GDS)
if not gds.exists():
    raise SystemExit(f"flow_plot: no {gds}")

view = pya.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")

# ROUTING LAYERS ONLY
shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
out = ROOT / "doc" / "plots" / "logic_layout.png"
view.save_image(str(out), 900, 900)
print(f"wrote {out.relative_to(ROOT)}")
