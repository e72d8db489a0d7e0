# writes doc/plots/vga_ota.png, vga_cmfb.png and vga_array.png from build/gds
# run as $PYTHON_EXE doc/plots/layouts.py after make layout
import os
import sys

import klayout.lay as lay

BLOCKS = ("vga_ota", "vga_cmfb", "vga_array")
LONG_SIDE = 600

here = os.path.dirname(os.path.abspath(__file__))
gds_dir = os.path.normpath(os.path.join(here, "..", "..", "build", "gds"))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# a missing .lyp would silently give klayout's default colours
inputs = [os.path.join(gds_dir, name + ".gds") for name in BLOCKS] + [lyp]
missing = [path for path in inputs if not os.path.isfile(path)]
if missing:
    sys.exit("layouts.py: missing " + ", ".join(missing))

for name in BLOCKS:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(os.path.join(gds_dir, name + ".gds"), True)
    view.load_layer_props(lyp)
    view.max_hier()

    # 1 % margin keeps the outer edges in the picture
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.01 * max(box.width(), box.height()))
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.save_image_with_options(os.path.join(here, name + ".png"), width, height, 0, 0, 0, box, False)
