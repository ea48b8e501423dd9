"""Draw the LNA's analog blocks on SKY130 with klayout.db: python3 layout/draw.py [--png] [CELL ...]"""
import os
import sys

from ds_bias import ds_bias
from ds_out import ds_out
from lna_core import lna_core

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


BLOCKS = {"lna_core": lna_core, "ds_out": ds_out, "ds_bias": ds_bias}


def png(gds, path):
    """A view of the drawn block with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1000, 700)


def main(args):
    """Each named block (default all) to build/gds/; --png also renders layout/CELL.png."""
    names = [a for a in args if not a.startswith("--")] or list(BLOCKS)
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for name in names:
        gds = os.path.join(out, name + ".gds")
        BLOCKS[name]().save(gds)
        print(f"{name}: {gds}")
        if "--png" in args:
            png(gds, os.path.join(ROOT, "layout", name + ".png"))


if __name__ == "__main__":
    main(sys.argv[1:])
