"""Offset factor tests"""

import numpy as np
import pytest

from ansatz_sizer import ROOT, lut, offset_factor, prediction, size
from ansatz_sizer.prediction import PredictionError, measured_geometry, predict
from ansatz_sizer.requirement import load_requirement
from ansatz_sizer.sizing import load
from ansatz_sizer.spice import TYPICAL

CASES = ROOT / "tests" / "cases" / "offset_factor"
GOOD = (CASES / "good.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "factors.toml"
    path.write_text(text)
    return path


def test_good_file_is_read(tmp_path):
    factors, sizing, _ = offset_factor.read(write(tmp_path, GOOD))
    print(factors)
    assert factors["tt"] == 1.25 and sizing["M1"] == [1, 2, 24]


@pytest.mark.parametrize("factor, accepted", [(4.0, True), (4.01, False), (0.25, True), (0.249, False)])
def test_factor_just_past_its_range_fails(tmp_path, factor, accepted):
    path = write(tmp_path, GOOD.replace("factor = 1.25", f"factor = {factor}"))
    if accepted:
        assert offset_factor.read(path)[0]["tt"] == factor
    else:
        with pytest.raises(offset_factor.FactorError, match="outside"):
            offset_factor.read(path)


@pytest.mark.parametrize("text, message", [
    (None, "no offset factors"),
    ("[sizing\nM1 = 1\n", "not a readable"),
    (GOOD.replace("[process.fs]", "[process.nokit]"), "no factor for process fs"),
    (GOOD.replace('corner = "typical"\n', ""), "needs the corner"),
    (GOOD.replace("measured_sigma_mv = 5.0", 'measured_sigma_mv = "5.0"'), "measured_sigma_mv must be"),
    (GOOD.replace("samples = 120\nmeasured_sigma_mv = 5.0", "samples = 0\nmeasured_sigma_mv = 5.0"), "samples must"),
])
def test_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "absent.toml" if text is None else write(tmp_path, text)
    with pytest.raises(offset_factor.FactorError, match=message):
        offset_factor.read(path)


def test_written_file_reads_back_with_the_ratio(tmp_path):
    rows = {process: {"corner": corner, "measured": 6.0, "predicted": 4.8}
            for process, corner in offset_factor.PROCESS_CORNERS.items()}
    text = offset_factor.text(rows, ROOT / "designs" / "integrator_ota" / "sizing.toml",
                              {"M1": [1.0, 2.0, 24], "M3": [0.5, 1.0, 8]}, 120)
    print(text)
    factors, sizing, _ = offset_factor.read(write(tmp_path, text))
    assert all(value == pytest.approx(1.25) for value in factors.values())
    assert sizing == {"M1": [1, 2, 24], "M3": [0.5, 1, 8]}


def test_prediction_applies_the_factor_of_its_process(tmp_path):
    path = write(tmp_path, GOOD)
    requirement = load_requirement()
    sizing = load(size.SIZING)
    design = size.design_from_sizing(sizing)
    tables = lut.load_tables([TYPICAL])
    levels = size.levels_of(sizing, [TYPICAL])
    plain, _ = predict(tables, [TYPICAL], design, requirement, levels, exact=False, offset_factors=False)
    scaled, _ = predict(tables, [TYPICAL], design, requirement, levels, exact=False,
                        offset_factors=offset_factor.factors_of(path))
    print(f"sigma {plain['sigma_mv'][0, 0]:.3f} mV plain, {scaled['sigma_mv'][0, 0]:.3f} mV with the factor 1.25")
    assert scaled["sigma_mv"][0, 0] == pytest.approx(1.25 * plain["sigma_mv"][0, 0])
    assert scaled["vos_mv"][0, 0] > plain["vos_mv"][0, 0]


def test_a_process_without_a_factor_is_refused(tmp_path):
    requirement = load_requirement()
    sizing = load(size.SIZING)
    with pytest.raises(PredictionError, match="no offset factor for process tt"):
        predict(lut.load_tables([TYPICAL]), [TYPICAL], size.design_from_sizing(sizing), requirement,
                size.levels_of(sizing, [TYPICAL]), exact=False, offset_factors={"ss": 1.0})


# Factors below 1 on other geometries

GEOMETRY = {"M1": [0.75, 2, 24], "M3": [1.5, 1, 8]}


@pytest.mark.parametrize("order", ["measured_first", "other_first"])
def test_only_the_measured_pair_and_mirror_count_as_measured(order):
    rows = [(0.75, 24, 1.5, 8), (1.0, 20, 1.5, 8)]
    rows = rows if order == "measured_first" else rows[::-1]
    design = {"l1": np.array([row[0] for row in rows]), "nf1": np.array([row[1] for row in rows]),
              "l3": np.array([row[2] for row in rows]), "nf3": np.array([row[3] for row in rows])}
    measured = measured_geometry(design, GEOMETRY)
    assert list(measured) == [row == (0.75, 24, 1.5, 8) for row in rows]


@pytest.mark.parametrize("change", [("l3", 1.0), ("nf3", 4), ("nf1", 20), ("l1", 1.0)])
def test_one_device_off_the_measured_geometry_is_another(change):
    design = {"l1": np.array([0.75]), "nf1": np.array([24]), "l3": np.array([1.5]), "nf3": np.array([8])}
    assert measured_geometry(design, GEOMETRY)[0]
    design[change[0]] = np.array([change[1]])
    assert not measured_geometry(design, GEOMETRY)[0]


def test_without_a_geometry_every_candidate_counts_as_measured():
    design = {"l1": np.array([0.75, 1.0]), "nf1": np.array([24, 20]), "l3": np.array([1.5, 1.5]),
              "nf3": np.array([8, 8])}
    assert measured_geometry(design, None).all()


@pytest.mark.parametrize("factor, other", [(0.96, 1.0), (1.02, 1.02)])
def test_a_factor_below_one_serves_only_its_own_geometry(tmp_path, monkeypatch, factor, other):
    # The committed relaxed sizing against a factors file of its own geometry and of another
    requirement = load_requirement(ROOT / "requirements" / "second_integrator.toml")
    sizing = load(ROOT / "designs" / "relaxed_ota" / "sizing.toml")
    design = size.design_from_sizing(sizing)
    own = {"M1": [float(design["l1"][0]), 2, int(design["nf1"][0])],
           "M3": [float(design["l3"][0]), 1, int(design["nf3"][0])]}
    tables = lut.load_tables([TYPICAL])
    levels = size.levels_of(sizing, [TYPICAL])
    plain, _ = predict(tables, [TYPICAL], design, requirement, levels, exact=False, offset_factors=False)
    sigmas = {}
    for name, geometry in (("own", own), ("other", {"M1": [own["M1"][0], 2, own["M1"][2] + 4], "M3": own["M3"]})):
        text = "[sizing]\n" + "".join(f"{key} = {value}\n" for key, value in geometry.items())
        for process in ("tt", "ss", "ff", "sf", "fs"):
            text += (f"[process.{process}]\ncorner = \"typical\"\nsamples = 120\nmeasured_sigma_mv = 1.0\n"
                     f"predicted_sigma_mv = 1.0\nfactor = {factor}\n")
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        monkeypatch.setattr(prediction, "factors_path", lambda cell=None, path=path: path)
        figures, _ = predict(tables, [TYPICAL], design, requirement, levels, exact=False)
        sigmas[name] = figures["sigma_mv"][0, 0]
    print(f"sigma {plain['sigma_mv'][0, 0]:.4f} mV plain, {sigmas['own']:.4f} own, {sigmas['other']:.4f} other")
    assert sigmas["own"] == pytest.approx(factor * plain["sigma_mv"][0, 0])
    assert sigmas["other"] == pytest.approx(other * plain["sigma_mv"][0, 0])
