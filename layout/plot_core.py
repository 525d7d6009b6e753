# ==============================================================================================================
# plot_core: PNG of the drawn core from its GDS, KLayout
# ==============================================================================================================
"""Renders build/gds/sienca_core.gds to doc/sienca_core.png with KLayout's layer colours."""
import os
import pathlib
import sys

try:
    import klayout.lay as lay          # $PYTHON_EXE
except ImportError:
    import pya as lay                  # klayout -zz -r layout/plot_core.py

# ---------------------------------------------------------------- files and layers
ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sienca_core.gds"
PNG = ROOT / "doc" / "sienca_core.png"
# the kit's layer colours
LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (14, 0)}   # no vias, no text


# ---------------------------------------------------------------- render
def main(gds=GDS, png=PNG, width=1200):
    if not pathlib.Path(gds).exists():
        sys.exit(f"plot_core: {gds} is missing (make gds)")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        p.visible = (p.source_layer, p.source_datatype) in SHOWN
        view.set_layer_properties(it, p)
        it.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    print(f"plot_core: {png} ({png.stat().st_size // 1024} KB)")


if __name__ == "__main__":
    main()
