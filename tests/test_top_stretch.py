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
xlpf vctrl preset vdda vssa wale_lpf
xline_a ph0 dl_a vtile vdda vssa wale_dline
* LOADS
cw_ph0 ph0 vssa 20f        $ route
cw_ph1 ph1 vssa 20f
cw_up up vssa 4f
.ends wale_top
"""


KEPT = ("xbias", "xvco", "xdiv", "xpicker", "xoutbuf")


def test_kept_blocks_and_their_loads():
    part = top_stretch.top_part(TOP, KEPT)
    lines = [line for line in part.splitlines() if not line.startswith("*")]
    assert lines[:5] == [
        "xbias ib_cp ib_vco vdda vssa wale_bias",
        "xvco vctrl ib_vco ph0 ph1 band0 vdda vssa wale_vco",
        "xdiv ph0 fb_clk n0 rst_n vdda vssa wale_div",
        "xpicker ph0 ph1 late_a clk_pick rst_n vdda vssa wale_picker",
        "xoutbuf clk_pick clk_tile vdda vssa wale_outbuf",
    ]
    assert lines[5:] == ["cw_ph0 ph0 vssa 20f", "cw_ph1 ph1 vssa 20f"]


def test_pump_brings_its_wire_loads():
    part = top_stretch.top_part(TOP, KEPT + ("xcp",))
    assert "xcp up dn ib_cp vctrl vdda vssa wale_cp" in part.splitlines()
    assert "cw_up up vssa 4f" in part.splitlines()
    assert "wale_lpf" not in part


def test_run_and_search_differ_by_the_filter_alone():
    assert set(top_stretch.RUN_BLOCKS) - set(top_stretch.SEARCH_BLOCKS) == {"xlpf"}
    assert set(top_stretch.SEARCH_BLOCKS) < set(top_stretch.RUN_BLOCKS)


def test_shipped_top_gives_both_parts():
    text = top_stretch.TOP.read_text()
    assert "wale_lpf" in top_stretch.top_part(text, top_stretch.RUN_BLOCKS)
    assert "wale_lpf" not in top_stretch.top_part(text, top_stretch.SEARCH_BLOCKS)


def phase_wire_loads(path):
    """Capacitance to vssa on each phase net of a block file, in fF."""
    loads = {}
    for line in path.read_text().splitlines():
        tokens = line.split("$", 1)[0].split()
        if len(tokens) == 4 and tokens[0].lower().startswith("c") and tokens[2] == "vssa" \
                and tokens[1] in ["ph%d" % phase for phase in range(10)]:
            assert tokens[3].endswith("f"), line
            loads[tokens[1]] = loads.get(tokens[1], 0.0) + float(tokens[3][:-1])
    return loads


def test_every_phase_carries_the_same_wire_estimate():
    # The route estimates of wale_top and the ring's own wire and dummy routes together
    total = {"ph%d" % phase: 0.0 for phase in range(10)}
    for block in ("wale_top", "wale_vco"):
        for net, value in phase_wire_loads(ROOT / "blocks" / ("%s.spice" % block)).items():
            total[net] += value
    assert total["ph0"] > 0
    assert all(value == pytest.approx(total["ph0"]) for value in total.values()), total


def test_unknown_block_fails():
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(TOP.replace("xline_a", "xspare"), KEPT)


def test_missing_block_fails():
    text = TOP.replace("xdiv ph0 fb_clk n0 rst_n vdda vssa wale_div\n", "")
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(text, KEPT)


def test_other_element_fails():
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(TOP.replace("cw_up up vssa 4f", "rw_up up vssa 40"), KEPT)


def test_missing_subcircuit_fails():
    with pytest.raises(top_stretch.BenchError):
        top_stretch.top_part(TOP.replace("wale_top", "wale_other"), KEPT)
