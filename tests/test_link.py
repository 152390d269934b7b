import numpy as np
import pytest

from measure import link, waveform

STEP = 10e-12
FIRST = 100e-9


def symbol_pulse(time, start, sign, peak=0.09, offset=10.5e-9, fwhm=300e-12):
    sigma = fwhm / 2.3548
    centre = start + offset
    main = sign * peak * np.exp(-0.5 * ((time - centre) / sigma) ** 2)
    late = np.clip(time - centre - 2 * sigma, 0, None)
    undershoot = -sign * 0.16 * peak * np.exp(-late / 1.4e-9) * (1 - np.exp(-late / 0.2e-9))
    return main + undershoot


def record(bits, change=None):
    time = np.arange(0, FIRST + len(bits) * link.SYMBOL + 10e-9, STEP)
    values = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = FIRST + index * link.SYMBOL
        if change and index in change:
            values += change[index](time, start)
        else:
            values += symbol_pulse(time, start, 1 if bit else -1)
    return time, values


def test_pattern_is_msb_first():
    bits = link.pattern_bits(0xB5C31E6A)
    assert bits[:8] == [1, 0, 1, 1, 0, 1, 0, 1]
    assert bits[-4:] == [1, 0, 1, 0]


def test_clean_pattern_recovered():
    expected = link.pattern_bits()
    time, values = record(expected)
    assert link.bits_correct(link.recover(time, values, FIRST), expected) == 32


def test_swapped_polarity_loses_every_bit():
    expected = link.pattern_bits()
    time, values = record(expected)
    assert link.bits_correct(link.recover(time, -values, FIRST), expected) == 0


def test_missing_pulse_loses_a_bit():
    expected = link.pattern_bits()
    time, values = record(expected, {5: lambda time, start: 0 * time})
    recovered = link.recover(time, values, FIRST)
    assert recovered[5] is None
    assert link.bits_correct(recovered, expected) == 31


def test_small_pulse_loses_a_bit():
    expected = link.pattern_bits()
    sign = 1 if expected[7] else -1
    time, values = record(expected, {7: lambda time, start: symbol_pulse(time, start, sign, peak=0.010)})
    assert link.bits_correct(link.recover(time, values, FIRST), expected) == 31


def test_double_pulse_loses_a_bit():
    expected = link.pattern_bits()
    sign = 1 if expected[9] else -1
    double = lambda time, start: symbol_pulse(time, start, sign) + symbol_pulse(time, start, sign, peak=0.05, offset=25e-9)
    time, values = record(expected, {9: double})
    assert link.bits_correct(link.recover(time, values, FIRST), expected) == 31


def test_opposite_second_pulse_loses_a_bit():
    expected = link.pattern_bits()
    sign = 1 if expected[3] else -1
    pair = lambda time, start: symbol_pulse(time, start, sign) + symbol_pulse(time, start, -sign, peak=0.04, offset=30e-9)
    time, values = record(expected, {3: pair})
    assert link.bits_correct(link.recover(time, values, FIRST), expected) == 31


def test_largest_excursion_picked_in_both_orders():
    time = np.arange(0, 50e-9, STEP)
    big_first = symbol_pulse(time, 0, 1, peak=0.09) + symbol_pulse(time, 0, -1, peak=0.02, offset=30e-9)
    big_last = symbol_pulse(time, 0, -1, peak=0.02, offset=5e-9) + symbol_pulse(time, 0, 1, peak=0.09, offset=30e-9)
    assert link.slot_bit(big_first) == 1
    assert link.slot_bit(big_last) == 1
    assert link.slot_bit(-big_first) == 0
    assert link.slot_bit(-big_last) == 0


def test_threshold_is_37_5_mv():
    time = np.arange(0, 50e-9, STEP)
    assert link.slot_bit(symbol_pulse(time, 0, 1, peak=0.040)) == 1
    assert link.slot_bit(symbol_pulse(time, 0, 1, peak=0.035)) is None


def test_short_record_fails():
    expected = link.pattern_bits()
    time, values = record(expected[:20])
    with pytest.raises(waveform.WaveformError):
        link.recover(time, values, FIRST)
