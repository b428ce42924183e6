import argparse
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 1400, 600


def render(gds, png, width=WIDTH, height=HEIGHT):
    """Write a PNG of a GDS file's top cell as KLayout draws it, every layer shown."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no such file {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return Path(png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m feltile.render", description="Render a GDS file to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    parser.add_argument("--height", type=int, default=HEIGHT)
    args = parser.parse_args(argv)
    try:
        print(render(args.gds, args.png, args.width, args.height))
    except (FileNotFoundError, RuntimeError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
