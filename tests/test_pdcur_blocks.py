import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import pdcur_blocks  # noqa: E402

DECK = """pdcur
.subckt clavenn ref_clk pd
+ vdd_cp vdd_vco vss
xrefbuf ref_clk pd ref_d ref_logic vdd_cp vss refbuf
xvco tank_p tank_n vctrl vvar vdd_vco vss vco
cw_vctrl vctrl vss 15f
.ends clavenn
vdd_cp vdd_cp 0 {vdd}
.tran 50p 20n
.end
"""


def log(values):
    return "\n".join(f"{name:<20}=  {value:.6e} from=  7.5e-09 to=  2.0e-08" for name, value in values.items())


def test_split_supplies():
    text, names = pdcur_blocks.split_supplies(DECK)
    assert names == ["xrefbuf", "xvco"]
    assert "xrefbuf ref_clk pd ref_d ref_logic sup_xrefbuf vss refbuf" in text
    assert "xvco tank_p tank_n vctrl vvar sup_xvco vss vco" in text
    assert "+ vdd_cp vdd_vco vss" in text
    assert ".global sup_xrefbuf sup_xvco" in text
    assert text.index("vsup_xvco sup_xvco 0 {vdd}") < text.rindex(".end")
    assert "avg i(vsup_xrefbuf) from={1n+1/fref} to={1n+3/fref}" in text


def test_read_currents():
    values = {"static_xrefbuf": -5e-8, "avg_xrefbuf": -8.8e-6, "static_xvco": -29.3e-6, "avg_xvco": -29.2e-6}
    values |= {f"{kind}_{supply}": 0.0 for kind in ("static", "avg") for supply in pdcur_blocks.SUPPLIES}
    values["avg_vdd_vco"] = -5.5e-9
    rows = pdcur_blocks.read_currents(log(values), ["xrefbuf", "xvco"])
    assert rows["xrefbuf"] == pytest.approx((0.05, 8.8))
    assert rows["xvco"] == pytest.approx((29.3, 29.2))
    assert rows["vdd_vco"] == pytest.approx((0.0, 0.0055))


def test_no_top_level():
    with pytest.raises(pdcur_blocks.BlocksError):
        pdcur_blocks.split_supplies("pdcur\nvdd vdd 0 1\n.end\n")


def test_missing_current():
    values = {"static_xrefbuf": -5e-8, "avg_xrefbuf": -8.8e-6}
    with pytest.raises(pdcur_blocks.BlocksError):
        pdcur_blocks.read_currents(log(values), ["xrefbuf"])


def test_garbled_current():
    text = log({"static_xrefbuf": -5e-8}) + "\navg_xrefbuf = failed\n"
    with pytest.raises(pdcur_blocks.BlocksError):
        pdcur_blocks.read_currents(text, ["xrefbuf"])


def test_missing_deck(tmp_path):
    assert pdcur_blocks.main(["pdcur_blocks.py", str(tmp_path / "spec" / "pdcur" / "ss" / "run.sp")]) == 1
