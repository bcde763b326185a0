import importlib.util
import os
import pathlib
import sys

import pytest

from measure import ramp_full
from measure.common import MeasureError
from measure.linearity import ideal_lsb

ROOT = pathlib.Path(__file__).resolve().parent.parent
VREF = 0.6
LSB = ideal_lsb(VREF)


def ideal_segments(step_lsb=lambda code: 1.0, offsets=(0.0, 0.0, 0.0, 0.0), overlap_error={}):
    """Samples of the four segments. step_lsb(code) is the step into code, and
    overlap_error[segment] is added to that segment's own run of its overlap step, in LSB."""
    levels = [VREF]
    for code in range(1, 256):
        levels.append(levels[-1] + step_lsb(code) * LSB)
    segments = []
    for index in range(ramp_full.SEGMENTS):
        codes = ramp_full.segment_codes(index)[0]
        samples = [levels[code] + offsets[index] for code in codes]
        if index in overlap_error:
            for position in range(1, len(samples)):
                samples[position] += overlap_error[index] * LSB
        segments.append(samples)
    return segments


# PLAN

def test_plan_judges_every_step_once_and_overlaps_one():
    judged, overlapped = [], []
    for index in range(ramp_full.SEGMENTS):
        codes = ramp_full.segment_codes(index)[0]
        assert codes == list(range(codes[0], codes[-1] + 1))
        judged += codes[ramp_full.judged_from(index):]
        overlapped += codes[1:ramp_full.judged_from(index)]
    assert judged == list(range(1, 256))
    assert overlapped == [63, 127, 191]


def test_sample_times_follow_the_unsegmented_grid():
    assert ramp_full.sample_times(0)[0] == pytest.approx(3e-6)
    assert ramp_full.sample_times(0)[-1] == pytest.approx(66e-6)
    hold = ramp_full.HOLD_US
    assert ramp_full.sample_times(3)[0] == pytest.approx((hold + 1) * 1e-6)
    assert len(ramp_full.sample_times(3)) == 66


def test_decks_keep_the_same_plan():
    spec = importlib.util.spec_from_file_location("decks", ROOT / "benches" / "dac" / "decks.py")
    decks = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(decks)
    assert decks.RAMP_SEGMENTS == ramp_full.SEGMENTS
    for index in range(ramp_full.SEGMENTS):
        assert decks.ramp_segment(index) == ramp_full.segment_codes(index)
        deck = (ROOT / "benches" / "dac" / f"ramp_full_{index}.sp").read_text()
        assert deck == decks.ramp_full(index)
        stop = ramp_full.sample_times(index)[-1] * 1e6 + 0.05
        assert f"tran 1u {stop:g}u 0 100n" in deck
        reference = (ROOT / "benches" / "dac" / f"ramp_full_5ns_{index}.sp").read_text()
        assert reference == decks.ramp_full(index, "5n")
        assert f"tran 1u {stop:g}u 0 5n" in reference


# STITCHING

def test_ideal_steps_give_one_lsb_and_no_dnl():
    result, steps = ramp_full.stitch(ideal_segments(), VREF)
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["max_step_lsb"] == pytest.approx(1.0)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["overlap_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert sorted(steps) == list(range(1, 256))


def test_segments_at_their_own_levels_are_stitched_by_steps():
    offsets = (0.0, 5e-3, -3e-3, 12e-3)
    result = ramp_full.stitch(ideal_segments(offsets=offsets), VREF)[0]
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["max_step_lsb"] == pytest.approx(1.0)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["overlap_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_half_size_steps_read_half_not_double():
    result = ramp_full.stitch(ideal_segments(step_lsb=lambda code: 0.5), VREF)[0]
    assert result["min_step_lsb"] == pytest.approx(0.5)
    assert result["max_step_lsb"] == pytest.approx(0.5)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_one_segment_of_double_steps():
    result = ramp_full.stitch(ideal_segments(step_lsb=lambda code: 2.0 if code >= 192 else 1.0), VREF)[0]
    average = (191 + 2 * 64) / 255
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["max_step_lsb"] == pytest.approx(2.0)
    assert result["dnl_lsb"] == pytest.approx(2.0 / average - 1)


@pytest.mark.parametrize("low, high", [(40, 200), (200, 40)])
def test_worst_steps_are_picked_in_both_orders(low, high):
    def step(code):
        return {low: 0.3, high: 1.9}.get(code, 1.0)

    result = ramp_full.stitch(ideal_segments(step_lsb=step), VREF)[0]
    average = (253 + 0.3 + 1.9) / 255
    assert result["min_step_lsb"] == pytest.approx(0.3)
    assert result["max_step_lsb"] == pytest.approx(1.9)
    assert result["dnl_lsb"] == pytest.approx(1.9 / average - 1)


@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_dnl_picks_the_largest_magnitude_in_both_orders(first, second):
    def step(code):
        return {100: 1 - first, 180: 1 + second}.get(code, 1.0)

    result = ramp_full.stitch(ideal_segments(step_lsb=step), VREF)[0]
    average = (255 - first + second) / 255
    expected = max(abs((1 - first) / average - 1), abs((1 + second) / average - 1))
    assert result["dnl_lsb"] == pytest.approx(expected)


@pytest.mark.parametrize("errors", [{1: 0.004, 2: 0.03}, {1: -0.03, 3: 0.004}])
def test_overlap_disagreement_is_reported_and_not_judged(errors):
    result = ramp_full.stitch(ideal_segments(overlap_error=errors), VREF)[0]
    assert result["overlap_lsb"] == pytest.approx(0.03)
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["max_step_lsb"] == pytest.approx(1.0)


def test_judged_step_of_a_later_segment_is_not_taken_from_the_previous_one():
    segments = ideal_segments()
    samples = segments[1]
    for position in range(2, len(samples)):
        samples[position] += 0.4 * LSB
    result = ramp_full.stitch(segments, VREF)[0]
    assert result["max_step_lsb"] == pytest.approx(1.4)
    assert result["overlap_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_missing_segment_fails():
    with pytest.raises(MeasureError):
        ramp_full.stitch(ideal_segments()[:3], VREF)


def test_short_segment_fails():
    segments = ideal_segments()
    segments[2] = segments[2][:-1]
    with pytest.raises(MeasureError):
        ramp_full.stitch(segments, VREF)


def test_frozen_ramp_cannot_give_dnl():
    with pytest.raises(MeasureError):
        ramp_full.stitch(ideal_segments(step_lsb=lambda code: 0.0), VREF)


# SEGMENT FILES

def write_segment(folder, index):
    """ramp.txt of an ideal segment, on the 1 us grid of the deck's linearized copy."""
    codes = ramp_full.segment_codes(index)[0]
    samples = ramp_full.sample_times(index)
    stop = samples[-1] + 0.05e-6
    folder.mkdir(parents=True, exist_ok=True)

    def level(time):
        code = codes[0]
        for position, sample in enumerate(samples):
            if time > sample - 0.99e-6 + 1e-9:
                code = codes[position]
        return VREF + code * LSB

    grid = [f"{step * 1e-6:.9e} {level(step * 1e-6 + 1e-12):.12e}\n"
            for step in range(int(stop * 1e6) + 1)]
    (folder / "ramp.txt").write_text("".join(grid))


def test_ideal_segment_files_are_read(tmp_path):
    write_segment(tmp_path, 2)
    samples = ramp_full.read_segment(tmp_path, 2)
    codes = ramp_full.segment_codes(2)[0]
    assert samples == pytest.approx([VREF + code * LSB for code in codes])


def test_missing_segment_file_fails(tmp_path):
    write_segment(tmp_path, 1)
    (tmp_path / "ramp.txt").unlink()
    with pytest.raises(MeasureError):
        ramp_full.read_segment(tmp_path, 1)


def test_garbled_segment_file_fails(tmp_path):
    write_segment(tmp_path, 1)
    lines = (tmp_path / "ramp.txt").read_text().splitlines(True)
    middle = len(lines) // 2
    time = lines[middle].split()[0]
    for garbled in (f"{time} nan\n", f"{time} 0.9 0.9\n", f"{time} 0,9\n"):
        lines[middle] = garbled
        (tmp_path / "ramp.txt").write_text("".join(lines))
        with pytest.raises(MeasureError):
            ramp_full.read_segment(tmp_path, 1)


def test_segment_cut_short_fails(tmp_path):
    write_segment(tmp_path, 3)
    lines = (tmp_path / "ramp.txt").read_text().splitlines(True)
    (tmp_path / "ramp.txt").write_text("".join(lines[:-3]))
    with pytest.raises(MeasureError):
        ramp_full.read_segment(tmp_path, 3)


# LOGS

HEADER = ".option seed=1 klu\n.temp 27\n"
GOOD_LOG = "Using KLU as Direct Linear Solver\nTotal analysis time (seconds) = 412.5\n"


def test_log_gives_the_analysis_time(tmp_path):
    (tmp_path / "ramp_full.log").write_text(GOOD_LOG)
    assert ramp_full.check_segment_log(tmp_path, 0, HEADER) == 412.5


@pytest.mark.parametrize("log", ["Total analysis time (seconds) = 412.5\n",
                                 "Using KLU as Direct Linear Solver\n",
                                 "Using KLU as Direct Linear Solver\nTotal analysis time (seconds) = soon\n"])
def test_log_without_klu_or_time_fails(tmp_path, log):
    (tmp_path / "ramp_full.log").write_text(log)
    with pytest.raises(MeasureError):
        ramp_full.check_segment_log(tmp_path, 0, HEADER)


def test_klu_is_asked_only_by_the_header():
    assert "klu" in ramp_full.solver_options(HEADER)
    assert "klu" not in ramp_full.solver_options(".option seed=1\n* klu\n")


# THE COMMAND WITH A STAND-IN NGSPICE

FAKE_NGSPICE = f"""#!{sys.executable}
import os, pathlib, sys
sys.path.insert(0, {str(ROOT)!r})
sys.path.insert(0, {str(pathlib.Path(__file__).resolve().parent)!r})
from test_ramp_full import write_segment
deck = pathlib.Path(sys.argv[-1]).read_text()
index = int(deck.split()[0].removeprefix("ramp_full_").rstrip(":"))
mode = os.environ.get("FAKE_NGSPICE", "")
write_segment(pathlib.Path.cwd(), index)
if mode == f"error {{index}}":
    print("Error: no such vector out")
if mode == f"exit {{index}}":
    sys.exit(1)
if mode != f"silent {{index}}":
    print("Using KLU as Direct Linear Solver")
    print("Total analysis time (seconds) = 1.5")
"""


def run_command(tmp_path, monkeypatch, mode):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["ramp_full", "--vref", str(VREF)])
    monkeypatch.chdir(ROOT)
    ramp_full.main()
    return run_folder


def test_command_prints_the_ideal_figures(tmp_path, monkeypatch, capsys):
    run_folder = run_command(tmp_path, monkeypatch, "")
    printed = capsys.readouterr().out
    assert "min_step_lsb = 1\n" in printed
    assert "overlap_lsb = " in printed
    assert printed.count("ngspice analysis 1.5 s") == 4
    assert len((run_folder / "steps.txt").read_text().splitlines()) == 256
    for index in range(4):
        assert (run_folder / f"segment{index}" / "ramp_full.sp").read_text().startswith(f"ramp_full_{index}:")


@pytest.mark.parametrize("mode", ["error 2", "exit 0", "silent 3"])
def test_command_fails_with_any_segment(tmp_path, monkeypatch, mode):
    with pytest.raises(MeasureError, match=f"segment {mode.split()[1]}"):
        run_command(tmp_path, monkeypatch, mode)


def test_command_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["ramp_full", "--vref", str(VREF)])
    with pytest.raises(MeasureError):
        ramp_full.main()
