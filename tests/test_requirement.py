"""Bad requirements are refused before any step writes"""

import hashlib

import pytest

from ansatz_sizer import ROOT, run, size, verify
from ansatz_sizer.model import search as model
from ansatz_sizer.requirement import outputs

DEFAULT = ROOT / "requirements" / "first_integrator.toml"
COMMITTED = sorted((ROOT / "designs" / "integrator_ota").iterdir()) + [ROOT / "signoff" / "integrator_ota.toml",
                                                                       DEFAULT]
BAD = {
    "garbled": (("cload_pf = 2.0", "cload_pf = = 2.0"), "line"),
    "negative_load": (("cload_pf = 2.0", "cload_pf = -1.0"), "cload_pf"),
    "tone_above_band": (("tone_khz = 2.0", "tone_khz = 9.0"), "tone_khz"),
    "nokit": (('kit = "sky130"', 'kit = "nokit"'), "kit"),
}
STEPS = {
    "model": lambda path: model.main(["--requirement", str(path), "--no-plots"]),
    "size": lambda path: size.main(["--requirement", str(path)]),
    "verify": lambda path: verify.main(["--requirement", str(path), "--short"]),
    "run": lambda path: run.main(["--requirement", str(path)]),
}


def digests():
    return {path: hashlib.sha256(path.read_bytes()).hexdigest() for path in COMMITTED if path.is_file()}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("fault", BAD)
def test_a_bad_requirement_is_refused_and_nothing_is_written(tmp_path, capsys, step, fault):
    (old, new), field = BAD[fault]
    text = DEFAULT.read_text()
    assert text.count(old) == 1
    path = tmp_path / f"{fault}.toml"
    path.write_text(text.replace(old, new))
    print(f"{step} on a requirement with {new!r}")
    before = digests()

    status = STEPS[step](path)

    said = capsys.readouterr().err
    assert status != 0
    assert field in said, said
    assert digests() == before
    assert not outputs(path).exists(), f"{outputs(path)} was written"


def test_the_default_requirement_writes_to_the_design_folder(tmp_path):
    print("default and other requirements have their own output folders")
    assert outputs(DEFAULT) == ROOT / "designs" / "integrator_ota"
    assert outputs(tmp_path / "second.toml") == ROOT / "build" / "requirements" / "second"
