"""Crossings study: configuration and the worst of each row"""

import csv

import pytest

from ansatz_sizer import ROOT

import study_script

SCRIPT = ROOT / "studies" / "crossings" / "crossings.py"
COLUMNS = ["corner", "cap", "netlist", "bench", "figure", "value", "seconds", "status", "reason"]


crossings = study_script.load(SCRIPT, "crossings")


@pytest.fixture
def relaxed(tmp_path, monkeypatch):
    crossings.configure("signoff/relaxed_ota.toml")
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    return tmp_path


def write_runs(folder, gains, status="ok"):
    """crossings.csv with ac.gain_db at each (corner, value) on both netlists."""
    with open(folder / "crossings.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(COLUMNS)
        for netlist in ("extracted", "schematic"):
            for corner, value in gains:
                writer.writerow([corner, "low", netlist, "ac", "gain_db", value, "1", status,
                                 "" if status == "ok" else "ngspice error"])


def test_configure_takes_the_cell_and_its_limits():
    crossings.configure("signoff/relaxed_ota.toml")
    assert crossings.CELL == "relaxed_ota"
    assert crossings.LIMITS == ROOT / "signoff" / "relaxed_ota.limits.toml"
    assert crossings.WORK == ROOT / "build" / "studies" / "crossings" / "relaxed_ota"
    assert crossings.requirement() == ROOT / "requirements" / "second_integrator.toml"


@pytest.mark.parametrize("text", ['include = "signoff/relaxed_ota.limits.toml"\n[library]\ncells = ["a", "b"]\n',
                                  '[library]\ncells = ["relaxed_ota"]\n',
                                  'include = "signoff/none.limits.toml"\n[library]\ncells = ["relaxed_ota"]\n',
                                  'include = "signoff/relaxed_ota.limits.toml"\n[library\n'])
def test_configure_refuses_a_bad_configuration(tmp_path, text):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    with pytest.raises(crossings.CrossingError) as error:
        crossings.configure(config)
    print(error.value)


@pytest.mark.parametrize("gains", [[("ss_cold_low", 49.99), ("ff_hot_high", 51.0)],
                                   [("ff_hot_high", 51.0), ("ss_cold_low", 49.99)]])
def test_report_names_the_least_gain_in_either_order(relaxed, gains):
    write_runs(relaxed, gains)
    crossings.report()
    table = (relaxed / "table.md").read_text()
    assert "| gain | min 50 dB | extracted | 49.99 | ss_cold_low | low | -0.01 |" in table
    assert "- gain (min 50 dB): ss_cold_low MIM low extracted 49.99 dB, 0.01 dB short" in table
    assert "ff_hot_high MIM low extracted" not in table


def test_report_meets_a_row_at_its_limit(relaxed):
    write_runs(relaxed, [("ss_cold_low", 50.0), ("ff_hot_high", 51.0)])
    crossings.report()
    assert "No row is missed." in (relaxed / "table.md").read_text()


@pytest.mark.parametrize("case", ["failed run", "no results"])
def test_report_fails_without_every_figure(relaxed, case):
    if case == "failed run":
        write_runs(relaxed, [("ss_cold_low", "")], status="failed")
    with pytest.raises(crossings.CrossingError) as error:
        crossings.report()
    print(error.value)
