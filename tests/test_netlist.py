import pytest

from northrail.headroom import ReportError, excluded, parse
from northrail.netlist import mosfets
from northrail.trim import deck

TEXT = """
.subckt leaf a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1
+ l=1
xr1 a b vss sky130_fd_pr__res_high_po w=1 l=1
.ends
.subckt top a b vss
xleft a b vss leaf
xright b a vss leaf
xm3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
"""


def test_every_kit_mosfet_is_found_with_its_path():
    found = mosfets(TEXT, "top", "xdut")
    paths = sorted(device.path for device in found)
    assert paths == ["xdut.xleft.xm1", "xdut.xleft.xm2", "xdut.xm3", "xdut.xright.xm1", "xdut.xright.xm2"]
    by_path = {device.path: device for device in found}
    assert by_path["xdut.xleft.xm2"].vector == "m.xdut.xleft.xm2.msky130_fd_pr__pfet_01v8_lvt"
    assert by_path["xdut.xleft.xm2"].cell == "leaf"
    assert by_path["xdut.xleft.xm2"].gate == "b"
    assert by_path["xdut.xleft.xm2"].channel == frozenset(("a", "vdd"))
    assert by_path["xdut.xm3"].cell == "top"


FAST = """
.subckt nr_fast vdd vss kick_up_d pref replica gate
xoffset_up kick_up_d pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X7 vdd pref kick_up_d vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X8 kick_up_d gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X9 replica pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends
"""


def test_triode_devices_are_found_by_their_nets_in_either_order():
    verdicts = {device.path: excluded(device) for device in mosfets(FAST, "nr_fast", "xdut")}
    # the schematic's offset source and an extracted copy with drain and source swapped
    assert verdicts["xdut.xoffset_up"] and verdicts["xdut.x7"]
    # same drain with another gate, and same gate with another drain, are judged
    assert not verdicts["xdut.x8"]
    assert not verdicts["xdut.x9"]


def test_unknown_top_or_cell_fails():
    with pytest.raises(ValueError):
        mosfets(TEXT, "absent", "xdut")
    with pytest.raises(ValueError):
        mosfets(TEXT + ".subckt other a\nxu a missing_cell\n.ends\n", "other", "xdut")


def test_report_values_parse_and_fail():
    assert parse("v(vout) = 9.5e-01\n", ["v(vout)"]) == {"v(vout)": 0.95}
    with pytest.raises(ReportError):
        parse("v(vout) = 9.5e-01\n", ["v(vdd)"])
    with pytest.raises(ReportError):
        parse("v(vout) = abc\n", ["v(vout)"])


def test_trim_decks_differ_only_in_the_code():
    # One mismatch sample must be drawn alike in every run, so only the .param line may change
    first, second = deck(16, "header.spice", "cells.spice"), deck(21, "header.spice", "cells.spice")
    changed = [(a, b) for a, b in zip(first.splitlines(), second.splitlines()) if a != b]
    assert changed == [(".param code=16", ".param code=21")]


def test_command_benches_fail_outside_signoff(monkeypatch, capsys):
    from northrail import headroom, trim

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0
    assert headroom.main() != 0
    assert "not set" in capsys.readouterr().err


def test_trim_fails_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    from northrail import trim

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() != 0
    assert "ngspice failed" in capsys.readouterr().err
