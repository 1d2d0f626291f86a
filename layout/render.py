"""PNG of the drawn sampler for the datasheet, from build/layout/sampler.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def render(gds, png, width=1200):
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    render(ROOT / "build" / "layout" / "sampler.gds", ROOT / "doc" / "sampler_layout.png")
