import sys

import numpy as np
import scipy
from scipy import signal

# The reference shares no code with gmc: it reads the specification itself and takes the
# prototype from scipy alone.
NEEDED = ("order", "ripple_db", "stopband_ratio", "ripple_edge_hz")


def read_spec(path):
    spec = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.split("#", 1)[0].split()
            if not line:
                continue
            if len(line) != 2:
                sys.exit(f"{path} line {number}: expected a key and one value")
            spec[line[0]] = line[1]
    missing = [key for key in NEEDED if key not in spec]
    if missing:
        sys.exit(f"{path}: missing {', '.join(missing)}")
    return int(spec["order"]), float(spec["ripple_db"]), float(spec["stopband_ratio"]), float(spec["ripple_edge_hz"])


# Largest stopband attenuation for which ellipord still asks for this order at this ratio.
def stopband_attenuation(order, ripple_db, ratio):
    low, high = ripple_db, 200.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        needed, _ = signal.ellipord(1.0, ratio, ripple_db, middle, analog=True)
        if needed <= order:
            low = middle
        else:
            high = middle
    return low


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ellip_reference.py SPEC")
    source = sys.argv[1]
    order, ripple_db, ratio, edge_hz = read_spec(source)
    attenuation = stopband_attenuation(order, ripple_db, ratio)
    zeros, poles, gain = signal.ellip(order, ripple_db, attenuation, 2 * np.pi * edge_hz, analog=True, output="zpk")

    # ngspice's "ac dec 100 10k 20meg" spreads 331 points evenly in log frequency.
    frequencies = np.geomspace(1e4, 2e7, 331)
    _, response = signal.freqs_zpk(zeros, poles, gain, 2 * np.pi * frequencies)

    print(f"# Written by tests/reference/ellip_reference.py from {source} with scipy {scipy.__version__}.")
    print(f"# build/venv/bin/python tests/reference/ellip_reference.py {source} > tests/cases/ellip_lpf5.txt")
    print(f"stopband_db {attenuation:.9f}")
    for zero in sorted(z.imag for z in zeros if z.imag > 0):
        print(f"zero_hz {zero / (2 * np.pi):.9e}")
    for pole in sorted(poles, key=lambda p: (p.imag, p.real)):
        print(f"pole_hz {pole.real / (2 * np.pi):.9e} {pole.imag / (2 * np.pi):.9e}")
    for frequency, value in zip(frequencies, response):
        print(f"gain_db {frequency:.9e} {20 * np.log10(abs(value)):.9f}")


if __name__ == "__main__":
    main()
