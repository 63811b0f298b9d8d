#!/usr/bin/env python3
"""Routed logic block drawn from the flow's GDS"""

import argparse
import io
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
# The layout of the last make flow, which runs the flow bench under signoff sim at tt
GDS = (ROOT / "build" / "signoff" / "kradex.sim.flow" / "spec" / "flow" / "tt" / "flow" / "results"
       / "asap7" / "kradex_ctrl" / "base" / "6_final.gds")
PIXELS = 500


def render(gds):
    """PNG bytes of the whole layout, every layer in KLayout's default colours"""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    pixels = view.get_pixels_with_options(PIXELS, PIXELS)
    box = view.active_cellview().cell.dbbox()
    return pixels.to_png_data(), box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "plots" / "layout.png"))
    args = parser.parse_args()
    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: {gds} is missing, run the flow first", file=sys.stderr)
        return 1

    # Draw the layout
    print(f"plot_layout: drawing {gds}")
    try:
        data, width, height = render(gds)
    except ImportError:
        print("plot_layout: the klayout Python module is missing", file=sys.stderr)
        return 1
    image = plt.imread(io.BytesIO(data), format="png")

    # Frame it with its size and the run that made it
    figure, axes = plt.subplots(figsize=(5, 5.3), dpi=120)
    axes.imshow(image, interpolation="lanczos")
    axes.set_axis_off()
    axes.set_title(f"kradex_ctrl routed on ASAP7, {width:.1f} x {height:.1f} µm", fontsize=10)
    figure.text(0.5, 0.02, "signoff sim signoff/kradex.toml flow, 6_final.gds", ha="center",
                fontsize=8)
    png = pathlib.Path(args.png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, bbox_inches="tight")

    # Keep the file small with a 64-colour palette, because the routing is dense
    from PIL import Image
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)
    print(f"plot_layout: wrote {png} ({png.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
