import pytest

from measure import comparator


def test_outside_signoff_the_bench_refuses_to_start(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        comparator.from_environment()


def test_a_missing_extra_netlist_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit, match="nokit_bias.spice"):
        comparator.from_environment(["build/xschem/nokit_bias.spice"])
