import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import top_stretch  # noqa: E402

TOP = """* header comment
.subckt wale_top ref clk_tile
+ vdda vssa
xbias ib_cp ib_vco vdda vssa wale_bias
xvco vctrl ib_vco ph0 ph1 band0 vdda vssa wale_vco
xdiv ph0 fb_clk n0 rst_n vdda vssa wale_div
xpicker ph0 ph1 late_a clk_pick
+ rst_n vdda vssa wale_picker
xoutbuf clk_pick clk_tile vdda vssa wale_outbuf
xcp up dn ib_cp vctrl vdda vssa wale_cp
xline_a ph0 dl_a vtile vdda vssa wale_dline
* LOADS
cw_ph0 ph0 vssa 20f        $ route
cw_ph1 ph1 vssa 20f
cw_up up vssa 4f
.ends wale_top
"""


def test_kept_blocks_and_their_loads():
    part = top_stretch.top_part(TOP)
    lines = [line for line in part.splitlines() if not line.startswith("*")]
    assert lines[:5] == [
        "xbias ib_cp ib_vco vdda vssa wale_bias",
        "xvco vctrl ib_vco ph0 ph1 band0 vdda vssa wale_vco",
        "xdiv ph0 fb_clk n0 rst_n vdda vssa wale_div",
        "xpicker ph0 ph1 late_a clk_pick rst_n vdda vssa wale_picker",
        "xoutbuf clk_pick clk_tile vdda vssa wale_outbuf",
    ]
    assert lines[5:] == ["cw_ph0 ph0 vssa 20f", "cw_ph1 ph1 vssa 20f"]


def test_unknown_block_fails():
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(TOP.replace("xline_a", "xspare"))


def test_missing_block_fails():
    text = TOP.replace("xdiv ph0 fb_clk n0 rst_n vdda vssa wale_div\n", "")
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(text)


def test_other_element_fails():
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(TOP.replace("cw_up up vssa 4f", "rw_up up vssa 40"))


def test_missing_subcircuit_fails():
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(TOP.replace("wale_top", "wale_other"))
