#!/usr/bin/env python3
"""Draw the layout picture of meeda_core from its built GDS, in the kit's layer colours.

Usage: python3 doc/plot_layout.py build/gds/meeda_core.gds doc/meeda_core_layout.png
"""
import os
import sys
import tempfile

import klayout.lay as lay
from PIL import Image
from PIL.PngImagePlugin import PngInfo

SIZE = 800


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no such file: {gds}")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "view.png")
        view.save_image(raw, 2 * SIZE, 2 * SIZE)
        image = Image.open(raw).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)

    info = PngInfo()
    info.add_text("Description", f"meeda_core layout, drawn by doc/plot_layout.py from {gds}")
    image.quantize(colors=64).save(png, pnginfo=info, optimize=True)


if __name__ == "__main__":
    main()
