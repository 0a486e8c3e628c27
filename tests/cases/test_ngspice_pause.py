"""ngspice session: alter during a pause"""
import pytest

from clearhold.ngsession import Session, SessionError

DECK = """* pause test: RC driven by a DC source that the test alters
V1 in 0 dc 0
R1 in out 1k
C1 out 0 1p
.tran 10p 40n
.end
"""


def test_alter_during_pause_takes_effect(tmp_path):
    """A source altered while the transient is paused takes effect after resume,
    as the trim bench needs when it re-codes the pins."""
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    s = Session(str(deck), log=str(tmp_path / "log.txt"))
    try:
        s.cmd("save v(out)")
        t1 = s.run_to(10e-9, first=True)
        assert t1 >= 10e-9
        assert abs(s.last("v(out)")) < 1e-9          # source still at 0
        s.cmd("alter V1 dc=1")
        s.run_to(25e-9)                               # 15 tau after the change
        assert s.last("v(out)") == pytest.approx(1.0, abs=1e-3)
        s.cmd("alter V1 dc=0.25")
        s.run_to(38e-9)
        assert s.last("v(out)") == pytest.approx(0.25, abs=1e-3)
    finally:
        s.close()


def test_error_is_raised(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    s = Session(str(deck))
    try:
        with pytest.raises(SessionError):
            s.value("v(nosuchnode)")
    finally:
        s.close()
