import dataclasses
import shutil
from pathlib import Path

import pytest

from kite_shift import quotes
from kite_shift.quotes import Figure, Quote, QuoteError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "kite_shift_typ_1p20V_3p30V_25C.lib"
SLOW = "kite_shift_slow_1p08V_3p00V_125C.lib"


@pytest.fixture(scope="module")
def committed():
    return quotes.read_corners(ROOT / "lib")


def edited(tmp_path, name, cell, old, new):
    # the committed libraries with the first 'old' after the start of one cell made 'new'
    lib = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", lib)
    path = lib / name
    text = path.read_text()
    at = text.index(old, text.index(f"cell ({cell})"))
    path.write_text(text[:at] + new + text[at + len(old):])
    return lib


# the committed documents

def test_committed_documents_quote_the_committed_liberty(committed):
    assert quotes.stale(quotes.QUOTES, committed) == []


def test_main_passes_on_the_committed_liberty(capsys):
    assert quotes.main([]) == 0
    assert "agree with the Liberty" in capsys.readouterr().out


@pytest.mark.parametrize("quote, figure", [(quote, figure) for quote in quotes.QUOTES for figure in quote.figures],
                         ids=lambda item: getattr(item, "document", None) or getattr(item, "what", ""))
def test_every_quoted_figure_is_checked(committed, monkeypatch, quote, figure):
    original = quotes._one_value
    monkeypatch.setattr(quotes, "_one_value", lambda f, cell, corner: original(f, cell, corner) * (
        1.05 if f == figure else 1.0))
    assert [document for document, _ in quotes.stale([quote], committed)] == [quote.document]


# a changed Liberty

LSDN_X4_RISE = quotes.delay("typ", "lsdn_x4", "cell_rise", 0.1, 0.12)
LSUP_EN_X1_LIMIT = quotes.max_capacitance("lsup_en_x1")
PULSE = Figure("typ", ("iso_latch_x1",), "ISO_N", "min_pulse_width", "ISO_N", 2.0)


def printed(committed, figure):
    # the committed figure as the Liberty prints it, to be replaced in a copy
    number = quotes._one_value(figure, figure.cells[0], committed[figure.corner])
    if figure.what == "max_capacitance":
        number /= committed[figure.corner].capacitance
    return f"{number:.6g}" if figure.what == "max_capacitance" else f"{number:.5g}"


def test_changed_delay_names_the_sentence(tmp_path, capsys, committed):
    changed = float(printed(committed, LSDN_X4_RISE)) + 0.01
    lib = edited(tmp_path, TYPICAL, "lsdn_x4", printed(committed, LSDN_X4_RISE), f"{changed:.5g}")
    found = quotes.stale(quotes.QUOTES, quotes.read_corners(lib))
    assert len(found) == 1
    assert found[0][0] == "doc/cells.md" and f"lsdn_x4 follows A in {changed:.3f} ns rising" in found[0][1]
    assert quotes.main(["--lib", str(lib)]) == 1
    assert "1 of 4 sentences disagree" in capsys.readouterr().out


@pytest.mark.parametrize("offset, agrees", [(0.00049, True), (0.00051, False)])
def test_delay_either_side_of_the_printed_digit(tmp_path, committed, offset, agrees):
    quoted = round(float(printed(committed, LSDN_X4_RISE)), 3)
    lib = edited(tmp_path, TYPICAL, "lsdn_x4", printed(committed, LSDN_X4_RISE), f"{quoted + offset:.5f}")
    assert (quotes.stale(quotes.QUOTES, quotes.read_corners(lib)) == []) == agrees


@pytest.mark.parametrize("offset, agrees", [(1e-7, True), (-1e-7, False)])
def test_max_capacitance_either_side_of_the_printed_digit(tmp_path, committed, offset, agrees):
    quoted = round(float(printed(committed, LSUP_EN_X1_LIMIT)), 3)
    lib = edited(tmp_path, SLOW, "lsup_en_x1", f"max_capacitance : {printed(committed, LSUP_EN_X1_LIMIT)}",
                 f"max_capacitance : {quoted - 0.0005 + offset:.7f}")
    assert (quotes.stale(quotes.QUOTES, quotes.read_corners(lib)) == []) == agrees


def test_changed_pulse_width_names_the_sentence(tmp_path, committed):
    changed = float(printed(committed, PULSE)) + 0.02
    lib = edited(tmp_path, TYPICAL, "iso_latch_x1", printed(committed, PULSE), f"{changed:.5g}")
    found = quotes.stale(quotes.QUOTES, quotes.read_corners(lib))
    assert [document for document, _ in found] == ["doc/characterisation.md"]
    assert f"to {changed:.3f} ns at the slowest" in found[0][1]


# figures that cannot be read

@pytest.mark.parametrize("cells", [("lsdn_x1", "lsdn_x4"), ("lsdn_x4", "lsdn_x1")])
def test_cells_that_differ_cannot_share_a_figure(committed, cells):
    quote = Quote("doc/design_review.rst", "{} pF", (Figure("slow", cells, "X", "max_capacitance", form="g"),))
    found = quotes.stale([quote], committed)
    assert len(found) == 1 and "differ" in found[0][1]


def test_figure_off_the_grid_is_reported(committed):
    figure = quotes.delay("typ", "lsdn_x4", "cell_rise", 0.15, 0.12)
    found = quotes.stale([Quote("doc/cells.md", "{} ns", (figure,))], committed)
    assert len(found) == 1 and "0.15 is no input transition" in found[0][1]


def test_cell_missing_from_the_liberty_is_reported(committed):
    figure = quotes.delay("typ", "nokit_x1", "cell_rise", 0.1, 0.03)
    found = quotes.stale([Quote("doc/cells.md", "{} ns", (figure,))], committed)
    assert found == [("doc/cells.md", "the typ Liberty has no cell nokit_x1")]


def test_quote_with_too_few_places_is_reported(committed):
    quote = dataclasses.replace(quotes.QUOTES[0], text="grows from {} ns")
    found = quotes.stale([quote], committed)
    assert len(found) == 1 and "1 places for 2 figures" in found[0][1]


def test_missing_document_fails(committed):
    quote = dataclasses.replace(quotes.QUOTES[0], document="doc/nokit.md")
    with pytest.raises(QuoteError, match="no such document"):
        quotes.stale([quote], committed)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(QuoteError, match="no such Liberty"):
        quotes.read_corners(tmp_path)


def test_garbled_liberty_fails(tmp_path):
    lib = edited(tmp_path, TYPICAL, "lsdn_x4", "cell_rise (delay_template_5x5) {", "cell_rise (delay_template_5x5")
    with pytest.raises(QuoteError):
        quotes.read_corners(lib)
