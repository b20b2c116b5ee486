#!/usr/bin/env python3
"""Pole frequency and Q of each section, fitted to the response that the
sections bench writes (post script of that bench; reads sections.txt in
$SIGNOFF_DIR). Each section is taken as K / (1 + s/(w0 Q) + s^2/w0^2) and its
inverse is fitted by least squares over the bench's band. The fourth response
is biquad3's schematic beside the channel, against which the channel's own
biquad3 (the extracted layout where there is one) is held.
"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sections import chebyshev_sections  # noqa: E402


def fit(frequency, response, f_design):
    """f0, Q and DC gain; frequency is scaled to the design f0 to keep the
    least-squares problem well conditioned."""
    s = 1j * frequency / f_design
    inverse = 1 / response
    rows = numpy.vstack([numpy.ones_like(s), s, s * s]).T
    matrix = numpy.vstack([rows.real, rows.imag])
    target = numpy.concatenate([inverse.real, inverse.imag])
    (c0, c1, c2), *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if c0 * c2 <= 0 or c1 == 0:
        raise SystemExit("fit_sections: the response is not a second-order low-pass")
    w0 = numpy.sqrt(c0 / c2)
    return w0 * f_design, c0 / (c1 * w0), 1 / c0


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sections.txt")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"fit_sections: cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 16 or len(data) < 10:
        raise SystemExit(f"fit_sections: {path} does not hold the bench's eight vectors")
    frequency = data[:, 0]

    def response(index):
        return data[:, 4 * index - 3] + 1j * data[:, 4 * index - 1]

    designs = chebyshev_sections()
    for index, (f0, q) in enumerate(designs, start=1):
        f_fit, q_fit, gain = fit(frequency, response(index), f0)
        print(f"section{index}_f0_error_pct = {100 * (f_fit / f0 - 1):.3f}")
        print(f"section{index}_q_error_pct = {100 * (q_fit / q - 1):.3f}")
        print(f"note: section{index} f0 {f_fit / 1e6:.4f} MHz (design {f0 / 1e6:.4f}),"
              f" Q {q_fit:.4f} (design {q:.4f}), gain {abs(gain):.4f}")

    f_channel, q_channel, _ = fit(frequency, response(3), designs[2][0])
    f_schematic, q_schematic, _ = fit(frequency, response(4), designs[2][0])
    print(f"biquad3_f0_shift_pct = {100 * (f_channel / f_schematic - 1):.3f}")
    print(f"note: biquad3 in the channel f0 {f_channel / 1e6:.4f} MHz Q {q_channel:.4f},"
          f" its schematic f0 {f_schematic / 1e6:.4f} MHz Q {q_schematic:.4f}")


if __name__ == "__main__":
    main()
