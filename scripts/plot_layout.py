import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/asap7/echlock_logic/base/6_final.gds"
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
OUTPUT = ROOT / "doc/img/logic_layout.png"

# Routing layers only, each in one solid colour: the cells' own layers would hide the
# wiring at this scale.
COLOURS = {
    "M2": 0x4a90d9,
    "M3": 0xd9534f,
    "M4": 0x5cb85c,
    "M5": 0xf0ad4e,
    "M6": 0x9b59b6,
    "M7": 0x7f8c8d,
}


def main():
    parser = argparse.ArgumentParser(description="picture of the routed logic from the flow's GDS")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--layers", type=Path, default=LAYERS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--pixels", type=int, default=700)
    args = parser.parse_args()

    for path in (args.gds, args.layers):
        if not path.is_file():
            print(f"plot_layout: missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(args.layers))
    view.max_hier()

    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        words = properties.name.split()
        metal = next((word for word in words if word in COLOURS), None)
        visible = metal is not None and "drawing" in words
        properties.visible = visible
        if visible:
            properties.fill_color = properties.frame_color = COLOURS[metal]
            properties.dither_pattern = 0
            properties.transparent = False
            shown += 1
        view.set_layer_properties(layers, properties)
        layers.next()
    if shown == 0:
        print(f"plot_layout: none of {sorted(COLOURS)} named in {args.layers}", file=sys.stderr)
        return 1

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.output), args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    print(f"wrote {args.output} ({args.output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
