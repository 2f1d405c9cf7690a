import pytest

from model.deck import DeckError, fill_deck, fill_text


def test_parameters_are_filled_or_refused():
    deck = ".title\n.param e1=0.6n e2 = 0.8n tstart={2*e1}\nvref a 0 {e1}\n"
    filled = fill_text(deck, {"e2": "1.1n", "tstart": 5e-9})
    assert ".param e1=0.6n e2 = 1.1n tstart=5e-09" in filled
    assert "vref a 0 {e1}" in filled
    with pytest.raises(DeckError):
        fill_text(deck, {"e9": "1n"})


def test_only_param_lines_are_filled():
    deck = ".param vdd=1.8\nvsup vdd 0 vdd=2\n"
    filled = fill_text(deck, {"vdd": 1.71})
    assert filled.splitlines() == [".param vdd=1.71", "vsup vdd 0 vdd=2"]


def test_numbers_keep_their_precision():
    filled = fill_text(".param tclk=1\n", {"tclk": 1.2345678901e-9})
    assert ".param tclk=1.2345678901e-09" in filled


def test_tokens_and_target(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* bench\n.include $SIGNOFF_HEADER\n.param n=8\n")
    target = fill_deck(template, tmp_path / "run" / "deck.sp", {"n": 16}, {"$SIGNOFF_HEADER": "/corner/h.spice"})
    assert target.read_text() == "* bench\n.include /corner/h.spice\n.param n=16\n"
    with pytest.raises(FileNotFoundError):
        fill_deck(tmp_path / "missing.sp", tmp_path / "out.sp", {})
