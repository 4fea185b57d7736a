# ------------------------------------------------------------------------------
# thd.py    harmonic distortion of a coherent sample record
# ------------------------------------------------------------------------------
import numpy

HARMONICS = 9


def folded_bin(harmonic, cycles, count):
    position = (harmonic * cycles) % count
    return min(position, count - position)


def power_spectrum(samples, cycles):
    """Power per bin of a coherent record holding exactly `cycles` periods, DC removed."""
    record = numpy.asarray(samples, dtype=float)
    count = len(record)
    if record.ndim != 1 or count < 16 or not numpy.all(numpy.isfinite(record)):
        raise ValueError("the record must be a finite 1-D array of at least 16 samples")
    if not 0 < cycles < count / 2 or numpy.gcd(int(cycles), count) != 1:
        raise ValueError("cycles must be prime to the record length and below half of it")
    return numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2


def thd_dbc(samples, cycles, harmonics=HARMONICS):
    """THD of a record holding exactly `cycles` periods, harmonics 2..N folded into band."""
    spectrum = power_spectrum(samples, cycles)
    count = len(samples)
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise ValueError("no fundamental in the record")
    bins = {folded_bin(k, cycles, count) for k in range(2, harmonics + 1)}
    bins.discard(0)
    bins.discard(cycles)
    distortion = sum(spectrum[b] for b in bins)
    return 10 * numpy.log10(max(distortion, 1e-30) / fundamental)
