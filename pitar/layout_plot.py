"""The delay line's layout as a small PNG for the datasheet, drawn from the GDS that layout/dcdl.tcl writes.

Run with the Python that has KLayout's module ($PYTHON_EXE):
    $PYTHON_EXE -m pitar.layout_plot build/layout/dcdl.gds doc/img/dcdl_layout.png
"""

import sys
from pathlib import Path

# GDS layer/datatype of the kit's drawing layers, and the colour each is shown in, bottom to top
LAYERS = [
    ((31, 0), "NWell", 0xC8C8FF),
    ((1, 0), "Activ", 0x2CA02C),
    ((5, 0), "GatPoly", 0xD62728),
    ((8, 0), "Metal1", 0x1F77B4),
    ((10, 0), "Metal2", 0xFF7F0E),
    ((30, 0), "Metal3", 0x9467BD),
    ((50, 0), "Metal4", 0x8C564B),
    ((67, 0), "Metal5", 0x17BECF),
    ((126, 0), "TopMetal1", 0x7F7F7F),
]


def render(gds: Path, png: Path, width: int = 1600, height: int = 520) -> None:
    import klayout.lay as lay

    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        # the supply straps hatched sparsely, so the cells show through them
        props.dither_pattern = {"NWell": 5, "TopMetal1": 9}.get(name, 2)
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv: list[str]) -> None:
    if len(argv) != 2:
        raise SystemExit("usage: layout_plot GDS PNG")
    render(Path(argv[0]), Path(argv[1]))


if __name__ == "__main__":
    main(sys.argv[1:])
