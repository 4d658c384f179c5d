"""Merged-finger netlist tests."""

import os

import pytest

from layout.merge_fingers import NetlistError, main, merge

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case():
    with open(os.path.join(CASES, "magic_fingers.spice")) as fh:
        return fh.read()


def devices(text):
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "XC":
            out[f[0]] = f
    return out


def params(fields):
    return {k: float(v) for k, _, v in (f.partition("=") for f in fields if "=" in f)}


def test_parallel_fingers_merge():
    text, counts = merge(case())
    d = devices(text)
    assert counts["mos_in"] == 5 and counts["mos_out"] == 3
    # X0, X1 (drain and source swapped) and X2 are one device; X3 (other L) and X4 stay
    x0 = params(d["X0"])
    assert d["X0"][1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert x0["W"] == pytest.approx(10.0)
    assert x0["nf"] == 3
    # X1's drain is on B, so its ad joins the merged source side
    assert x0["ad"] == pytest.approx(0.58 + 0.58 + 0.58)
    assert x0["as"] == pytest.approx(1.16 + 0.58 + 0.58)
    assert x0["pd"] == pytest.approx(4.29 * 3)
    assert x0["ps"] == pytest.approx(8.58 + 4.29 + 4.29)
    assert params(d["X3"])["W"] == pytest.approx(4.0)
    assert params(d["X3"])["L"] == pytest.approx(0.3)
    assert "X1" not in d and "X2" not in d


def test_capacitors_summed_and_others_kept():
    text, counts = merge(case())
    caps = [f for f in devices(text).values() if f[0].startswith("C")]
    values = {tuple(sorted(f[1:3])): float(f[3]) for f in caps}
    assert values[("A", "B")] == pytest.approx(2.0e-15)
    assert values[("A", "VSS")] == pytest.approx(2.0e-16)
    assert counts["cap_in"] == 3 and counts["cap_out"] == 2
    assert counts["cap_sum"] == pytest.approx(2.2e-15)
    assert "X5 A B sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.4" in text
    assert "X6 G VDD VSS sky130_fd_pr__res_high_po_0p35 l=60" in text
    assert text.splitlines()[-1] == ".ends two_fingers"


@pytest.mark.parametrize("bad", [
    "X7 A G B sky130_fd_pr__nfet_01v8 w=4 l=0.15",             # three nets
    "X7 A G B VSS sky130_fd_pr__nfet_01v8 w=4",                 # no l
    "X7 A G B VSS sky130_fd_pr__nfet_01v8 w=4q l=0.15",         # garbled number
    "Cw9 A B",                                                  # no value
    "Q1 A B C npn",                                             # unknown element
])
def test_garbled_line_fails(bad):
    text = case().replace(".ends two_fingers", bad + "\n.ends two_fingers")
    with pytest.raises(NetlistError):
        merge(text)


def test_truncated_netlist_fails(tmp_path):
    cut = case().split("Cw1")[0]
    src = tmp_path / "cut.spice"
    src.write_text(cut)
    with pytest.raises(NetlistError):
        merge(cut)
    assert main([str(src), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_netlist(tmp_path):
    out = tmp_path / "merged" / "two_fingers.spice"
    assert main([os.path.join(CASES, "magic_fingers.spice"), str(out)]) == 0
    assert out.read_text() == merge(case())[0]
