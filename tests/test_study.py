# ---------------------------------------------------------------------------
# test_study.py  Hot hold leakage study
# ---------------------------------------------------------------------------

import pytest

from alybitsizer import cli, sim, sizes, spec, study
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "size"
CONFIG = ROOT / "signoff" / "sram10t.toml"


@pytest.fixture
def given(write_yaml, valid_sizes):
    # Not the committed sizes, so that the attempts must follow the file given
    valid_sizes["devices"]["MP2"]["w"] = 1.45
    return write_yaml(valid_sizes, "given.sizes.yaml")


# ---------------------------------------------------------------------------
# Attempts
# ---------------------------------------------------------------------------

def test_attempts_follow_the_sizes_given(given):
    devices = sizes.load(given).devices
    found = study.attempts(devices)
    assert [attempt.name for attempt in found] == ["given", "1", "2", "3"]
    assert found[0].devices == devices

    widths = {"1": None, "2": 1.2, "3": 1.7}
    for attempt in found[1:]:
        for name, device in attempt.devices.items():
            if name not in study.HOLD_PFETS:
                assert device == devices[name]
                continue
            assert device.flavour == "pfet_01v8" and device.l == devices[name].l
            width = widths[attempt.name]
            expected = devices[name].w if width is None else max(width, devices[name].w)
            assert device.w == pytest.approx(expected)

    # MP2 of the given file is wider than attempt 2's target, so it keeps its W
    assert found[2].devices["MP2"].w == 1.45 and found[3].devices["MP2"].w == 1.7
    assert found[2].devices["MP1"].w == 1.2


def test_attempts_sizes_files_read_back(given):
    found = study.attempts(sizes.load(given).devices)
    files = study.sizes_files(found, "study", "given.sizes.yaml", "alybitsizer study-leakage")
    assert sorted(files) == [f"study_attempt_{number}.sizes.yaml" for number in (1, 2, 3)]
    for attempt in found[1:]:
        text = files[f"study_attempt_{attempt.name}.sizes.yaml"]
        assert "Written by alybitsizer.study with: alybitsizer study-leakage" in text
        assert text.splitlines()[1].startswith(f"# study_attempt_{attempt.name}.sizes.yaml  ")
        assert sizes.parse(text).devices == attempt.devices


def test_binding_spec_sets_only_the_hot_row():
    conditions = spec.load()
    binding = study.binding_spec(conditions)
    changed = [(old.name, new.stretch) for old, new in zip(conditions.rows, binding.rows)
               if old != new]
    assert changed == [("hold_leakage_hot", False)]
    assert binding.rows == spec.load(CASES / "leakage_binding.yaml").rows


# ---------------------------------------------------------------------------
# Table from a stand-in runner
# ---------------------------------------------------------------------------

def fake_runner(log):
    # Figures that depend on the flavour of MP1, as ngspice's would
    def run(devices, runs, folder):
        standard = devices["MP1"].flavour == "pfet_01v8"
        wide = devices["MP1"].w >= 1.7
        found = {}
        for bench, corner in runs:
            log.append((bench, corner.name))
            if bench == "leakage":
                hot = corner.name == "ff_hot"
                value = (0.4 if hot else 0.05) if standard else (120.0 if hot else 0.69)
                found[bench, corner.name] = {"ileak_na": value, "lost": 0}
            elif bench == "write":
                write1 = 3.05 if standard and not wide and corner.name == "ss_cold" else 0.35
                figures = {"t90_write0_ns": 0.2, "unsettled_bits": 0, "held1": 1.2,
                           "x_held1": 1.2, "held0": 0.0, "x_held0": 0.0,
                           "read_after_write_flips": 0}
                if wide and corner.name == "ss_cold":
                    figures.update(held1=0.0, x_held1=0.0, unsettled_bits=1)
                else:
                    figures["t90_write1_ns"] = write1
                found[bench, corner.name] = figures
            elif bench == "read_disturb":
                cold = corner.name == "tt" or corner.name.endswith("_cold")
                figures = {"flips": 1 if standard and cold else 0, "reads_short": 0}
                if wide and corner.name == "sf_cold":
                    figures = {"reads_short": 16, "dout1_min_mv": 1190.0, "dout0_max_mv": 1190.0,
                               **{f"q0_{number}_v": 1.2 for number in range(1, 17)}}
                found[bench, corner.name] = figures
            else:
                found[bench, corner.name] = {"snm_mv": 400.0 - (corner.name == "fs_hot")}
        return found
    return run


def test_table_rows_from_a_stand_in_runner(given, tmp_path):
    conditions = spec.load()
    found = study.attempts(sizes.load(given).devices)
    log = []
    measured, runs, _ = study.measure(found, conditions, fake_runner(log), tmp_path,
                                      report=lambda text: None)
    assert runs == len(log) == 4 * (2 + 3 * len(conditions.corners))
    assert sorted(name for bench, name in log if bench == "leakage") == ["ff_hot"] * 4 + ["tt"] * 4

    lines = {line.attempt.name: line for line in study.lines(measured, conditions)}
    assert lines["given"].hot.text == "120" and not lines["given"].hot.met
    assert lines["given"].missed[0] == "hold_leakage_hot"
    assert lines["1"].hot.met and lines["1"].write1.text == "3.050 at ss_cold"
    assert lines["1"].write0.text == "0.200 at tt"
    assert lines["3"].write1.text == "0.350 at tt; not reached at ss_cold"
    assert lines["3"].unsettled == [(1, "ss_cold")] and "write_time" in lines["3"].missed
    assert lines["3"].flips["sf_cold"].text == "reads of a 0 short, Q 1.20 V"
    assert [name for name, cell in lines["1"].flips.items() if not cell.met] == \
        ["tt", "ss_cold", "sf_cold", "fs_cold"]
    assert lines["1"].hold_snm.text == "399.0 at fs_hot"
    for name in ("1", "2", "3"):
        assert lines[name].missed[:1] != ["hold_leakage_hot"]
        assert "read_no_flip" in lines[name].missed

    text = study.section(
        study.Study("given.sizes.yaml", found, study.Conflict(10, 0, "no candidate", 1.0),
                    list(lines.values()), runs, 2.0, 4, 1, "signoff/sram10t.toml"),
        conditions, 2, "alybitsizer study-leakage", "sizing")
    assert text.startswith("## 2. Hot hold leakage")
    assert "| 1 | 0.4 | 0.05 | 3.050 at ss_cold | 0.200 at tt |" in text
    assert "| 1 | 1 | 1 | 0 | 1 | 0 | 1 | 0 |" in text
    assert "| 3 | 0.4 | 0.05 | 0.350 at tt; not reached at ss_cold | 0.200 at tt | 1 at ss_cold |" \
        in text
    assert "sizing_attempt_N.sizes.yaml" in text and "```text\nno candidate\n```" in text


def test_failed_run_fails_the_study(given, tmp_path):
    def broken(devices, runs, folder):
        raise sim.SimError("write at ss_cold: ngspice exited 1")

    with pytest.raises(study.StudyError, match="attempt given: write at ss_cold"):
        study.measure(study.attempts(sizes.load(given).devices), spec.load(), broken, tmp_path,
                      report=lambda text: None)


def test_missing_figure_misses_its_row(given, tmp_path):
    def empty(devices, runs, folder):
        return {(bench, corner.name): {} for bench, corner in runs}

    conditions = spec.load()
    measured, _, _ = study.measure(study.attempts(sizes.load(given).devices)[:1], conditions,
                                   empty, tmp_path, report=lambda text: None)
    line = study.lines(measured, conditions)[0]
    assert line.hot.text == "no figure"
    assert line.missed[:6] == ["hold_leakage_hot", "hold_leakage", "write_time",
                               "read_after_write", "read_no_flip", "hold_snm"]


def test_settled_count_that_disagrees_with_the_bench_fails(given, tmp_path):
    def disagreeing(devices, runs, folder):
        write = {"held1": 1.2, "x_held1": 1.2, "held0": 0.0, "x_held0": 0.0,
                 "unsettled_bits": 1}
        return {(bench, corner.name): write if bench == "write" else {} for bench, corner in runs}

    conditions = spec.load()
    measured, _, _ = study.measure(study.attempts(sizes.load(given).devices)[:1], conditions,
                                   disagreeing, tmp_path, report=lambda text: None)
    with pytest.raises(study.StudyError, match="unsettled_bits 1 disagrees"):
        study.lines(measured, conditions)


def test_runner_needs_every_bench():
    benches = [bench for bench in sim.benches(CONFIG) if bench.name != "leakage"]
    with pytest.raises(study.StudyError, match="leakage"):
        study.Runner(spec.load(), benches, 1, "alybitsizer study-leakage")


def test_command_refuses_a_missing_sizes_file(tmp_path, capsys):
    out = tmp_path / "study.md"
    status = cli.main(["study-leakage", "--sizes", str(tmp_path / "none.sizes.yaml"),
                       "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert status == cli.EXIT_BAD_INPUT
    assert "none.sizes.yaml" in capsys.readouterr().err
    assert not out.exists()


def test_study_is_appended_as_a_new_section_only():
    text = "# Sizing Comparison\n\n## 1. Searches\n\nBody.\n"
    joined = study.appended(text, "## 2. Hot hold leakage\n\nRows.\n", 2)
    assert joined.startswith(text.rstrip("\n"))
    assert joined.endswith("## 2. Hot hold leakage\n\nRows.\n")
    with pytest.raises(study.StudyError):
        study.appended(text, "## 1. Hot hold leakage\n", 1)
    with pytest.raises(study.StudyError):
        study.appended("  \n", "## 2. Hot hold leakage\n", 2)


def test_study_command_refuses_a_missing_document_before_running(tmp_path, capsys):
    from alybitsizer import cli
    status = cli.main(["study-leakage", "--out", str(tmp_path / "none.md"), "--section", "2",
                       "--work", str(tmp_path / "work")])
    assert status == 2
    assert "no document" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()
