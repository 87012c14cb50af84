"""Small PNG of each routed block from the flow's own picture of it (reports/.../final_all.webp.png)."""
import pathlib
import sys

from PIL import Image

SIZE = 480


def main(argv):
    if len(argv) < 3:
        print("usage: picture.py OUT DOC BLOCK...", file=sys.stderr)
        return 2
    out, doc = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    for block in argv[2:]:
        source = out / block / "reports" / "asap7" / block / "base" / "final_all.webp.png"
        if not source.is_file():
            print(f"picture: {source} is missing", file=sys.stderr)
            return 1
        image = Image.open(source).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)
        image.quantize(colors=64).save(doc / f"flow_{block}.png", optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
