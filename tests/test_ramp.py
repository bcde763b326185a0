import math

import pytest

from measure import ramp, settling
from measure.common import MeasureError
from measure.linearity import ideal_lsb

VREF = 0.6
LSB = ideal_lsb(VREF)


def test_ideal_carry_ramp_steps_one_lsb_both_ways():
    codes = ramp.ramp_codes(112, 144, back=True)
    assert codes[:3] == [112, 113, 114]
    assert codes[32:35] == [144, 143, 142]
    assert codes[-1] == 112
    samples = [VREF + code * LSB for code in codes]
    result = ramp.figures(samples, VREF, codes)
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["max_step_lsb"] == pytest.approx(1.0)


def test_backward_carry_is_negative_on_the_way_up_and_down():
    codes = ramp.ramp_codes(112, 144, back=True)
    samples = [VREF + (code - (1.2 if code >= 128 else 0)) * LSB for code in codes]
    result = ramp.figures(samples, VREF, codes)
    assert result["min_step_lsb"] == pytest.approx(-0.2)
    assert result["max_step_lsb"] == pytest.approx(1.0)


def test_half_size_step_reads_half_not_double():
    codes = ramp.ramp_codes(0, 255, back=False)
    samples = [VREF + code * LSB * 0.5 for code in codes]
    result = ramp.figures(samples, VREF, codes)
    assert result["min_step_lsb"] == pytest.approx(0.5)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_full_ramp_dnl_picks_the_largest_magnitude_in_both_orders():
    codes = ramp.ramp_codes(0, 255, back=False)
    for first, second in ((0.3, -0.2), (-0.2, 0.3)):
        steps = [1.0] * 255
        steps[10] += first
        steps[100] += second
        samples = [VREF]
        for step in steps:
            samples.append(samples[-1] + step * LSB)
        average = sum(steps) / 255
        result = ramp.figures(samples, VREF, codes)
        assert result["dnl_lsb"] == pytest.approx(1.3 / average - 1, rel=1e-9)


def test_frozen_output_gives_zero_step():
    codes = ramp.ramp_codes(112, 144, back=True)
    result = ramp.figures([0.9] * len(codes), VREF, codes)
    assert result["min_step_lsb"] == 0


def test_frozen_full_ramp_cannot_give_dnl():
    codes = ramp.ramp_codes(0, 255, back=False)
    with pytest.raises(MeasureError):
        ramp.figures([0.9] * 256, VREF, codes)


def test_wrong_sample_count_fails():
    codes = ramp.ramp_codes(112, 144, back=True)
    with pytest.raises(MeasureError):
        ramp.figures([0.9] * (len(codes) - 1), VREF, codes)


# BACKWARD EXCURSION ON THE RAW WAVEFORM

def stepped(codes, glitches, lead=0.99e-6):
    """1 ns waveform of codes clocked at j+2.01 us, with glitches[j] volts against step j."""
    times, values = [], []
    level = VREF + codes[0] * LSB
    for index, code in enumerate(codes):
        edge = (index + 2.01) * 1e-6 if index else 0.0
        target = VREF + code * LSB
        direction = 1 if code >= level_code(level) else -1
        for k in range(1000 + (index == 0) * 2010):
            time = edge + k * 1e-9
            if index and k < 20:
                value = level - direction * glitches.get(index, 0.0) * math.sin(math.pi * k / 20)
            else:
                value = target
            times.append(time)
            values.append(value)
        level = target
    ends = [(index + 3) * 1e-6 for index in range(len(codes))]
    edges = [end - lead for end in ends]
    return times, values, edges, ends


def level_code(level):
    return round((level - VREF) / LSB)


def test_clean_ramp_reads_zero():
    codes = ramp.ramp_codes(112, 120, back=True)
    times, values, edges, ends = stepped(codes, {})
    assert ramp.backward_lsb(times, values, VREF, codes, edges, ends) == 0.0


def test_worst_glitch_is_picked_in_both_orders_and_both_directions():
    codes = ramp.ramp_codes(112, 120, back=True)
    up, down = 3, 12
    assert codes[up] > codes[up - 1] and codes[down] < codes[down - 1]
    for first, second in ((1.78, 0.6), (0.6, 1.78)):
        times, values, edges, ends = stepped(codes, {up: first * LSB, down: second * LSB})
        assert ramp.backward_lsb(times, values, VREF, codes, edges, ends) == pytest.approx(1.78, rel=1e-3)


def test_glitch_with_the_step_counts_only_its_fall_below_the_new_level():
    # step 4 first rises 2 LSB past the old level, 1 LSB past the new one, and before it takes
    # the new level it falls back to 2 sin(19 pi / 20) = 0.313 LSB above the old one: the rise
    # past the new level is not backward, and the fall from the new level is
    codes = ramp.ramp_codes(112, 120, back=False)
    times, values, edges, ends = stepped(codes, {4: -2 * LSB})
    expected = 1 - 2 * math.sin(math.pi * 19 / 20)
    assert ramp.backward_lsb(times, values, VREF, codes, edges, ends) == pytest.approx(expected, rel=1e-6)


def test_one_microsecond_grid_is_refused():
    codes = ramp.ramp_codes(112, 120, back=False)
    times, values, edges, ends = stepped(codes, {4: 2 * LSB})
    coarse = [index for index, time in enumerate(times) if abs(time * 1e6 - round(time * 1e6)) < 1e-6]
    with pytest.raises(MeasureError):
        ramp.backward_lsb([times[i] for i in coarse], [values[i] for i in coarse], VREF, codes, edges, ends)


def test_edges_for_another_ramp_fail():
    codes = ramp.ramp_codes(112, 120, back=False)
    times, values, edges, ends = stepped(codes, {})
    with pytest.raises(MeasureError):
        ramp.backward_lsb(times, values, VREF, codes + [121], edges, ends)


def test_ten_nanosecond_steps_pass_and_longer_ones_fail():
    # a waveform sampled every 10 ns as a simulator's time points sum to it, with rounding
    edge, end = 3.01e-6, 4e-6
    times = [edge]
    while times[-1] < end:
        times.append(times[-1] + 1e-8)
    values = [VREF] * len(times)
    assert settling.backward(times, values, edge, times[-1], 1) == 0.0
    stretched = [edge + (time - edge) * 1.01 for time in times]
    with pytest.raises(MeasureError):
        settling.backward(stretched, values, edge, stretched[-1], 1)
