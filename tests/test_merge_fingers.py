"""Merged-finger netlist tests."""

import os
from collections import defaultdict

import pytest

from layout.merge_fingers import NetlistError, main, merge

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SCALE = {"f": 1e-15}


def case():
    with open(os.path.join(CASES, "magic_fingers.spice")) as fh:
        return fh.read()


def lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+"):
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def devices(text):
    out = {}
    for line in lines(text):
        f = line.split()
        if f and f[0][0] in "XC":
            out[f[0]] = f
    return out


def params(fields):
    return {k.lower(): float(v) for k, _, v in (f.partition("=") for f in fields if "=" in f)}


def mos(text):
    """Per instance: (d, g, s, b, model), its parameters; m defaults to 1."""
    out = {}
    for name, f in devices(text).items():
        if name.startswith("X") and "fet" in f[5]:
            p = params(f)
            p.setdefault("m", 1.0)
            p.setdefault("nf", 1.0)
            out[name] = (tuple(f[1:6]), p)
    return out


def copies(text):
    """Copies of each device as drawn: nets in order, size and junctions."""
    out = defaultdict(float)
    for nets, p in mos(text).values():
        out[nets + tuple(p[k] for k in ("l", "w", "nf", "ad", "as", "pd", "ps"))] += p["m"]
    return dict(out)


def totals(text):
    """Per net: W, ad+as and pd+ps over every copy."""
    out = defaultdict(float)
    for (d, g, s, b, model), p in mos(text).values():
        out[(model, g, "w")] += p["m"] * p["w"]
        out[(d, "a")] += p["m"] * p["ad"]
        out[(s, "a")] += p["m"] * p["as"]
        out[(d, "p")] += p["m"] * p["pd"]
        out[(s, "p")] += p["m"] * p["ps"]
    return dict(out)


def test_fingers_keep_their_body_networks():
    # The kit's models give each instance one fixed body network (rbodymod = 1): summed
    # into one instance of nf = 6 the off switch had one network for six fingers.
    # Copies (m) keep one a finger, with drain and source as read.
    text, counts = merge(case())
    assert copies(text) == copies(case())
    assert totals(text) == pytest.approx(totals(case()))


def test_equal_fingers_join_and_others_stay_apart():
    text, counts = merge(case())
    d = mos(text)
    assert counts["mos_in"] == 12 and counts["mos_out"] == 10
    # X4 and X6 (a to b) join, X3 and X5 (b to a) join; the end fingers X2 and X7,
    # with their larger outer junction, and the two dummies stay as read
    assert d["X4"][1]["m"] == 2 and d["X3"][1]["m"] == 2
    assert d["X4"][0] == ("a", "gn", "b", "VSS", "sky130_fd_pr__nfet_01v8_lvt")
    assert d["X3"][0] == ("b", "gn", "a", "VSS", "sky130_fd_pr__nfet_01v8_lvt")
    assert d["X2"][1]["as"] == pytest.approx(1.45) and d["X2"][1]["m"] == 1
    assert d["X7"][1]["ad"] == pytest.approx(1.45) and d["X7"][1]["m"] == 1
    assert d["X15"][1]["ps"] == 0 and d["X14"][1]["ps"] == pytest.approx(68.64)
    assert "X5" not in d and "X6" not in d


def test_capacitors_summed_and_others_kept():
    text, counts = merge(case())
    caps = [f for f in devices(text).values() if f[0].startswith("C")]
    values = {tuple(sorted(f[1:3])): float(f[3]) for f in caps}
    assert values[("VSS", "a")] == pytest.approx(1.5e-15)
    assert values[("a", "b")] == pytest.approx(1.0e-16)
    assert counts["cap_in"] == 4 and counts["cap_out"] == 3
    assert counts["cap_sum"] == pytest.approx(4.1e-15)
    assert "X0 TP a sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.4" in text
    assert "X13 b pn VSS sky130_fd_pr__res_high_po_0p35 l=60" in text
    assert text.splitlines()[-1] == ".ends off_switch"


def test_copies_read_as_copies():
    extra = "X16 a gn b VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15 m=3"
    text, _ = merge(case().replace(".ends off_switch", extra + "\n.ends off_switch"))
    assert mos(text)["X4"][1]["m"] == 5


@pytest.mark.parametrize("bad", [
    "X16 a gn b sky130_fd_pr__nfet_01v8 w=4 l=0.15",            # three nets
    "X16 a gn b VSS sky130_fd_pr__nfet_01v8 w=4",                # no l
    "X16 a gn b VSS sky130_fd_pr__nfet_01v8 w=4q l=0.15",        # garbled number
    "X16 a gn b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1.5",   # part of a copy
    "X16 a gn b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nrd=0.1", # would be dropped
    "Cw9 a b",                                                   # no value
    "Q1 a b c npn",                                              # unknown element
])
def test_garbled_line_fails(bad):
    text = case().replace(".ends off_switch", bad + "\n.ends off_switch")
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
    out = tmp_path / "merged" / "off_switch.spice"
    assert main([os.path.join(CASES, "magic_fingers.spice"), str(out)]) == 0
    assert out.read_text() == merge(case())[0]


def test_pool_joins_either_orientation_and_keeps_each_nets_junctions():
    # X2..X7 are one switch of six fingers, both ways round and with larger end
    # junctions; pooled they are one instance of m = 6 whose junctions, summed on
    # each net, equal the fingers' (a: 4 x 0.725 + 1.45 + ... as read)
    text, counts = merge(case(), pool=True)
    d = mos(text)
    assert counts["mos_in"] == 12 and counts["mos_out"] == 6
    switch = [p for nets, p in d.values() if nets[4] == "sky130_fd_pr__nfet_01v8_lvt"]
    assert len(switch) == 1 and switch[0]["m"] == 6
    assert totals(text) == pytest.approx(totals(case()))
    # the two dummies (drain, source and body all VSS) pool too, junctions kept
    dummy = [p for nets, p in d.values() if nets == ("VSS",) * 4 + ("sky130_fd_pr__nfet_01v8",)]
    assert len(dummy) == 1 and dummy[0]["m"] == 2
    assert dummy[0]["ps"] == pytest.approx(68.64 / 2) and dummy[0]["pd"] == pytest.approx(8.58)


def test_pool_keeps_different_devices_apart():
    # another gate, body, size or pair of nets is another device
    extra = ("X16 a gn2 b VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15\n"
             "X17 a gn b VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5\n"
             "X18 a gn TP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15\n")
    text, counts = merge(case().replace(".ends off_switch", extra + ".ends off_switch"), pool=True)
    assert counts["mos_out"] == 9


def test_pool_command(tmp_path):
    out = tmp_path / "pooled.spice"
    assert main(["--pool", os.path.join(CASES, "magic_fingers.spice"), str(out)]) == 0
    assert out.read_text() == merge(case(), pool=True)[0]


def test_small_couplings_grounded():
    # Cw2 (0.1 fF between a and b) goes to VSS from each side; capacitors to a rail and
    # couplings at or above the bound stay as read
    text, counts = merge(case(), couple_min=1e-15)
    caps = [f for f in devices(text).values() if f[0].startswith("C")]
    values = {tuple(sorted(f[1:3])): float(f[3]) for f in caps}
    assert ("a", "b") not in values
    assert values[("VSS", "a")] == pytest.approx(1.6e-15)
    assert values[("VSS", "b")] == pytest.approx(1.0e-16)
    assert values[("VSS", "gn")] == pytest.approx(2.5e-15)
    assert counts["cap_grounded"] == 1
    kept, _ = merge(case(), couple_min=1e-16)
    assert "a b 1e-16" in kept.replace("b a", "a b")


def test_couplings_ground_must_be_a_rail(tmp_path):
    with pytest.raises(NetlistError):
        merge(case(), couple_min=1e-15, ground="a")
    out = tmp_path / "out.spice"
    src = os.path.join(CASES, "magic_fingers.spice")
    assert main(["--couple-min", "1q", src, str(out)]) == 1
    assert main(["--couple-min", "1f", src, str(out)]) == 0


def test_copies_carry_their_mismatch_scale():
    # the kit scales a device's mismatch by 1 / sqrt(l w mult): m copies sharing one draw
    # need mult = m to stand for m fingers with draws of their own
    for pool in (False, True):
        for nets, p in mos(merge(case(), pool=pool)[0]).values():
            assert p["mult"] == p["m"]
