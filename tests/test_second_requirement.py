"""A second requirement through the model and the sizer"""

import os
import tomllib

from ansatz_sizer import ROOT, size
from ansatz_sizer.model import search as model
from ansatz_sizer.sizing import load

SECOND = ROOT / "tests" / "cases" / "requirements" / "second_clock.toml"
DEFAULT_LEAST = ROOT / "designs" / "integrator_ota" / "least_opamp.toml"


def test_the_second_requirement_sizes_with_its_own_load_clock_and_least_figures(tmp_path):
    least, sizing, report = tmp_path / "least_opamp.toml", tmp_path / "sizing.toml", tmp_path / "prediction.md"
    jobs = str(min(os.cpu_count() or 1, 8))

    print(f"modulator study of {SECOND.name}")
    assert model.main(["--requirement", str(SECOND), "--out", str(least), "--no-plots"]) == 0
    figures = tomllib.loads(least.read_text())
    assert figures["sky130"] != tomllib.loads(DEFAULT_LEAST.read_text())["sky130"]

    print(f"sizing {SECOND.name} on the committed tables")
    assert size.main(["--requirement", str(SECOND), "--least", str(least), "--out", str(sizing),
                      "--report", str(report), "-j", jobs]) == 0
    sized = load(sizing)
    assert sized.cload_pf == 1.5
    assert sized.clock_mhz == 3.072
    assert "tests/cases/requirements/second_clock.toml" in sizing.read_text().splitlines()[0]
    text = report.read_text()
    assert "`tests/cases/requirements/second_clock.toml` (load 1.5 pF, clock 3.072 MHz)" in text
    assert f"`{least}`" in text
