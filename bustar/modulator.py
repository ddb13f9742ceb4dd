"""Modulator carry counting and timing."""

import numpy as np

from bustar.waves import MeasurementError, crossings

MODULUS = 16
PRESET = 8


def ideal_carries(fraction, cycles, preset=PRESET):
    """Carry of each clock cycle after a preset, first cycle first."""
    if not 0 <= fraction < MODULUS:
        raise ValueError(f"fraction {fraction} outside 0 to {MODULUS - 1}")
    total = preset
    carries = []
    for _ in range(cycles):
        total += fraction
        carries.append(int(total >= MODULUS))
        total %= MODULUS
    return carries


def sample_bits(time, value, instants, vdd):
    """Logic level of a waveform at each instant; a level between the rails fails."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise MeasurementError("no sampling instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sampling instant lies outside the waveform")
    levels = np.interp(instants, time, value)
    unclear = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(unclear):
        where = instants[np.argmax(unclear)]
        raise MeasurementError(f"level {levels[np.argmax(unclear)]:.3f} V at {where:.4g} s is neither 0 nor 1")
    return [int(level > 0.5 * vdd) for level in levels]


def sample_words(time, bits, instants, vdd):
    """Accumulator word at each instant from its bit waveforms, least significant bit first."""
    if len(bits) == 0:
        raise MeasurementError("no accumulator bits")
    columns = [sample_bits(time, wave, instants, vdd) for wave in bits]
    return [sum(column[index] << bit for bit, column in enumerate(columns)) for index in range(len(columns[0]))]


def count_error(bits, fraction, words):
    """True where 16 cycles do not hold exactly F carries, or the accumulator does not end where it began.

    words holds the accumulator before the first cycle and after the 16th. A register that comes back to
    its start repeats the same 16 carries from then on, so this stands in for running a second 16 cycles.
    """
    if len(bits) < MODULUS:
        raise MeasurementError(f"{len(bits)} cycles sampled, {MODULUS} needed")
    if len(words) != 2:
        raise MeasurementError(f"{len(words)} accumulator words, 2 expected")
    return sum(bits[:MODULUS]) != fraction or words[0] != words[1]


def reset_cycles(bits, ideal):
    """Leading cycles after a reset release before the carries follow the ideal sequence."""
    if len(bits) != len(ideal) or len(bits) == 0:
        raise MeasurementError(f"{len(bits)} cycles sampled against {len(ideal)} expected")
    bits = list(bits)
    ideal = list(ideal)
    for start in range(len(bits)):
        if bits[start:] == ideal[start:]:
            return start
    return len(bits)


def settle_times(time, clock, carry, vdd, resets=()):
    """Delay from a rising clock edge to each carry change, read where carry is within 10 % of its new rail.

    A change with a reset assertion between it and its clock edge is the preset's and is skipped.
    """
    clock_edges = crossings(time, clock, 0.5 * vdd, "rise")
    resets = np.asarray(resets, dtype=float)
    delays = []
    for edge, level in (("rise", 0.9 * vdd), ("fall", 0.1 * vdd)):
        for middle in crossings(time, carry, 0.5 * vdd, edge):
            before = clock_edges[clock_edges < middle]
            if len(before) == 0:
                continue
            if np.any((resets > before[-1]) & (resets < middle)):
                continue
            after = crossings(time, carry, level, edge)
            after = after[after >= middle]
            if len(after) == 0:
                raise MeasurementError(f"carry never settles after {middle:.4g} s")
            delays.append(after[0] - before[-1])
    if not delays:
        raise MeasurementError("carry never changes on a clock edge")
    return np.array(delays)
