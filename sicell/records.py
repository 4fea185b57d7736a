# ------------------------------------------------------------------------------
# records.py    long records on the real-number model
# ------------------------------------------------------------------------------
import sys
import tempfile

import numpy

from sicell import model, thd

CLOCK_MHZ = 20.0
AMPLITUDE_UA = 8.0
SPECTRUM_SAMPLES = 4096
SPECTRUM_SETTLE = 16
# 225 cycles (1.0986 MHz) stand for the THD tone of 7 in 128, since 224 shares
# a factor with 4096
TONES = {"thd": 225, "high": 625}
LINEARITY_HOLD = 4
SEED = 1


def read_parameters(path):
    """Every model parameter from the plusarg lines of a model bench run, +name=value."""
    parameters = {}
    with open(path) as handle:
        for word in handle.read().split():
            if not word.startswith("+") or "=" not in word:
                raise ValueError(f"{path}: not a plusarg: {word}")
            name, value = word[1:].split("=", 1)
            if name not in model.PARAMETER_NAMES:
                raise ValueError(f"{path}: unknown parameter {name}")
            parameters[name] = float(value)
    missing = [name for name in model.PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ValueError(f"{path}: no value for " + ", ".join(missing))
    return parameters


def run_model(parameters, inputs):
    """Output samples in uA for input samples in uA, out[n] answering in[n]."""
    # one trailing zero brings out the answer to the last input
    inputs = numpy.append(numpy.asarray(inputs, dtype=float), 0.0)
    with tempfile.TemporaryDirectory() as folder:
        outputs = model.run_model(parameters, inputs * 1e-6, folder) * 1e6
    return outputs[1:]


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def linearity_inputs(levels, hold=LINEARITY_HOLD):
    """Each level held for `hold` periods, from zero and back to zero."""
    return numpy.concatenate([numpy.concatenate([[0.0], numpy.full(hold, level), [0.0]]) for level in levels])


def linearity_errors(levels, outputs, hold=LINEARITY_HOLD):
    """First-sample and settled error in nA of each level, against -level."""
    block = hold + 2
    if len(outputs) != block * len(levels):
        raise ValueError("output record does not match the levels")
    first, settled = [], []
    for index, level in enumerate(levels):
        start = index * block + 1
        first.append((outputs[start] + level) * 1e3)
        settled.append((outputs[start + hold - 1] + level) * 1e3)
    return numpy.array(first), numpy.array(settled)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def sine_inputs(cycles, count=SPECTRUM_SAMPLES, settle=SPECTRUM_SETTLE, amplitude=AMPLITUDE_UA):
    index = numpy.arange(settle + count)
    return amplitude * numpy.sin(2 * numpy.pi * cycles * index / count)


def sndr_db(samples, cycles):
    """Fundamental against everything else in band but DC, for a coherent record."""
    spectrum = thd.power_spectrum(samples, cycles)
    fundamental = spectrum[cycles]
    rest = spectrum[1:].sum() - fundamental
    if fundamental <= 0 or rest <= 0:
        raise ValueError("no fundamental or no residue in the record")
    return 10 * numpy.log10(fundamental / rest)


def noise_na(path):
    """The sampled noise estimate of a noise bench record (noise_na=...)."""
    with open(path) as handle:
        for word in handle.read().replace(",", " ").split():
            if word.startswith("noise_na="):
                return float(word.split("=", 1)[1])
    raise ValueError(f"{path}: no noise_na figure")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    if not (len(argv) == 3 and argv[1:2] == ["linearity"]) and not (len(argv) == 4 and argv[1:2] == ["spectrum"]):
        raise SystemExit("usage: python3 -m sicell.records linearity PARAMETERS | spectrum PARAMETERS NOISE_RECORD")
    parameters = read_parameters(argv[2])

    if argv[1] == "linearity":
        levels = numpy.round(numpy.arange(-10.0, 10.0001, 0.5), 3)
        first, settled = linearity_errors(levels, run_model(parameters, linearity_inputs(levels)))
        print(f"{'level_ua':>9} {'first_na':>10} {'settled_na':>11}")
        for level, early, late in zip(levels, first, settled):
            print(f"{level:9.2f} {early:10.2f} {late:11.2f}")
        slope, offset = numpy.polyfit(levels, settled, 1)
        bow = settled - (slope * levels + offset)
        print(f"gain_error_pct = {-slope / 10:.4f}")
        print(f"offset_na = {offset:.2f}")
        print(f"nonlinearity_na = {numpy.max(numpy.abs(bow)):.2f}")
        print(f"worst_first_na = {numpy.max(numpy.abs(first)):.2f}")
        return

    # Output noise from the .noise estimate is added as seeded white samples,
    # because the model itself carries none
    sigma_ua = noise_na(argv[3]) * 1e-3
    generator = numpy.random.default_rng(SEED)
    for name, cycles in TONES.items():
        outputs = run_model(parameters, sine_inputs(cycles))[SPECTRUM_SETTLE:]
        noisy = outputs + generator.normal(0.0, sigma_ua, len(outputs))
        frequency = CLOCK_MHZ * cycles / SPECTRUM_SAMPLES
        print(f"{name}_frequency_mhz = {frequency:.5f}")
        print(f"{name}_thd_dbc = {thd.thd_dbc(outputs, cycles):.2f}")
        print(f"{name}_sndr_db = {sndr_db(noisy, cycles):.2f}")


if __name__ == "__main__":
    main(sys.argv)
