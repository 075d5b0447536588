"""doc/core_layout.png: the drawn core (build/layout/core.gds from layout/core.tcl) as KLayout
draws it with the kit's layer colours; `make layout-plot` runs it.

    $PYTHON_EXE layout/plot_layout.py build/layout/core.gds doc/core_layout.png [width]

Needs the klayout Python module (in $PYTHON_EXE here) and the sky130A kit under PDK_ROOT.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown (GDS layer/datatype): n-well, diffusion, tap, poly, the poly-resistor marker,
# li, met1 to met4, the MIM cap, and the port labels on met1 to met3
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (68, 5), (69, 5), (70, 5)}


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1600
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    print(f"wrote {png} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
