"""Modulator SQNDR bench"""

import math
import shutil

import pytest

from ansatz_sizer import netlist
from ansatz_sizer.model import bench, search
from ansatz_sizer.model.search import load_study
from ansatz_sizer.requirement import default_cell
from ansatz_sizer.spice import TYPICAL, header

CELL = default_cell()
CASES = bench.ROOT / "tests" / "cases" / "modulator"
FIGURES = {"gain_db": 63.9137, "ugbw_mhz": 26.8102, "sr_rise_vus": 18.4363, "sr_fall_vus": 21.4878}


@pytest.fixture(scope="module")
def study():
    return load_study()


@pytest.fixture(scope="module")
def typical_sqndr(study):
    value = bench.sqndr(FIGURES, study)
    print(f"model on the typical figures: {value:.3f} dB")
    return value


def test_amplifier_takes_the_worse_edge_in_both_orders(study):
    for rise, fall in ((18.0, 21.0), (21.0, 18.0)):
        amplifier = bench.amplifier(dict(FIGURES, sr_rise_vus=rise, sr_fall_vus=fall), study)
        print(f"rise {rise}, fall {fall}: lab slew {amplifier.slew / 1e6:.2f} V/us")
        assert amplifier.slew == pytest.approx(18.0e6 / 0.15)


def test_bench_judges_the_least_over_the_amplitude_set(study, typical_sqndr):
    measured = bench.amplifier(FIGURES, study)
    figures = search.amplitude_figures(study, measured.gain, measured.slew, measured.gbw)[0]
    print(f"typical figures at {study.loop.coherent_tone:g} Hz: {', '.join(f'{value:.2f}' for value in figures)} dB")
    assert study.loop.coherent_tone == 2250.0 and len(figures) == len(study.amplitude_offsets_db) == 7
    assert typical_sqndr == min(figures)


def test_amplifier_units(study):
    amplifier = bench.amplifier(dict(FIGURES, gain_db=60.0), study)
    assert amplifier.gain == pytest.approx(1000.0)
    assert amplifier.gbw == pytest.approx(26.8102e6)


@pytest.mark.parametrize("figures", [
    {key: value for key, value in FIGURES.items() if key != "sr_fall_vus"},
    dict(FIGURES, ugbw_mhz=math.nan),
    dict(FIGURES, ugbw_mhz=0.0),
    dict(FIGURES, sr_rise_vus=-1.0),
    dict(FIGURES, gain_db="63"),
], ids=["missing", "nan", "zero", "negative", "text"])
def test_amplifier_refuses_bad_figures(study, figures):
    with pytest.raises(bench.BenchError):
        bench.amplifier(figures, study)


def test_typical_values_read_the_signoff_table():
    values = bench.typical_values(CASES / "values.csv")
    print(f"typical values: {values}")
    assert values == {"gain_db": 63.913703048, "ugbw_mhz": 26.80907, "sr_rise_vus": 18.43808,
                      "sr_fall_vus": 21.47985, "sqndr_db": 98.9087}


@pytest.mark.parametrize("edit", [
    ("modulator_sqndr,typical,98.9087", "modulator_sqndr,tt_cold_low,98.9087"),
    ("slew_fall,typical,21.47985", "slew_fall,typical,fast"),
    ("gain,tt_cold_low,62.941375152", "gain,typical,62.941375152"),
    ("row,where,value", "name,corner,figure"),
], ids=["missing_row", "garbled_value", "twice", "columns"])
def test_typical_values_refuse_a_bad_table(tmp_path, edit):
    text = (CASES / "values.csv").read_text()
    assert text.count(edit[0]) == 1
    path = tmp_path / "values.csv"
    path.write_text(text.replace(*edit))
    with pytest.raises(bench.BenchError):
        bench.typical_values(path)


def test_typical_values_refuse_a_missing_table(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.typical_values(tmp_path / "values.csv")


def test_check_just_inside_and_just_past_the_tolerance(study, typical_sqndr):
    for offset, agrees in ((0.49, True), (-0.49, True), (0.51, False), (-0.51, False)):
        values = dict(FIGURES, sqndr_db=typical_sqndr + offset)
        assert bench.check(values, study) is agrees


def test_signoff_files_are_required(tmp_path):
    header_file, netlist_file = tmp_path / "header.spice", tmp_path / "cells.spice"
    header_file.write_text("* header\n")
    netlist_file.write_text("* cells\n")
    complete = {"SIGNOFF_HEADER": str(header_file), "SIGNOFF_NETLIST": str(netlist_file), "SIGNOFF_DIR": str(tmp_path)}
    assert bench.signoff_files(complete) == (header_file, netlist_file, tmp_path)
    for name in complete:
        with pytest.raises(bench.BenchError, match=name):
            bench.signoff_files({key: value for key, value in complete.items() if key != name})
    with pytest.raises(bench.BenchError, match="not a file"):
        bench.signoff_files(dict(complete, SIGNOFF_NETLIST=str(tmp_path / "missing.spice")))


def test_a_failed_measurement_prints_no_figure(tmp_path, monkeypatch, capsys):
    # Run the bench at typical on the schematic with an ac testbench whose crossing is never found
    built = tmp_path / "built"
    netlist.write(out_dir=built)
    header_file = tmp_path / "header.spice"
    header_file.write_text(header(TYPICAL))
    benches = tmp_path / "benches"
    shutil.copytree(bench.BENCHES, benches)
    ac = (benches / "ac.sp").read_text()
    assert ac.count("when gain_mag=1 fall=1") == 1
    (benches / "ac.sp").write_text(ac.replace("$ROOT/build/integrator_ota/bias.spice", str(built / "bias.spice"))
                                   .replace("when gain_mag=1 fall=1", "when gain_mag=1e-30 fall=1"))
    monkeypatch.setattr(bench, "BENCHES", benches)
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_file))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(built / f"{CELL}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = bench.main([])
    output = capsys.readouterr()
    print(output.err.strip().splitlines()[0])
    assert status != 0
    assert "sqndr_db" not in output.out
