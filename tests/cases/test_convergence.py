"""Tolerance lines of the convergence runs, and run times from run folders"""
import os
import tomllib

import pytest

from clearhold import convergence, run_times
from clearhold.model_fit import FitError, with_klu, with_reltol

DECK = "* title\n.include a.spice\n.options reltol=1e-4\nR1 a 0 1k\n.end\n"


def test_reltol_line_replaced():
    text = with_reltol(DECK, 1e-5)
    assert ".options reltol=1e-05\n" in text
    assert "1e-4" not in text
    assert text.splitlines()[0] == "* title"


def test_reltol_line_added_after_title():
    text = with_reltol("* title\nR1 a 0 1k\n.end\n", 1e-4)
    assert text.splitlines()[:2] == ["* title", ".options reltol=0.0001"]


def test_reltol_set_twice_refused():
    with pytest.raises(FitError):
        with_reltol(DECK + ".option reltol=1e-3\n", 1e-5)


def test_klu_line_once():
    text = with_klu(DECK)
    assert text.splitlines()[1] == ".options klu"
    assert with_klu(text) == text


def test_tolerance_names():
    assert [convergence.tol(x) for x in (1e-3, 1e-4 / 10, 0.0001)] == ["1e-3", "1e-5", "1e-4"]


def test_toml_tables_read_back():
    entry = {"name": "trim", "corners": ["tt", "ff_cold"], "samples": 10,
             "at": {"temp": 27, "vdd": 1.8}, "stretch": True, "about": 'a "quoted" word'}
    text = "\n".join(convergence.toml_tables("spec", [entry]))
    assert tomllib.loads(text) == {"spec": [entry]}


def test_run_seconds_from_modification_times(tmp_path):
    # a post that waited 200 s for a core after its deck ended
    for name, when in (("run.log.cmd", 1000), ("run.log", 1100), ("post.log.cmd", 1300),
                       ("post.log", 1330)):
        (tmp_path / name).write_text("")
        os.utime(tmp_path / name, (when, when))
    assert run_times.run_seconds(str(tmp_path)) == pytest.approx(130)


def test_run_seconds_of_an_unfinished_run(tmp_path):
    (tmp_path / "run.log.cmd").write_text("")
    assert run_times.run_seconds(str(tmp_path)) is None
