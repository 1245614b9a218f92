"""Picture of the routed logic from the flow's GDS, drawn with KLayout's own renderer."""
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/asap7/echlock_logic/base/6_final.gds"
LAYERS = Path("/opt/orfs/flow/platforms/asap7/KLayout/asap7.lyp")
OUTPUT = ROOT / "doc/img/logic_layout.png"

# Metal drawing layers only: the cells' own layers would hide the wiring at this scale.
SHOWN = {"M1", "M2", "M3", "M4", "M5", "M6", "M7"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--layers", type=Path, default=LAYERS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--pixels", type=int, default=600)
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
        visible = "drawing" in words and bool(SHOWN.intersection(words))
        properties.visible = visible
        shown += visible
        view.set_layer_properties(layers, properties)
        layers.next()
    if shown == 0:
        print(f"plot_layout: none of {sorted(SHOWN)} named in {args.layers}", file=sys.stderr)
        return 1

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.output), args.pixels, args.pixels)
    print(f"wrote {args.output} ({args.output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
