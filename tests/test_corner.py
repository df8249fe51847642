import pytest

from scripts.corner import Corner


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_SEED": "4"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_corner_reads_its_environment(environment):
    corner = Corner("lane")
    assert corner.name == "ss"
    assert corner.vdd == pytest.approx(1.71)
    assert corner.seed == "4"
    assert corner.header == environment["SIGNOFF_HEADER"]


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                  "SIGNOFF_VDD"])
def test_corner_fails_without_a_variable(environment, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SystemExit, match=name):
        Corner("offset")


def test_corner_fails_on_a_garbled_supply_or_a_missing_netlist(environment, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.7x")
    with pytest.raises(SystemExit, match="not a number"):
        Corner("lane")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(SystemExit, match="does not exist"):
        Corner("lane")
