import argparse
import sys
from pathlib import Path

from hyadb import spec

ROOT = Path(__file__).resolve().parent.parent  # holds designs/


def size(arguments):
    try:
        request = spec.load(arguments.design)
    except ValueError as error:
        print(f"hyadb: {error}", file=sys.stderr)
        return 2

    # imported here so that a rejected design input is reported without them
    from hyadb import sizing, views

    if request.gain.auto_segments:
        print(spec.auto_choice(request.gain))

    try:
        design = sizing.size(request)
        written = views.write(design, arguments.out)
    except ValueError as error:
        print(f"hyadb: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hyadb", description="Sizing of linear-in-dB VGAs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    sizer = commands.add_parser("size", help="size a block from its design input and write its views")
    sizer.add_argument("design", type=Path, metavar="DESIGN", help="design input, such as designs/vga.toml")
    sizer.add_argument("--out", type=Path, default=ROOT, metavar="ROOT",
                       help=f"repository root that the views are written under (default {ROOT})")
    sizer.set_defaults(run=size)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
