import argparse
import sys

from kite_shift import cells


def listed(logic=False, sized=False):
    names = list(cells.CELLS)
    if logic:
        names = [name for name in names if cells.CELLS[name].pins]
    if sized:
        names = [name for name in names if cells.sized(name)]
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.cells")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("list", help="print the registered cells on one line, in registry order")
    choice = listing.add_mutually_exclusive_group()
    choice.add_argument("--logic", action="store_true", help="only the cells with a signal pin")
    choice.add_argument("--sized", action="store_true", help="only the cells whose module sizes them")
    args = parser.parse_args(argv)
    print(" ".join(listed(args.logic, args.sized)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
