import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift import liberty_reader, views

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ROOT / "lib"

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ATTRIBUTES = ("max_capacitance", "max_transition")
CONSTRAINTS = ("min_pulse_width",)


class QuoteError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    corner: str
    cells: tuple
    pin: str
    what: str
    related: str = ""
    transition: float = None
    load: float = None
    form: str = ".3f"


@dataclass(frozen=True)
class Quote:
    document: str
    text: str
    figures: tuple


def delay(corner, cell, what, transition, load, related="A"):
    return Figure(corner, (cell,), "X", what, related, transition, load)


def max_capacitance(*cells, form=".3f"):
    return Figure("slow", cells, "X", "max_capacitance", form=form)


# figures quoted from the Liberty
QUOTES = (
    Quote("doc/characterisation.md",
          "In the typ library it grows from {} ns at the sharpest ISO_N to {} ns at the slowest.",
          (Figure("typ", ("iso_latch_x1",), "ISO_N", "min_pulse_width", "ISO_N", 0.02),
           Figure("typ", ("iso_latch_x1",), "ISO_N", "min_pulse_width", "ISO_N", 2.0))),
    Quote("doc/cells.md",
          "The Verilog model and the datasheet of lsdn_x4 read its tables at {} pF, and those of lsdn_x1 at {} pF.",
          (Figure("typ", ("lsdn_x4",), "X", "entry_load", "A", form="g"),
           Figure("typ", ("lsdn_x1",), "X", "entry_load", "A", form="g"))),
    Quote("doc/cells.md",
          "In the typ Liberty, with an input transition of 0.1 ns, lsdn_x4 follows A in {} ns rising and {} ns "
          "falling at 0.12 pF, against {} ns and {} ns for lsdn_x1 at 0.03 pF,",
          (delay("typ", "lsdn_x4", "cell_rise", 0.1, 0.12), delay("typ", "lsdn_x4", "cell_fall", 0.1, 0.12),
           delay("typ", "lsdn_x1", "cell_rise", 0.1, 0.03), delay("typ", "lsdn_x1", "cell_fall", 0.1, 0.03))),
    Quote("doc/design_review.rst",
          "lsup_x1 states {} pF and lsup_en_x1 {} pF, lsup_x4 {} pF against its own limit of {} ns, lsdn_x4 the "
          "{} pF at the end of its own grid, and the other cells {} pF.",
          (max_capacitance("lsup_x1"), max_capacitance("lsup_en_x1"), max_capacitance("lsup_x4", form=".3g"),
           Figure("slow", ("lsup_x4",), "X", "max_transition", form="g"), max_capacitance("lsdn_x4", form="g"),
           max_capacitance("lsdn_x1", "iso_lo_x1", "iso_hi_x1", "iso_latch_x1", form="g"))),
)


# liberty corners

@dataclass(frozen=True)
class Corner:
    library: liberty_reader.Library
    raw: liberty_reader.Group
    capacitance: float
    time: float


def read_corner(path):
    path = Path(path)
    try:
        text = path.read_text()
        raw = liberty_reader.parse(text, path)
        scale = liberty_reader.units(raw)
        library = liberty_reader.read_liberty(path)
    except FileNotFoundError:
        raise QuoteError(f"{path}: no such Liberty") from None
    except liberty_reader.ReaderError as error:
        raise QuoteError(str(error)) from None
    return Corner(library, raw, scale.capacitance, scale.time)


def read_corners(lib_dir=LIBRARIES):
    try:
        found = views.liberty_corners()
    except views.ViewsError as error:
        raise QuoteError(str(error)) from None
    return {name: read_corner(Path(lib_dir) / Path(corner.lib).name) for name, corner in found.items()}


def _index(values, wanted, what, where):
    for position, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-12):
            return position
    raise QuoteError(f"{where}: {wanted:g} is no {what} of the table ({', '.join(f'{v:g}' for v in values)})")


def _one_value(figure, cell, corner):
    where = f"{figure.corner} {cell} {figure.pin}"
    view = corner.library.cells.get(cell)
    if view is None:
        raise QuoteError(f"the {figure.corner} Liberty has no cell {cell}")
    if figure.what in TABLES or figure.what == "entry_load":
        arc = next((arc for arc in view.arcs if arc.pin == figure.pin and arc.related_pin == figure.related
                    and arc.timing_type == "combinational"), None)
        if arc is None:
            raise QuoteError(f"{where}: no arc from {figure.related}")
        table = arc.tables["cell_rise" if figure.what == "entry_load" else figure.what]
        if figure.what == "entry_load":
            return table.condition(views.ENTRY)[1]
        row = _index(table.transitions, figure.transition, "input transition", where)
        column = _index(table.loads, figure.load, "load", where)
        return table.values[row][column]
    if figure.what in CONSTRAINTS:
        limit = next((c.rise for c in view.constraints if c.pin == figure.pin and c.timing_type == figure.what), None)
        if limit is None:
            raise QuoteError(f"{where}: no {figure.what}")
        return limit.values[0][_index(limit.related, figure.transition, "transition", where)]
    if figure.what in ATTRIBUTES:
        groups = [group for group in corner.raw.children("cell") if group.name == cell]
        pins = [group for group in groups[0].children("pin") if group.name == figure.pin] if groups else []
        if not pins or figure.what not in pins[0].attributes:
            raise QuoteError(f"{where}: no {figure.what}")
        scale = corner.capacitance if figure.what == "max_capacitance" else corner.time
        return pins[0].number(figure.what) * scale
    raise QuoteError(f"{where}: no figure {figure.what}")


def value(figure, corners):
    corner = corners.get(figure.corner)
    if corner is None:
        raise QuoteError(f"no Liberty of corner {figure.corner}")
    printed = {cell: format(_one_value(figure, cell, corner), figure.form) for cell in figure.cells}
    if len(set(printed.values())) > 1:
        raise QuoteError(f"{figure.what} of {', '.join(f'{cell} {text}' for cell, text in printed.items())} "
                         "differ, so one figure cannot stand for them")
    return next(iter(printed.values()))


def expected(quote, corners):
    wanted = quote.text.count("{}")
    if wanted != len(quote.figures) or re.search(r"\{[^}]", quote.text):
        raise QuoteError(f"{quote.document}: the quote has {wanted} places for {len(quote.figures)} figures")
    return quote.text.format(*(value(figure, corners) for figure in quote.figures))


def _flat(text):
    return " ".join(text.split())


def stale(quotes, corners, root=ROOT):
    found = []
    for quote in quotes:
        path = Path(root) / quote.document
        try:
            document = _flat(path.read_text())
        except FileNotFoundError:
            raise QuoteError(f"{path}: no such document") from None
        try:
            sentence = expected(quote, corners)
        except QuoteError as error:
            found.append((quote.document, str(error)))
            continue
        if _flat(sentence) not in document:
            found.append((quote.document, f"the Liberty now reads '{sentence}'"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.quotes")
    parser.add_argument("--lib", default=str(LIBRARIES))
    args = parser.parse_args(argv)
    try:
        found = stale(QUOTES, read_corners(args.lib))
    except QuoteError as error:
        print(f"kite_shift.quotes: {error}", file=sys.stderr)
        return 1
    for document, problem in found:
        print(f"{document}: {problem}")
    figures = sum(len(quote.figures) for quote in QUOTES)
    if found:
        print(f"quotes: {len(found)} of {len(QUOTES)} sentences disagree with the Liberty")
        return 1
    print(f"quotes: {figures} figures in {len(QUOTES)} sentences agree with the Liberty")
    return 0


if __name__ == "__main__":
    sys.exit(main())
