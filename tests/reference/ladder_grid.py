import sys

import numpy as np
import scipy
from scipy import optimize, signal, special

# The reference shares no code with gmc. It takes the degree equation through the nome and
# the prototype from scipy.signal.ellip alone, with the ripple edge at 1 MHz.
EDGE_HZ = 1e6
PASSBAND_HZ = np.geomspace(1e4, 1e6, 201)


def read_grid(path):
    points = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 5 or words[3] not in ("stopband_ratio", "stopband_db"):
                sys.exit(f"{path} line {number}: expected name, order, ripple_db, stopband_ratio or stopband_db, value")
            try:
                points.append((words[0], int(words[1]), float(words[2]), words[3], float(words[4])))
            except ValueError:
                sys.exit(f"{path} line {number}: garbled number")
    if not points:
        sys.exit(f"{path} holds no point")
    return points


def nome(k):
    return np.exp(-np.pi * special.ellipkm1(k * k) / special.ellipk(k * k))


def modulus(q):
    product = 1.0
    for m in range(1, 60):
        product *= ((1 + q ** (2 * m)) / (1 + q ** (2 * m - 1))) ** 4
    return 4 * np.sqrt(q) * product


def epsilon(db):
    return np.sqrt(10 ** (db / 10) - 1)


# Discrimination k1 from the selectivity k through q1 = q^n, and back.
def attenuation_of(order, ripple_db, ratio):
    k1 = modulus(nome(1 / ratio) ** order)
    return 10 * np.log10(1 + (epsilon(ripple_db) / k1) ** 2)


def ratio_of(order, ripple_db, attenuation_db):
    k1 = epsilon(ripple_db) / epsilon(attenuation_db)
    return 1 / modulus(nome(k1) ** (1 / order))


def gain_db(zeros, poles, gain, hz):
    _, response = signal.freqs_zpk(zeros, poles, gain, 2 * np.pi * np.atleast_1d(hz))
    return 20 * np.log10(np.abs(response))


# Largest gain past the first zero, each maximum between zeros refined by a bounded search.
def floor(zeros, poles, gain, zero_hz):
    bounds = list(zero_hz) + [zero_hz[-1] * 100]
    peaks = []
    for low, high in zip(bounds, bounds[1:]):
        grid = np.geomspace(low, high, 4001)[1:-1]
        index = int(np.argmax(gain_db(zeros, poles, gain, grid)))
        left, right = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
        found = optimize.minimize_scalar(lambda f: -gain_db(zeros, poles, gain, f)[0],
                                         bounds=(left, right), method="bounded", options={"xatol": left * 1e-12})
        peaks.append((float(-found.fun), float(found.x)))
    return max(peaks)[0], max(peak[1] for peak in peaks)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ladder_grid.py GRID")
    print(f"# Written by tests/reference/ladder_grid.py from {sys.argv[1]} with scipy {scipy.__version__}.")
    for name, order, ripple_db, key, value in read_grid(sys.argv[1]):
        if key == "stopband_ratio":
            ratio, attenuation = value, attenuation_of(order, ripple_db, value)
        else:
            ratio, attenuation = ratio_of(order, ripple_db, value), value
        zeros, poles, gain = signal.ellip(order, ripple_db, attenuation, 2 * np.pi * EDGE_HZ, analog=True, output="zpk")
        zero_hz = sorted(z.imag / (2 * np.pi) for z in zeros if z.imag > 0)
        floor_db, last_peak_hz = floor(zeros, poles, gain, zero_hz)
        print(f"point {name} {ratio:.12g} {attenuation:.9f} {floor_db:.9f} {last_peak_hz:.9e}")
        for hz in zero_hz:
            print(f"zero {name} {hz:.12e}")
        for hz, db in zip(PASSBAND_HZ, gain_db(zeros, poles, gain, PASSBAND_HZ)):
            print(f"gain {name} {hz:.9e} {db:.9f}")


if __name__ == "__main__":
    main()
