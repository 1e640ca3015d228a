import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# metals and marker layers drawn, in order, with fill colour and dither pattern
SHOWN = [
    ((64, 20), 0x6a8cbf, 1), ((75, 20), 0x9a9a9a, 5), ((65, 20), 0x3fa34d, 0),
    ((65, 44), 0x7fbf3f, 0), ((66, 20), 0xd9412b, 0), ((86, 20), 0xc080ff, 5),
    ((67, 20), 0xb0a060, 2), ((68, 20), 0x3366ff, 2), ((69, 20), 0xe07b00, 2),
    ((70, 20), 0x00a0a0, 2), ((89, 44), 0xff3399, 3), ((71, 20), 0x7b2fbf, 3),
]

source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")
target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/pa_core_layout.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(str(source), True)
view.clear_layers()
for (layer, datatype), colour, pattern in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
for layer in (5,):
    for metal in (68, 69, 71):
        props = lay.LayerPropertiesNode()
        props.source = f"{metal}/{layer}@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(str(target), 900, 700)
print(f"wrote {target} ({os.path.getsize(target) // 1024} kB)")
