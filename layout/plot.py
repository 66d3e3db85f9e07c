# Picture of the drawn core

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "core_layout.png")
LIMIT = 200 * 1024


def main():
    try:
        from klayout import lay
    except ImportError:
        sys.exit("plot.py: error: run with the Python that has the klayout module ($PYTHON_EXE)")
    if not os.path.isfile(GDS):
        sys.exit(f"plot.py: error: no {os.path.relpath(GDS, ROOT)}; draw the core first ($PYTHON_EXE layout/core.py)")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot.py: error: no layer properties at {properties} (set PDK_ROOT)")

    # show every level in the kit's colours, without text and pins
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(properties)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_datatype in (2, 25) or node.source_layer in (40, 51, 63):
            node.visible = False
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # shrink until the picture fits the size limit
    temporary = PNG[:-4] + ".part.png"
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    box = view.active_cellview().layout().top_cell().dbbox()
    aspect = min(1.5, max(0.3, box.height() / max(box.width(), 1e-9)))
    for width in (1400, 1100, 900, 700):
        view.save_image(temporary, width, int(width * aspect * 1.05))
        if os.path.getsize(temporary) <= LIMIT:
            break
    else:
        os.remove(temporary)
        sys.exit(f"plot.py: error: the picture stays above {LIMIT // 1024} kB")
    os.replace(temporary, PNG)
    print(f"plot.py: wrote {os.path.relpath(PNG, ROOT)} ({os.path.getsize(PNG) // 1024} kB, {width} px wide)")


if __name__ == "__main__":
    main()
