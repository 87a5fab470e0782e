"""ngspice runner tests"""

import importlib.util
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import pytest

from ansatz_sizer import BUILD, ROOT, spice
from ansatz_sizer.spice import TYPICAL, Corner, SpiceError, corners_from_limits, header, run, run_many

CASES = Path(__file__).resolve().parent / "cases" / "spice"
KIT_SPINIT = Path("sky130A", "libs.tech", "ngspice", "spinit")


# Keep test runs out of the project build folder
@pytest.fixture(autouse=True)
def runs_folder(tmp_path, monkeypatch):
    folder = tmp_path / "runs"
    monkeypatch.setattr(spice, "RUNS", folder)
    return folder


def fingers_deck():
    lines = ["* nf=20 against twenty single fingers", header(TYPICAL).rstrip("\n"),
             "vdd vdd 0 {vdd}", "vgn gn 0 0.58", "vgp gp 0 {vdd - 0.58}"]

    # Add the nfet pair, 1 um fingers, drains at vdd
    lines += ["vn_wide vdd dn_wide 0",
              "xn_wide dn_wide gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=20",
              "vn_single vdd dn_single 0"]
    lines += [f"xn_single{index} dn_single gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1"
              for index in range(1, 21)]

    # Add the pfet pair, 2 um fingers, drains at ground
    lines += ["vp_wide dp_wide 0 0",
              "xp_wide dp_wide gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=20",
              "vp_single dp_single 0 0"]
    lines += [f"xp_single{index} dp_single gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1"
              for index in range(1, 21)]

    lines += [".control", "op",
              "let in_wide = i(vn_wide)", "let in_single = i(vn_single)",
              "let ip_wide = i(vp_wide)", "let ip_single = i(vp_single)",
              "print in_wide in_single ip_wide ip_single", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FINGER_FIGURES = ("in_wide", "in_single", "ip_wide", "ip_single")


def finger_ratios(figures):
    for name in FINGER_FIGURES:
        assert figures[name] > 0, f"{name} flows the wrong way: {figures[name]}"
    return figures["in_wide"] / figures["in_single"], figures["ip_wide"] / figures["ip_single"]


def patched_runner(folder):
    copy = folder / "spice_no_hsa.py"
    shutil.copy(spice.__file__, copy)
    subprocess.run(["patch", "--quiet", str(copy), str(CASES / "no_hsa.patch")], check=True)
    spec = importlib.util.spec_from_file_location("spice_no_hsa", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_twenty_fingers_match_twenty_devices(tmp_path):
    result = run(fingers_deck(), "fingers", FINGER_FIGURES)
    nfet, pfet = finger_ratios(result.figures)
    print(f"nfet: nf=20 {result.figures['in_wide'] * 1e6:.3f} uA, 20 fingers {result.figures['in_single'] * 1e6:.3f} uA")
    print(f"pfet: nf=20 {result.figures['ip_wide'] * 1e6:.3f} uA, 20 fingers {result.figures['ip_single'] * 1e6:.3f} uA")
    assert nfet == pytest.approx(1, abs=0.01)
    assert pfet == pytest.approx(1, abs=0.01)

    # Check the init file and that ngspice read it
    init = (result.folder / ".spiceinit").read_text()
    assert init == "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    kit_lines = [line.strip() for line in (Path(os.environ["PDK_ROOT"]) / KIT_SPINIT).read_text().splitlines()
                 if line.strip() and not line.startswith("*")]
    assert kit_lines and set(kit_lines) <= set(init.splitlines())
    assert "Compatibility modes selected: hs a" in result.log.read_text()

    # Run the same deck through a copy of the runner without hsa
    broken = patched_runner(tmp_path).run(fingers_deck(), "fingers_no_hsa", FINGER_FIGURES,
                                          folder=tmp_path / "no_hsa")
    assert "ngbehavior" not in (broken.folder / ".spiceinit").read_text()
    nfet_broken, pfet_broken = finger_ratios(broken.figures)
    print(f"without hsa: nf=20 over 20 fingers {nfet_broken:.3f} (nfet), {pfet_broken:.3f} (pfet)")
    assert abs(nfet_broken - 1) > 0.05 and abs(pfet_broken - 1) > 0.05


def test_figures_against_hand_values():
    deck = "\n".join([
        "* divider and pulse measures",
        ".include $ROOT/tests/cases/spice/divider.spice",
        "vtop top 0 1.2",
        "x1 top out divider",
        "v1 a 0 pulse(0 1 1u 1u 1u 2u 10u)",
        "r1 a 0 1k",
        ".control",
        "op",
        "print v(out)",
        "let out_mv = v(out) * 1e3",
        "echo \"echoed_mv = $&out_mv\"",
        "tran 10n 8u",
        "meas tran top max v(a)",
        "meas tran rise trig v(a) val=0.1 rise=1 targ v(a) val=0.9 rise=1",
        "meas tran mean avg v(a) from=0 to=5u",
        ".endc",
        ".end",
    ])
    result = run(deck, "hand", ("v(out)", "echoed_mv", "top", "rise", "mean"))
    figures = result.figures
    print("figures: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))

    # Check the divider, 1.2 V * 3k / 4k, and the pulse: 0.8 us from 10% to 90%,
    # and a mean of (0.5 + 2 + 0.5) / 5 over the ramps and the 2 us top
    assert figures["v(out)"] == pytest.approx(0.9, rel=1e-6)
    assert figures["echoed_mv"] == pytest.approx(900, rel=1e-5)
    assert figures["top"] == pytest.approx(1, rel=1e-6)
    assert figures["rise"] == pytest.approx(0.8e-6, rel=1e-3)
    assert figures["mean"] == pytest.approx(0.6, rel=1e-3)

    # Check the substitution in the written deck
    written = result.deck.read_text()
    assert "$ROOT" not in written
    assert f".include {ROOT}/tests/cases/spice/divider.spice" in written


def error_cases():
    kit = Path(os.environ.get("PDK_ROOT", "")) / spice.KIT_LIBRARY
    simple = ["v1 a 0 1", "r1 a 0 1k"]
    return {
        "unknown_model": (["* unknown model", "v1 d 0 1", "m1 d d 0 0 nomodel w=1u l=1u",
                           ".control", "op", "print i(v1)", ".endc"], ("i(v1)",), "nomodel"),
        "nokit_section": (["* unknown kit section", f".lib {kit} nokit", *simple,
                           ".control", "op", "print v(a)", ".endc"], ("v(a)",), "nokit"),
        "missing_figure": (["* figure never printed", *simple, ".control", "op", "print v(a)", ".endc"],
                           ("gain_db",), "'gain_db' was not printed"),
        "garbled": (["* garbled number", *simple, ".control", "op", "echo \"gain_db = 1.2.3\"", ".endc"],
                    ("gain_db",), "not a number"),
        "nan": (["* nan", *simple, ".control", "op", "echo \"gain_db = nan\"", ".endc"],
                ("gain_db",), "not a number"),
        "inf": (["* inf", *simple, ".control", "op", "let gain_db = log(0)", "print gain_db", ".endc"],
                ("gain_db",), "not a number"),
        "complex": (["* complex", *simple, ".control", "op", "let gain_db = sqrt(-1)", "print gain_db", ".endc"],
                    ("gain_db",), "not a number"),
        "failed_meas": (["* failed measure", *simple, ".control", "tran 1u 10u",
                         "meas tran cross when v(a)=5", "print v(a)[0]", ".endc"], ("v(a)[0]",), "failed"),
        "no_vector": (["* missing vector", *simple, ".control", "op", "print v(a)", "print nosuch", ".endc"],
                      ("v(a)",), "not available"),
        "twice": (["* two values", *simple, ".control", "op", "echo \"gain_db = 1\"", "echo \"gain_db = 2\"",
                   ".endc"], ("gain_db",), "printed twice"),
    }


@pytest.mark.parametrize("case", list(error_cases()))
def test_broken_runs_raise(case):
    lines, figures, reason = error_cases()[case]
    with pytest.raises(SpiceError) as caught:
        run("\n".join([*lines, ".end"]) + "\n", case, figures)
    message = str(caught.value)
    print(f"{case}: {message.splitlines()[1].strip()}")
    assert str(caught.value.deck) in message and str(caught.value.log) in message
    assert caught.value.deck.is_file() and caught.value.log.is_file()
    assert reason in message


def test_run_own_words_are_not_failures():
    deck = "* error amplifier, failed edge, unknown inf nan\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    result = run(deck, "error_unknown_nan", ("v(a)",))
    print(f"title and run name with failure words: v(a) {result.figures['v(a)']}")
    assert result.figures == {"v(a)": 1.0}


def test_nonzero_exit_raises():
    deck = "* exit status\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\nquit 3\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="exited with status 3") as caught:
        run(deck, "exit_status", ("v(a)",))
    print(f"exit status: {caught.value}")
    assert str(caught.value.log) in str(caught.value)
    assert "v(a) = 1" in caught.value.log.read_text()


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="could not be started"):
        run("* no simulator\nv1 a 0 1\n.end\n", "no_ngspice")


def numbered_deck(index, steps):
    return "\n".join([f"* job {index}", "v1 a 0 sin(0 1 1meg)", "r1 a b 1k", "c1 b 0 1n",
                      ".control", f"tran {10 / steps}u 10u", f"let index = {index}", "print index",
                      ".endc", ".end"]) + "\n"


def test_run_many_keeps_order(runs_folder, monkeypatch):
    # Let this worker run two at once even where its share of the cores is one, because the order can
    # only be seen when the long run starts first and ends last
    monkeypatch.setattr(spice, "CONCURRENCY", None)
    jobs = [(numbered_deck(0, 400000), "many_long", ("index",)),
            (numbered_deck(1, 100), "many_short", ("index",)),
            (numbered_deck(2, 100), "many_short", ("index",))]
    results = run_many(jobs, parallel=2)
    print("finished: " + ", ".join(f"{result.folder.name} index {result.figures['index']:g}" for result in results))
    assert [result.figures["index"] for result in results] == [0, 1, 2]
    assert len({result.folder for result in results}) == 3

    # Check that the first job really finished last
    assert results[0].log.stat().st_mtime_ns > results[1].log.stat().st_mtime_ns
    assert results[0].log.stat().st_mtime_ns > results[2].log.stat().st_mtime_ns


def test_run_many_collects_failures(runs_folder):
    jobs = [("* fails fast\nv1 a 0 1\n.control\nop\nprint nosuch\n.endc\n.end\n", "many_bad", ()),
            (numbered_deck(1, 400000), "many_good", ("index",)),
            (numbered_deck(2, 100), "many_bad", ("missing",))]
    with pytest.raises(SpiceError) as caught:
        run_many(jobs, parallel=2)
    message = str(caught.value)
    print(message)
    assert message.startswith("2 of 3 ngspice runs failed")
    assert [failure.deck.parent.name for failure in caught.value.failures] == ["many_bad-1", "many_bad-2"]
    for failure in caught.value.failures:
        assert str(failure.deck) in message and str(failure.log) in message

    # Check that the long good job ran to its end
    assert "index = 1" in (runs_folder / "many_good-1" / "many_good.log").read_text()

    # Refuse a job without its figures before anything runs
    with pytest.raises(SpiceError, match="a job is"):
        run_many([(numbered_deck(3, 100), "many_late", ("index",)), ("* no figures", "many_bad")])
    assert not (runs_folder / "many_late-1").exists()


def random_deck():
    return "\n".join(["* random sources", ".param r = agauss(0, 1, 1)", "vx x 0 {r}", "rx x 0 1k",
                      "vn n 0 dc 0 trrandom(2 10n 0 1)", "rn n 0 1k",
                      ".control", "tran 10n 2u", "let drawn = v(x)[0]", "meas tran noise find v(n) at=1.005u",
                      "let control = sgauss(0)", "print drawn control", ".endc", ".end"]) + "\n"


def test_seed_repeats_random_sources():
    figures = ("drawn", "noise", "control")
    first = run(random_deck(), "seed", figures)
    second = run(random_deck(), "seed", figures)
    other = run(random_deck(), "seed", figures, seed=2)
    for name in figures:
        print(f"{name}: seed 1 gives {first.figures[name]:.6g} and {second.figures[name]:.6g}, "
              f"seed 2 gives {other.figures[name]:.6g}")
        assert first.figures[name] == second.figures[name]
        assert first.figures[name] != other.figures[name]
    assert first.folder != second.folder
    assert "set rndseed=1" in (first.folder / ".spiceinit").read_text().splitlines()
    assert first.deck.read_text().splitlines()[1] == ".option seed=1"
    assert other.deck.read_text().splitlines()[1] == ".option seed=2"


def test_deck_seed_must_match():
    deck = "* own seed\n.option seed=1\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    result = run(deck, "own_seed", ("v(a)",))
    assert result.deck.read_text().count("seed=") == 1
    with pytest.raises(SpiceError, match="sets seed 1"):
        run(deck, "own_seed", ("v(a)",), seed=5)


def test_deck_without_title_raises():
    with pytest.raises(SpiceError, match="title"):
        run(".include x.spice\nv1 a 0 1\n.end\n", "no_title")


def test_run_folders(runs_folder, tmp_path):
    deck = "* folders\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    first, second = run(deck, "folder", ("v(a)",)), run(deck, "folder", ("v(a)",))
    print(f"run folders: {first.folder.name}, {second.folder.name}")
    assert [first.folder, second.folder] == [runs_folder / "folder-1", runs_folder / "folder-2"]
    assert first.deck == first.folder / "folder.sp" and first.log == first.folder / "folder.log"
    assert spice.RUNS != BUILD / "spice"
    with pytest.raises(SpiceError, match="never reused"):
        run(deck, "folder", ("v(a)",), folder=first.folder)
    with pytest.raises(SpiceError, match="plain file name"):
        run(deck, "../outside")


def test_default_folder_is_under_build(monkeypatch):
    monkeypatch.undo()
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    assert spice.RUNS == (BUILD / "spice" if worker is None else BUILD / "spice" / worker)
    result = run("* default folder\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n",
                 "runner_default", ("v(a)",))
    print(f"default run folder {result.folder}")
    assert result.folder.parent == spice.RUNS
    assert re.fullmatch(r"runner_default-\d+", result.folder.name)


def test_header_lines():
    lines = header(TYPICAL).splitlines()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    print("\n".join(lines))
    assert lines == [f".lib {library} tt", ".temp 27", ".param vdd=1.5"]
    assert "scale" not in header(TYPICAL).lower()


def test_header_without_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="nokit"):
        header(Corner("typical", "nokit", 1.5, 27))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="does not exist"):
        header(TYPICAL)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        header(TYPICAL)


def test_corners_from_limits():
    corners = corners_from_limits()
    print(f"{len(corners)} corners: " + ", ".join(corner.name for corner in corners))
    assert len(corners) == 21 and corners[0] == TYPICAL
    assert {corner.process for corner in corners} == {"tt", "ss", "ff", "sf", "fs"}
    assert Corner("ss_cold_low", "ss", 1.35, -40) in corners
    for corner in corners:
        assert f" {corner.process}\n" in header(corner)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"typical\"\nprocess = \"tt\"\ntemp = 27\n",
                                  "[[corner]]\nname = \"typical\"\nprocess = \"tt\"\nvdd = \"1.5\"\ntemp = 27\n",
                                  "[[corner\nname = typical\n"],
                         ids=["empty", "no_vdd", "text_vdd", "garbled"])
def test_bad_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError):
        corners_from_limits(path)
    with pytest.raises(SpiceError):
        corners_from_limits(tmp_path / "missing.toml")


def test_concurrency_caps_every_caller(monkeypatch):
    def count_at_once(parallel, cap):
        lock = threading.Lock()
        running = [0, 0]

        def fake_run(deck_text, name, figures, seed=1):
            with lock:
                running[0] += 1
                running[1] = max(running)
            time.sleep(0.02)
            with lock:
                running[0] -= 1
            return name

        monkeypatch.setattr(spice, "run", fake_run)
        monkeypatch.setattr(spice, "CONCURRENCY", cap)
        names = run_many([("", f"cap{index}", ()) for index in range(8)], parallel=parallel)
        assert names == [f"cap{index}" for index in range(8)]
        return running[1]

    # Cap below the request, request below the cap, and no cap
    assert count_at_once(4, 2) <= 2
    assert count_at_once(1, 3) == 1
    assert count_at_once(3, None) >= 2
    print("concurrency: the cap and the request each bound the runs at once")


@pytest.mark.parametrize("cap", [0, -1, 1.5, True, "2"])
def test_garbled_concurrency_fails(monkeypatch, cap):
    monkeypatch.setattr(spice, "CONCURRENCY", cap)
    with pytest.raises(SpiceError, match="concurrency limit"):
        run_many([("* x\n.end\n", "garbled_cap", ())], parallel=1)
