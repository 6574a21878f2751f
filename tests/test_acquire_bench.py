import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import acquire  # noqa: E402

SHORT_REF = "vref refsrc 0 pwl(0 0.7 1e-09 0.7 1.1e-09 0)"


def deck(ref, stop, step="2p", title="acquire short", extra="xring ref sel ring"):
    return "\n".join([title, ref, extra, "tran 0.5p %s 0 %s uic" % (stop, step), ".end"])


def test_same_head_accepts_a_reference_that_only_goes_on_after_stop():
    short = deck(SHORT_REF, "2e-09")
    longer = deck(SHORT_REF[:-1] + " 3e-09 0 3.1e-09 0.7)", "9e-09", title="acquire long")
    assert acquire.same_head(short, longer, 2e-9)


def test_same_head_rejects_a_change_before_stop():
    short = deck(SHORT_REF, "2e-09")
    # a ramp that starts before the short run's stop
    early = deck(SHORT_REF[:-1] + " 1.5e-09 0 1.6e-09 0.7)", "9e-09")
    assert not acquire.same_head(short, early, 2e-9)
    # a next point after stop, but at another level, so the ramp spans stop
    ramp = deck(SHORT_REF[:-1] + " 3e-09 0.7)", "9e-09")
    assert not acquire.same_head(short, ramp, 2e-9)
    # the reference's points differ
    moved = deck("vref refsrc 0 pwl(0 0.7 1.2e-09 0.7 1.3e-09 0 3e-09 0)", "9e-09")
    assert not acquire.same_head(short, moved, 2e-9)


def test_same_head_rejects_other_lines_and_steps():
    short = deck(SHORT_REF, "2e-09")
    longer_ref = SHORT_REF[:-1] + " 3e-09 0 3.1e-09 0.7)"
    assert not acquire.same_head(short, deck(longer_ref, "9e-09", step="1p"), 2e-9)
    assert not acquire.same_head(short, deck(longer_ref, "9e-09", extra="xring ref sel ring2"), 2e-9)
    # the same reference held on is the short run going on
    assert acquire.same_head(short, deck(SHORT_REF, "9e-09"), 2e-9)
    assert not acquire.same_head(short, short + "\n* more", 2e-9)
