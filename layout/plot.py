import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# LAYERS SHOWN
# GDS layer, datatype, fill colour, and whether the fill is solid
LAYERS = [
    ((31, 0), 0x9090ff, False, "NWell"),
    ((1, 0), 0x30c030, True, "Activ"),
    ((14, 0), 0xd0a000, False, "pSD"),
    ((5, 0), 0xe03030, True, "GatPoly"),
    ((8, 0), 0x4060ff, True, "Metal1"),
    ((10, 0), 0xc040c0, True, "Metal2"),
    ((30, 0), 0x20b0b0, True, "Metal3"),
    ((50, 0), 0xe08020, True, "Metal4"),
    ((67, 0), 0x808080, True, "Metal5"),
    ((36, 0), 0x603000, False, "MIM"),
    ((126, 0), 0xb0b040, False, "TopMetal1"),
]
CAPTION = (255, 0)                 # a layer that no drawing uses


def plot(gds, png, caption, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-font", "0")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    top.shapes(layout.layer(CAPTION)).insert(db.DText(caption, box.left, box.top + 4))
    view.clear_layers()
    for (layer, datatype), colour, solid, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = 0xff000000 | colour
        props.frame_color = 0xff000000 | colour
        props.dither_pattern = 0 if solid else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"{CAPTION[0]}/{CAPTION[1]}@{index + 1}"
    props.frame_color = 0xff000000
    view.insert_layer(view.end_layers(), props)
    view.zoom_box(top.dbbox().enlarged(2, 2))
    box = top.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/selpa_mdac1.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/stage1_layout.png"
    if not source.exists():
        raise SystemExit(f"{source}: no layout, run make layout first")
    caption = f"{source.stem}, drawn layout ({source.name} from make layout)"
    plot(source, target, caption)
    print(f"{target}: {target.stat().st_size / 1000:.0f} kB from {source}")
