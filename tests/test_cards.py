from pathlib import Path

import pytest

from kite_shift import cards
from kite_shift.cards import CardError

CASES = Path(__file__).parent / "cases" / "cards"


def test_oxide_of_the_first_card():
    oxide = cards.oxide("sg13_hv_nmos", CASES)
    assert oxide.cox == pytest.approx(4.0 * cards.VACUUM / 8.0e-9)
    assert oxide.overlap == pytest.approx(4.0 * cards.VACUUM / 8.0e-9 * 5.0e-8)


def test_gate_of_one_device_by_hand():
    # 4.43 fF/um2 over 1 um by 0.45 um, and 0.22 fF/um of overlap on each side
    oxide = cards.oxide("sg13_hv_nmos", CASES)
    assert oxide.gate(1.0, 0.45) == pytest.approx(1.992e-15 + 0.443e-15, rel=2e-3)


def test_card_without_a_parameter():
    with pytest.raises(CardError, match="no parameter toxovo"):
        cards.oxide("sg13_hv_pmos", CASES)


def test_device_without_a_card_file():
    with pytest.raises(CardError, match="no such model file"):
        cards.oxide("sg13_lv_nmos", CASES)


def test_device_of_no_card():
    with pytest.raises(CardError, match="no model card"):
        cards.oxide("nokit_nmos", CASES)


def test_garbled_value():
    block = "+ toxo = 'abc*sg13g2_hv_nmos_toxo'"
    with pytest.raises(CardError, match="does not start with a number"):
        cards.parameter(block, "toxo", "case")


def test_value_that_is_not_positive():
    with pytest.raises(CardError, match="not positive"):
        cards.parameter("+ lov = 0.0", "lov", "case")


def test_key_is_not_taken_from_a_longer_name():
    with pytest.raises(CardError, match="no parameter toxo"):
        cards.parameter("+ toxovo = 1e-9", "toxo", "case")


def test_model_missing():
    with pytest.raises(CardError, match="no .model"):
        cards.model_block(".model other psp103va\n", "sg13g2_hv_nmos_psp", "case")


def test_kit_cards():
    # the thick oxide of the kit is 7.43 nm for the NMOS and 6.95 nm for the PMOS
    nmos, pmos = cards.oxide("sg13_hv_nmos"), cards.oxide("sg13_hv_pmos")
    assert nmos.cox == pytest.approx(3.9 * cards.VACUUM / 7.4256e-9)
    assert pmos.cox == pytest.approx(3.9 * cards.VACUUM / 6.945e-9)


def test_missing_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CardError, match="PDK_ROOT"):
        cards.oxide("sg13_hv_nmos")
