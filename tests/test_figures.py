import pytest

from icefall.figures import add, number


def test_number_reads_a_printed_figure():
    assert number("-1.25e-3") == pytest.approx(-1.25e-3)
    assert number("42") == 42.0


@pytest.mark.parametrize("text, said", [("4o.2", "not a number"), ("", "not a number"), (None, "not a number"),
                                        ("nan", "not finite"), ("-inf", "not finite")])
def test_number_refuses_garbled_text(text, said):
    with pytest.raises(ValueError, match=said):
        number(text)


def test_add_enters_each_figure_once():
    figures = {}
    add(figures, "fc_hz", "106.3")
    add(figures, "error_db", "0.033")
    assert figures == {"fc_hz": 106.3, "error_db": 0.033}
    with pytest.raises(ValueError, match="fc_hz printed twice"):
        add(figures, "fc_hz", "99")
    assert figures["fc_hz"] == 106.3


def test_add_leaves_nothing_for_a_garbled_figure():
    figures = {}
    with pytest.raises(ValueError):
        add(figures, "fc_hz", "1O6")
    assert figures == {}
