import math
import pathlib

import pytest

from measure.common import MeasureError, read_waveform
from measure.settling import backward, settle_time


def exponential(tau, edge, start, final, stop, points=20001):
    times = [stop * k / (points - 1) for k in range(points)]
    values = [start if t < edge else final + (start - final) * math.exp(-(t - edge) / tau)
              for t in times]
    return times, values


def test_rising_exponential_settles_at_tau_log_ratio():
    times, values = exponential(0.1e-6, 1e-6, 0.6, 1.3, 4e-6)
    expected = 0.1e-6 * math.log(0.7 / 1.375e-3)
    assert settle_time(times, values, 1e-6, 1.375e-3) == pytest.approx(expected, rel=2e-3)


def test_falling_step_is_timed_the_same():
    times, values = exponential(0.1e-6, 1e-6, 1.3, 0.6, 4e-6)
    expected = 0.1e-6 * math.log(0.7 / 1.375e-3)
    assert settle_time(times, values, 1e-6, 1.375e-3) == pytest.approx(expected, rel=2e-3)


def test_time_counts_from_the_edge_not_from_zero():
    times, values = exponential(0.1e-6, 2e-6, 0.6, 1.3, 5e-6)
    early = settle_time(times, values, 2e-6, 1.375e-3)
    late = settle_time(times, values, 1e-6, 1.375e-3)
    assert late - early == pytest.approx(1e-6, rel=1e-6)


def test_double_tau_doubles_the_time():
    times, fast = exponential(0.1e-6, 1e-6, 0.6, 1.3, 6e-6)
    _, slow = exponential(0.2e-6, 1e-6, 0.6, 1.3, 6e-6)
    ratio = settle_time(times, slow, 1e-6, 1e-3) / settle_time(times, fast, 1e-6, 1e-3)
    assert ratio == pytest.approx(2.0, rel=5e-3)


def test_given_final_value_judges_a_dead_output():
    times = [k * 1e-8 for k in range(500)]
    values = [0.6] * 500
    with pytest.raises(MeasureError):
        settle_time(times, values, 1e-6, 1.375e-3, final=0.952)


def test_waveform_still_moving_at_its_end_fails():
    times, values = exponential(1e-6, 1e-6, 0.6, 1.3, 2e-6)
    with pytest.raises(MeasureError):
        settle_time(times, values, 1e-6, 1.375e-3, final=1.3)


def test_edge_outside_waveform_fails():
    times, values = exponential(0.1e-6, 1e-6, 0.6, 1.3, 4e-6)
    with pytest.raises(MeasureError):
        settle_time(times, values, 5e-6, 1.375e-3)


def test_already_settled_is_zero():
    times = [k * 1e-8 for k in range(500)]
    assert settle_time(times, [1.0] * 500, 1e-6, 1e-3) == 0.0


def test_level_check_passes_the_right_level_and_fails_a_wrong_one():
    from measure.settling import check_level
    check_level(0.955, 0.952, 0.0206)
    with pytest.raises(MeasureError):
        check_level(0.6, 0.952, 0.0206)
    with pytest.raises(MeasureError):
        check_level(1.0, 0.952, 0.0206)


# BACKWARD EXCURSION

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LSB = 2.75e-3


def test_first_circuit_full_scale_step_falls_about_sixteen_lsb():
    # the first circuit's own step at tt first rises to 0.6053 V, 1 ns after the edge, and then
    # falls to 0.5625 V, 13.6 LSB below its value at the edge and 15.6 LSB below that first rise
    times, values = read_waveform(CASES / "first_step_up.txt")
    assert backward(times, values, 3.01e-6, 3.3e-6, 1) / LSB == pytest.approx(15.58, abs=0.05)


def test_dip_within_the_step_is_backward():
    # the folded-cascode amplifier's step at ss_cold, 125 C reaches its final 1.302 V some
    # 0.22 us after the edge and then falls to 1.040 V, though it never falls below its start
    times, values = read_waveform(CASES / "dip_step_up.txt")
    assert backward(times, values, 3.01e-6, 4.5e-6, 1) / LSB == pytest.approx(95.2, abs=0.1)


def dipped(depth, overshoot=0.0):
    """Step at 1 us rising linearly to 1.3 V at 1.2 us with overshoot volts above it, and a
    20 ns dip of depth volts at 1.1 us, half way up."""
    times = [k * 1e-9 for k in range(3001)]
    values = []
    for time in times:
        if time <= 1e-6:
            value = 0.6
        elif time < 1.2e-6:
            value = 0.6 + 0.7 * (time - 1e-6) / 0.2e-6
        else:
            value = 1.3 + overshoot * math.exp(-(time - 1.2e-6) / 20e-9)
        if 1.1e-6 < time < 1.12e-6:
            value -= depth * math.sin(math.pi * (time - 1.1e-6) / 20e-9)
        values.append(value)
    return times, values


def test_synthetic_dip_reads_its_depth_below_the_level_reached():
    # the dip starts at 0.95 V, the level reached, while the ramp goes on rising 3.5 mV a
    # nanosecond; on the 1 ns points the deepest fall is 9 ns in,
    # 0.1 sin(9 pi / 20) - 9 * 0.0035 = 0.06727 V
    times, values = dipped(0.1)
    expected = 0.1 * math.sin(9 * math.pi / 20) - 9 * 0.0035
    assert backward(times, values, 1e-6, 3e-6, 1) == pytest.approx(expected, rel=1e-9)


def test_return_from_an_overshoot_is_not_backward():
    times, values = dipped(0.0, overshoot=10 * LSB)
    assert backward(times, values, 1e-6, 3e-6, 1) == 0.0


def test_first_circuit_step_read_as_a_down_step_sees_its_overshoot_only():
    times, values = read_waveform(CASES / "first_step_up.txt")
    assert backward(times, values, 3.01e-6, 3.3e-6, -1) / LSB > 200


def test_clean_steps_read_zero():
    times, values = exponential(0.1e-6, 1e-6, 0.6, 1.3, 4e-6, points=4001)
    assert backward(times, values, 1e-6, 4e-6, 1) == 0.0
    times, values = exponential(0.1e-6, 1e-6, 1.3, 0.6, 4e-6, points=4001)
    assert backward(times, values, 1e-6, 4e-6, -1) == 0.0


def glitch(depth, sign, start=0.6, final=1.3):
    """Step at 1 us that first moves depth volts against its direction for 20 ns."""
    times = [k * 1e-9 for k in range(3001)]
    values = []
    for time in times:
        if time <= 1e-6:
            values.append(start)
        elif time < 1.02e-6:
            values.append(start - sign * depth * math.sin(math.pi * (time - 1e-6) / 20e-9))
        else:
            values.append(final + (start - final) * math.exp(-(time - 1.02e-6) / 0.1e-6))
    return times, values


def test_glitch_depth_is_read_in_both_directions():
    times, values = glitch(2 * LSB, 1)
    assert backward(times, values, 1e-6, 3e-6, 1) / LSB == pytest.approx(2.0, rel=1e-3)
    times, values = glitch(3 * LSB, -1, start=1.3, final=0.6)
    assert backward(times, values, 1e-6, 3e-6, -1) / LSB == pytest.approx(3.0, rel=1e-3)


def test_glitch_before_the_edge_is_not_counted():
    times, values = glitch(2 * LSB, 1)
    assert backward(times, values, 1.03e-6, 3e-6, 1) == 0.0


def test_coarse_grid_is_refused():
    # the ramp's 1 us grid would read zero for any glitch
    times = [k * 1e-6 for k in range(5)]
    values = [0.6, 0.6, 0.9, 0.9, 0.9]
    with pytest.raises(MeasureError):
        backward(times, values, 1e-6, 3e-6, 1)


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_waveform(CASES / "no_such_step.txt")


def test_garbled_and_empty_files_fail():
    with pytest.raises(MeasureError):
        read_waveform(CASES / "step_garbled.txt")
    with pytest.raises(MeasureError):
        read_waveform(CASES / "linearity_garbled.txt")
    with pytest.raises(MeasureError):
        read_waveform(CASES / "empty.txt")


def test_window_outside_the_waveform_fails():
    times, values = read_waveform(CASES / "first_step_up.txt")
    with pytest.raises(MeasureError):
        backward(times, values, 3.01e-6, 4e-6, 1)


def test_step_back_must_undo_the_first_step():
    from measure.settling import check_return
    times, rising = exponential(0.1e-6, 1e-6, 0.6, 1.3, 4e-6, points=4001)
    _, falling = exponential(0.1e-6, 4e-6, 1.3, 0.6, 8e-6, points=8001)
    times_both = times + [4e-6 + k * 1e-9 for k in range(1, 4001)]
    values_both = rising + falling[4001:]
    check_return(times_both, values_both, 1e-6, 3.99e-6, 4e-6)
    frozen = rising + [rising[-1]] * 4000
    with pytest.raises(MeasureError):
        check_return(times_both, frozen, 1e-6, 3.99e-6, 4e-6)


def test_fine_settling_deck_differs_only_in_its_time_step():
    root = pathlib.Path(__file__).resolve().parent.parent / "benches" / "dac"
    deck = (root / "settling.sp").read_text().splitlines()
    fine = (root / "settling_fine.sp").read_text().splitlines()
    assert len(deck) == len(fine)
    changed = [(ours, theirs) for ours, theirs in zip(deck[1:], fine[1:]) if ours != theirs]
    assert changed == [("tran 1n 8.01u 0 2n", "tran 1n 8.01u 0 0.5n")]
