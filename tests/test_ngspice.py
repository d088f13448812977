import os
from pathlib import Path

import pytest

from rungyro import ngspice
from rungyro.ngspice import Corner, Session, SimulationError

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"

RC_DECK = """* rc step
.include "header.spice"
vin in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 1p
.options acct method=trap
.end
"""


@pytest.fixture
def rc_deck(tmp_path):
    (tmp_path / "header.spice").write_text(f"* tt\n.include {MODELS}\n.temp 25\n.param vdd=0.7\n")
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    return deck


# the corner header and the models

def test_osdi_library_is_found_through_the_header(rc_deck):
    assert ngspice.osdi_library(rc_deck).name == "bsimcmg.osdi"


def test_osdi_library_missing_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* nokit\n.include /nonexistent/nokit/models/ngspice/nokit.pm\n")
    deck = tmp_path / "deck.sp"
    deck.write_text('* deck\n.include "header.spice"\n.end\n')
    with pytest.raises(SimulationError):
        ngspice.osdi_library(deck)
    bare = tmp_path / "bare.sp"
    bare.write_text("* no models\nr1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError):
        ngspice.osdi_library(bare)


def test_corner_comes_from_signoff_only(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
           "SIGNOFF_RES_SCALE": "1.15"}
    corner = Corner.from_environment(env)
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 0.7, 25.0)
    assert corner.param("res_scale", env) == 1.15
    with pytest.raises(SimulationError):
        corner.param("cap_scale", env)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_VDD"):
        with pytest.raises(SimulationError):
            Corner.from_environment({k: v for k, v in env.items() if k != key})
    with pytest.raises(SimulationError):
        Corner.from_environment(dict(env, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")))


# the log check

def test_check_log_finds_aborts():
    assert ngspice.check_log("doAnalyses: TRAN:  Timestep too small; time = 2.43e-09")
    assert ngspice.check_log("tran simulation(s) aborted")
    assert ngspice.check_log("Error: unknown subckt: x1 a b foo")
    assert not ngspice.check_log("Transient timepoints = 644\nNo. of Data Rows : 629")


def test_run_fails_on_an_error_that_exits_zero(tmp_path, rc_deck):
    bad = tmp_path / "bad.sp"
    bad.write_text(RC_DECK.replace("c1 out 0 1p", "x1 out 0 nosuchcell"))
    with pytest.raises(SimulationError):
        ngspice.run(bad, tmp_path / "bad")
    good = tmp_path / "good.sp"
    good.write_text(RC_DECK.replace(".end", ".control\ntran 1p 1n\nrusage all\n.endc\n.end"))
    assert ngspice.timepoints(ngspice.run(good, tmp_path / "good")) > 10


# the session

def test_session_advances_to_the_time_asked(tmp_path, rc_deck):
    with Session(rc_deck, tmp_path / "run") as session:
        reached = session.advance(0.5e-9, "tran 1p 2n")
        assert 0.5e-9 <= reached < 0.52e-9
        reached = session.advance(1.5e-9, "tran 1p 2n")
        assert reached >= 1.5e-9
        wave = session.wave(["v(out)"])
    assert wave["v(out)"][-1] == pytest.approx(1 - 2.718281828 ** (-1.5), abs=0.01)


def test_session_fails_a_run_that_stops_short(tmp_path, rc_deck):
    with Session(rc_deck, tmp_path / "run") as session:
        session.advance(0.5e-9, "tran 1p 1n")
        with pytest.raises(SimulationError):
            session.advance(2e-9, "tran 1p 1n")
        # the resume after the end of the tran warns only; it must fail as well
        with pytest.raises(SimulationError):
            session.advance(3e-9, "tran 1p 1n")
