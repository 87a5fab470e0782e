"""Benches of the relaxed OTA"""

import pytest

from ansatz_sizer import ROOT, netlist
from ansatz_sizer.spice import TYPICAL, SpiceError, header, run

CELL = "relaxed_ota"
BENCHES = ROOT / "benches" / CELL
BIAS_INCLUDE = f".include $ROOT/build/{CELL}/bias.spice"
FIGURES = ("error_phase1_uv", "error_phase2_uv", "vcm_error_uv")


def deck(built, path, replace=()):
    """A deck at typical on the freshly written netlist of the relaxed OTA, with edits."""
    title, body = path.read_text().split("\n", 1)
    for old, new in ((BIAS_INCLUDE, f".include {built / 'bias.spice'}"), *replace):
        assert body.count(old) == 1, f"expected exactly one '{old.strip()}' in {path.name}"
        body = body.replace(old, new)
    return "\n".join([title, header(TYPICAL).rstrip("\n"), f".include {built / f'{CELL}.spice'}", body])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp(CELL)
    netlist.write(ROOT / "designs" / CELL / "sizing.toml", out_dir=folder)
    print(f"netlist written to {folder}")
    return folder


@pytest.fixture(scope="module")
def both_shares(built):
    figures = run(deck(built, BENCHES / "vcm_load_second.sp"), "second_vcm_load", figures=FIGURES).figures
    print(f"both shares: {figures}")
    return figures


# Each phase's error is the tail of that phase's own share, so a bench with one share alone must give
# the same error in its phase, next to nothing in the other, and the larger of the two as its figure
@pytest.mark.parametrize("phase, dropped", [("phase1", "cs1 top1 0 {csample}"), ("phase2", "cs2 top2 0 {csample}")])
def test_vcm_error_against_one_share_at_a_time(built, both_shares, phase, dropped):
    alone = run(deck(built, BENCHES / "vcm_load_second.sp", [(dropped, dropped.replace("{csample}", "1a"))]),
                f"second_vcm_load_{phase}_alone", figures=FIGURES).figures
    other = "phase2" if phase == "phase1" else "phase1"
    print(f"{phase} share alone: {alone}")
    assert alone[f"error_{phase}_uv"] > 10 * alone[f"error_{other}_uv"]
    assert alone["vcm_error_uv"] == alone[f"error_{phase}_uv"]
    assert alone[f"error_{phase}_uv"] == pytest.approx(both_shares[f"error_{phase}_uv"], rel=0.1)


@pytest.mark.parametrize("kind, edit", [("missing", "print error_phase1_uv error_phase2_uv vcm_error_uv\n"),
                                        ("garbled", "print error_phase1_uv error_phase2_uv vcm_error_uv[\n")])
def test_vcm_load_without_its_figure_raises(built, kind, edit):
    line = "print error_phase1_uv error_phase2_uv vcm_error_uv\n"
    with pytest.raises(SpiceError, match="vcm_error_uv"):
        run(deck(built, BENCHES / "vcm_load_second.sp", [(line, edit if kind == "garbled" else "")]),
            f"second_vcm_load_{kind}", figures=("vcm_error_uv",))
