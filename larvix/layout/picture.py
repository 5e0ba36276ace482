"""PNG picture of a GDS cell with the kit's layer colours (klayout.lay, no window)."""
import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from larvix.layout.pcells import KIT, LayoutError

# Drawing settings are fixed here rather than left to the view's defaults. The cell bitmap
# cache is off: it draws a repeated cell once, at the sub-pixel offset of whichever instance
# comes first, and pastes that for the rest, so the picture followed the instance order.
RENDER = {
    "drawing-workers": "1",
    "bitmap-oversampling": "1",
    "highres-mode": "false",
    "bitmap-caching": "false",
    "background-color": "#000000",
}


def picture(gds, png, width=900):
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"missing layout {gds}: run `make layout`")
    lyp = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise LayoutError(f"missing layer properties {lyp}")
    view = lay.LayoutView()
    for name, value in RENDER.items():
        view.set_config(name, value)
    try:
        view.load_layout(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"cannot read layout {gds}: {error}") from None
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
    # one sample a pixel, lines one pixel wide, the fitted box
    view.save_image_with_options(str(png), width, height, 1, 1, 1.0, db.DBox(), False)
    name_generator(png, f"larvix.layout.picture (make pictures) from {gds.name}")


def rescaled(source, png, width=900):
    """A smaller copy of a PNG that a tool drew, such as the flow's picture of a routed block."""
    from PIL import Image, UnidentifiedImageError
    source = Path(source)
    if not source.is_file():
        raise LayoutError(f"missing picture {source}: run `make logic`")
    try:
        with Image.open(source) as image:
            height = max(1, round(image.height * width / image.width))
            small = image.convert("RGB").resize((width, height), Image.LANCZOS)
            small.quantize(colors=64).save(png, optimize=True)
    except (UnidentifiedImageError, OSError) as error:
        raise LayoutError(f"cannot read picture {source}: {error}") from None
    name_generator(png, f"larvix.layout.picture (make pictures) from {source.name}")


def name_generator(png, text):
    """Put a tEXt chunk 'Software: TEXT' right after the PNG's header chunk."""
    data = Path(png).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise LayoutError(f"{png} is not a PNG file")
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + b"Software\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    Path(png).write_bytes(data[:end] + chunk + data[end:])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", help="the layout, or with --rescale a PNG of it")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=900)
    ap.add_argument("--rescale", action="store_true", help="copy a tool's PNG at this width")
    args = ap.parse_args(argv)
    (rescaled if args.rescale else picture)(args.gds, args.png, args.width)
    print(f"picture of {args.gds} -> {args.png}")


if __name__ == "__main__":
    main()
