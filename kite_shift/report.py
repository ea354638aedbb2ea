import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift import cells, handcalc, sizing
from kite_shift import template as frame_template
from kite_shift.corners import cores

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kite_shift.toml"
WORK = ROOT / "build" / "report"
OUT = ROOT / "build" / "doc" / "hand_analysis.md"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
LIMIT = 0.20
TIMEOUT = 900

# The document keeps this order of sections, and a cell that it does not name
# follows in the order of the registry.
ORDER = ("lsup_x1", "lsup_en_x1", "iso_lo_x1", "iso_hi_x1", "iso_latch_x1", "lsup_x4", "lsdn_x1", "lsdn_x4")


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    hand: float
    simulated: float

    @property
    def difference(self):
        if self.simulated == 0:
            return math.inf
        return (self.hand - self.simulated) / abs(self.simulated)

    @property
    def flagged(self):
        return abs(self.difference) > LIMIT


def analysed():
    names = [name for name in cells.CELLS if hasattr(cells.module(name), "section")]
    return sorted(names, key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))


def bench_figures():
    benches = {}
    for name in analysed():
        for bench, figures in cells.module(name).FIGURES.items():
            benches.setdefault(bench, {}).update(dict.fromkeys(figures))
    return {bench: tuple(figures) for bench, figures in benches.items()}


def parse_figures(text, names, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{where}: {match.group(1)} is '{match.group(2)}', not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{where}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{where}: no figure {', '.join(missing)}")
    return found


def simulate(bench, corner, names, work=WORK):
    out = Path(work) / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ReportError(f"{' '.join(command)}: no result after {TIMEOUT} s") from None
    # Accept exit 1, which signoff sim gives while rows of cells not drawn yet
    # stay unmeasured, and let the figures decide.
    if result.returncode not in (0, 1) or f"{bench} {corner}: ngspice" in result.stdout:
        raise ReportError(f"{' '.join(command)}: exit {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")
    log = out / "spec" / bench / corner / "run.log"
    if not log.exists():
        raise ReportError(f"{log}: signoff sim left no log")
    return parse_figures(log.read_text(errors="replace"), names, log)


def simulate_all(corners, work=WORK, jobs=None):
    jobs = jobs or cores()
    benches = bench_figures()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {(bench, corner): pool.submit(simulate, bench, corner, names, work)
                   for corner in corners for bench, names in benches.items()}
    figures = {corner: {} for corner in corners}
    for (bench, corner), future in futures.items():
        figures[corner].update(future.result())
    return figures


def compared_rows(hand, simulated, corners, compared):
    return [Row(corner, figure, hand[corner][figure], simulated[corner][figure])
            for corner in corners for figure in compared]


def worst(rows):
    if not rows:
        raise ReportError("no rows to compare")
    return max(rows, key=lambda row: abs(row.difference))


def finger_count(fingers):
    return "one finger" if fingers == 1 else f"{fingers} fingers"


def volts(value):
    return f"{value:.3f}"


def nanoseconds(value):
    return f"{value:.2f}"


def listed(names):
    names = list(names)
    if not names:
        return "no corner"
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def differences(compared):
    flagged = [row for row in compared if row.flagged]
    if not flagged:
        largest = worst(compared)
        return [f"No hand figure differs from the simulation by more than {LIMIT:.0%}. The largest difference is "
                f"{largest.difference:+.1%}, for {largest.figure} at {largest.corner}."]
    return [f"These figures differ from the simulation by more than {LIMIT:.0%}.", ""] + markdown_table(
        ("Corner", "Figure", "Hand", "Simulated", "Difference"),
        [(row.corner, row.figure, volts(row.hand), volts(row.simulated), f"{row.difference:+.0%}")
         for row in flagged])


def sizes_table(size):
    return markdown_table(("Device", "Model", "W (um)", "L (um)", "Fingers"),
                          [(name, s.model, f"{s.w_um:g}", f"{s.l_um:g}", str(s.fingers)) for name, s in size.items()])


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def heading():
    return [
        "# Hand analysis",
        "",
        "This file is generated by kite_shift.report (`make report`). The hand figures come from kite_shift.handcalc, "
        "kite_shift.sizing and the module of each cell under kite_shift.cells, with the level-1 table in "
        "handcalc/level1.toml. The simulated figures come from "
        "`signoff sim signoff/kite_shift.toml vtc`, `signoff sim signoff/kite_shift.toml fight` and "
        "`signoff sim signoff/kite_shift.toml isolation` at each corner, "
        "run by the same command on build/extracted/CELL.spice, the netlists that `signoff extract` writes from the "
        "layouts committed with this file.",
    ]


def book_nand():
    return [
        "",
        "## The book's three-input NAND",
        "",
        "The same solver gives the switching thresholds of Figure 6.46 of the book. They are printed for context and "
        "judge nothing.",
        "",
        "```",
        handcalc.nand3_report().rstrip(),
        "```",
        "",
    ]


def render(table, supplies, rows, figures, corners):
    text = heading()
    for name in analysed():
        text += cells.module(name).section(table, supplies, rows, figures, corners)
    return "\n".join(text + book_nand())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.report")
    parser.add_argument("--table", default=str(sizing.TABLE))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=None, help="signoff sim runs side by side, one per core by default")
    args = parser.parse_args(argv)
    try:
        table = handcalc.load_table(args.table)
        supplies = sizing.load_supplies()
        corners = list(supplies)
        figures = simulate_all(corners, jobs=args.jobs)
        frame = frame_template.load()
        rows = {**frame["rows"], **frame_template.window_rows(frame)}
        text = render(table, supplies, rows, figures, corners)
    except (ReportError, handcalc.HandcalcError, sizing.SizingError, frame_template.TemplateError) as error:
        print(f"kite_shift.report: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
