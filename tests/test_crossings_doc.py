"""The crossings document: figures and rows parsed, a bad or empty log refused."""

import io

import pytest

from meas import crossings_doc

LOG = """loops x_ff_hot_lowv: pm_cm_deg=72.026, pm_tail_deg=57.959
tune x_ss_rc_low: f_lo_ghz=2.27, amp_hi_v=1.36 and 34 more
row pm_cm, met on the schematic: 72.02574 deg (at least 45) at x_ff_hot_lowv
row pm_tail, missed on the schematic: 44.07 deg (at least 45) at x_ff_rc_high; 4 values from 44.065 to 71.373
row t90, not measured: 3 of 4 runs gave no value: at x_ss_cold_rc_typ, no line
Not a sign-off. Schematic of gamlo_pairs; runs in build/signoff/crossings.sim.loops/spec
tune x_ss_rc_low: error: lowest code dead
""".splitlines(keepends=True)


def test_parse_and_write():
    figures, rows, source, other = crossings_doc.parse(LOG)
    assert figures[("loops", "x_ff_hot_lowv")] == [("pm_cm_deg", "72.026"),
                                                    ("pm_tail_deg", "57.959")]
    assert rows[0] == ("pm_cm", "met on the schematic", "72.02574 deg (at least 45)",
                       "x_ff_hot_lowv")
    assert rows[1] == ("pm_tail", "missed on the schematic",
                       "44.07 deg (at least 45); 4 values from 44.065 to 71.373", "x_ff_rc_high")
    assert rows[2][:2] == ("t90", "not measured")
    assert figures[("tune", "x_ss_rc_low")][1] == ("amp_hi_v", "1.36")
    assert figures[("tune", "x_ss_rc_low")][2][0] == "and 34 more"
    assert source.startswith("Not a sign-off.")
    assert other == ["tune x_ss_rc_low: error: lowest code dead"]
    out = io.StringIO()
    crossings_doc.write(figures, rows, source, other, "make crossings", out)
    assert "| pm_cm | x_ff_hot_lowv | met on the schematic |" in out.getvalue()
    assert "lowest code dead" in out.getvalue()


def test_unparsed_figure_is_an_error():
    with pytest.raises(ValueError, match="unparsed"):
        crossings_doc.parse(["loops x_ss_rc_low: pm_cm_deg=72, what\n"])


def test_empty_log_is_an_error():
    with pytest.raises(ValueError, match="no figures"):
        crossings_doc.parse(["row pm_cm, no figure: - at x_ss_rc_low\n"])
