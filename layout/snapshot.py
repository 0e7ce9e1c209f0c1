# klayout -zz -r layout/snapshot.py -rd gds=build/gds/CELL.gds -rd png=doc/img/CELL.png
import os
import sys

import klayout.lay as lay

layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (gds, layer_file):  # noqa: F821 (set by -rd)
    if not os.path.isfile(path):
        sys.exit(f"snapshot: no file {path}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)  # noqa: F821
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)  # noqa: F821
print(f"wrote {png}")  # noqa: F821
