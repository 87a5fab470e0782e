"""Offset factor tests"""

import numpy as np
import pytest

from ansatz_sizer import ROOT, lut, offset_factor, size
from ansatz_sizer.prediction import PredictionError, predict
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
