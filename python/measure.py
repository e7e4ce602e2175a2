# Residue measurements

import math
import os
import sys

import numpy as np

LSB_V = 1.0 / 1024
DAC_STEP_V = 0.25
RESIDUE_CLIP_V = 0.5

# The chain's fifth harmonic is near -73 dBc and its seventh and ninth together near -85 dBc,
# so no order up to the eleventh may fold onto the bins that are read.
ALIAS_ORDER = 11


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Return the named columns of a whitespace table written by ngspice wrdata."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    # map the header names to columns; wrdata repeats the scale as the first column
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    rows = lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    # take the last column of each name, since the first one may be the repeated scale
    table = {}
    for name in columns:
        index = len(header) - 1 - header[::-1].index(name)
        table[name] = data[:, index]
    return table


def harmonics(samples, cycles):
    """Fundamental amplitude, HD2 and HD3 in dBc, and the signed third-harmonic ratio
    of a coherently sampled sine with an integer number of cycles."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise MeasureError(f"{count} samples are too few for a spectrum")
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent with distinct bins")
    spectrum = np.fft.fft(samples)

    def bin_of(order):
        index = (order * cycles) % count
        # fold the negative frequencies onto the positive half
        return index if index <= count // 2 else count - index

    def line(order):
        index = (order * cycles) % count
        return spectrum[index]

    bins = [bin_of(order) for order in (1, 2, 3)]
    if len(set(bins)) != 3 or 0 in bins:
        raise MeasureError(f"harmonics of {cycles} cycles in {count} samples fall on one bin")
    folded = [order for order in range(4, ALIAS_ORDER + 1) if bin_of(order) in bins]
    if folded:
        raise MeasureError(f"harmonic {folded[0]} of {cycles} cycles in {count} samples folds onto the "
                           f"bin of harmonic {bins.index(bin_of(folded[0])) + 1}")
    fundamental, second, third = line(1), line(2), line(3)
    if abs(fundamental) == 0:
        raise MeasureError("the fundamental is zero")

    # the sign of the cubic term is that of third x conj(fundamental)^3
    amplitude = 2 * abs(fundamental) / count
    hd2 = 20 * math.log10(max(abs(second), 1e-300) / abs(fundamental))
    hd3 = 20 * math.log10(max(abs(third), 1e-300) / abs(fundamental))
    signed_third = (third * np.conj(fundamental) ** 3).real / abs(fundamental) ** 4
    return amplitude, hd2, hd3, signed_third


def gain_fit(inputs, outputs):
    """Least-squares gain through the origin."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) == 0:
        raise MeasureError("gain fit needs equal, non-empty input and output lists")
    energy = float(np.dot(inputs, inputs))
    if energy == 0:
        raise MeasureError("gain fit needs a non-zero input")
    return float(np.dot(inputs, outputs)) / energy


def decisions(high, low, vdd):
    """Sub-ADC code (+1, 0, -1) from the HIGH and LOW levels."""
    high = np.asarray(high, dtype=float) > vdd / 2
    low = np.asarray(low, dtype=float) > vdd / 2
    if np.any(high & low):
        first = int(np.argmax(high & low))
        raise MeasureError(f"HIGH and LOW both set at conversion {first}")
    return high.astype(int) - low.astype(int)


def stage_gain(vin, code, residue):
    """Backend gain correction: the fit of the residue against the input less the DAC,
    over the conversions whose residue is inside the clip range."""
    vin = np.asarray(vin, dtype=float)
    residue = np.asarray(residue, dtype=float)
    inside = np.abs(residue) < RESIDUE_CLIP_V
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two conversions inside the residue range")
    return gain_fit(vin[inside] - DAC_STEP_V * np.asarray(code)[inside], residue[inside])


def reconstruction_error_lsb(vin, code, residue, gain):
    """Worst distance between the input and D x 250 mV + clip(residue) / gain, in 10-bit LSB."""
    if gain <= 0:
        raise MeasureError(f"gain {gain} is not positive")
    vin = np.asarray(vin, dtype=float)
    clipped = np.clip(np.asarray(residue, dtype=float), -RESIDUE_CLIP_V, RESIDUE_CLIP_V)
    rebuilt = DAC_STEP_V * np.asarray(code) + clipped / gain
    return float(np.max(np.abs(vin - rebuilt))) / LSB_V


def settling_error_mv(early, final):
    """Worst distance of the residue from its final value, in mV."""
    early = np.asarray(early, dtype=float)
    final = np.asarray(final, dtype=float)
    if len(early) != len(final) or len(early) == 0:
        raise MeasureError("settling needs equal, non-empty sample lists")
    return float(np.max(np.abs(early - final))) * 1e3


def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherently sampled sine: the fundamental's two
    bins against every other bin but DC, in dB."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16:
        raise MeasureError(f"{count} samples are too few for an SNDR")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent sine below Nyquist")
    power = np.abs(np.fft.fft(samples)) ** 2
    signal = power[cycles] + power[count - cycles]
    rest = float(np.sum(power[1:])) - signal
    if signal == 0:
        raise MeasureError("the fundamental is zero")
    if rest <= 0:
        raise MeasureError("the record holds no noise or distortion to compare with")
    return 10 * math.log10(signal / rest)


def quantise(values, bits, full_scale):
    """Ideal mid-rise quantiser of 2^bits levels over full_scale centred on zero, clipping
    beyond it."""
    if bits < 1 or not full_scale > 0:
        raise MeasureError(f"a quantiser needs bits >= 1 and a positive full scale, not {bits} and {full_scale}")
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value to quantise is not finite")
    step = full_scale / 2 ** bits
    codes = np.clip(np.floor(values / step), -2 ** (bits - 1), 2 ** (bits - 1) - 1)
    return (codes + 0.5) * step


def ideal_backend(code, residue, gain, bits=9):
    """The stage's output through an ideal backend: D x 250 mV plus the residue quantised
    over its 1 V range and divided by the gain correction."""
    if not gain > 0:
        raise MeasureError(f"gain correction {gain} is not positive")
    code = np.asarray(code)
    residue = np.asarray(residue, dtype=float)
    if code.shape != residue.shape or len(residue) == 0:
        raise MeasureError("the backend needs equal, non-empty decision and residue lists")
    if not np.all(np.isin(code, (-1, 0, 1))):
        raise MeasureError("a decision is not -1, 0 or +1")
    return DAC_STEP_V * code + quantise(residue, bits, 2 * RESIDUE_CLIP_V) / gain


def transition_v(vin, above):
    """Input at which a decision turns on along a rising list of inputs: the lower edge of
    the list plus the width of every point that reads below. A clean step gives the midpoint
    of its two neighbours, and a chattering one the point of equal counts."""
    vin = np.asarray(vin, dtype=float)
    above = np.asarray(above, dtype=bool)
    if len(vin) < 3 or len(vin) != len(above):
        raise MeasureError("a transition needs at least three inputs, each with a decision")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the inputs do not rise")
    if above[0] or not above[-1]:
        raise MeasureError("the decision does not turn on inside the inputs")
    edges = np.concatenate(([1.5 * vin[0] - 0.5 * vin[1]], (vin[1:] + vin[:-1]) / 2,
                            [1.5 * vin[-1] - 0.5 * vin[-2]]))
    return float(edges[0] + np.sum(np.diff(edges)[~above]))


def spread_error_pct(values, expected_sigma):
    """Standard deviation of a record against the expected one, in percent of the latter."""
    values = np.asarray(values, dtype=float)
    if len(values) < 100:
        raise MeasureError(f"{len(values)} values are too few for a spread")
    if not expected_sigma > 0:
        raise MeasureError(f"expected spread {expected_sigma} is not positive")
    return 100 * abs(float(np.std(values, ddof=1)) / expected_sigma - 1)


def worst_signed(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def report(figures):
    """Print figures as 'name = number' lines for the sign-off."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_dir():
    """The folder of the current run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def command(function, label):
    """Run a script's work and exit non-zero, with the reason, on a measurement error."""
    try:
        function()
    except MeasureError as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)


def main(measure):
    """Print the figures of a post script's measure function."""
    command(lambda: report(measure(run_dir())), "measurement")
