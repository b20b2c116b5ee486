#!/usr/bin/env python3
"""Section values of the channel.

Prints, for each biquad, the capacitor banks in unit cells and the three
resistors with their res_high_po geometry. The spice/biquadN.spice files carry
these values by hand, and tests/test_sections.py holds them to this script;
rerun it after any change of targets or of the pre-distortion table below.

    python3 design/sections.py
"""

import math

EDGE_HZ = 3.8e6
RIPPLE_DB = 0.5
ORDER = 6
TRIM_CODE = 13

# per-section gain, units per LSB of the C2 and C1 banks, and the part of R1
# that lies outside the chip (the mixer's 100 ohm in biquad1); each C1 is two
# half banks of opposite orientation, so its LSB is even
SECTIONS = (
    {"name": "biquad1", "gain": 8.0, "c2_lsb": 3, "c1_lsb": 4, "source": 100.0},
    {"name": "biquad2", "gain": 1.0, "c2_lsb": 3, "c1_lsb": 6, "source": 0.0},
    {"name": "biquad3", "gain": 1.0, "c2_lsb": 1, "c1_lsb": 30, "source": 0.0},
)

# pre-distortion of f0 and Q for the OTA as measured at tt in the channel
# (design/fit_sections.py); 1.0 means none
PREDISTORT = {
    "biquad1": (1.0079, 0.9934),
    "biquad2": (1.0127, 0.9949),
    "biquad3": (1.0548, 1.0592),
}

# cap_mim_m3_1 units (C = 2 fF/um2 * (w + 0.15)(l + 0.15) at tt)
C2_UNIT_UM = 7.2
C1_UNIT_UM = 20.0
FIXED_PER_LSB = 0.65 / 0.0226

# res_high_po at tt and 27 C
RES_WIDTH_UM = 5.73
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.8312
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0


def mim_farad(side_um):
    return 2e-15 * (side_um + 0.15) ** 2


def chebyshev_sections():
    """(f0, Q) of each pole pair, lowest Q first, scaled so that the -3 dB
    point against the DC gain (a ripple valley for even order) is the edge."""
    epsilon = math.sqrt(10 ** (RIPPLE_DB / 10) - 1)
    alpha = math.asinh(1 / epsilon) / ORDER
    # -3 dB below the DC valley is -(3 + ripple) dB below the peak
    level = math.sqrt((10 ** ((3 + RIPPLE_DB) / 10) - 1)) / epsilon
    edge_norm = math.cosh(math.acosh(level) / ORDER)
    scale = EDGE_HZ / edge_norm
    poles = []
    for k in range(1, ORDER // 2 + 1):
        theta = (2 * k - 1) * math.pi / (2 * ORDER)
        sigma = math.sinh(alpha) * math.sin(theta)
        omega = math.cosh(alpha) * math.cos(theta)
        w0 = math.hypot(sigma, omega)
        poles.append((w0 * scale, w0 / (2 * sigma)))
    return sorted(poles, key=lambda p: p[1])


def mfb_resistors(f0, q, gain, c1_ground, c2):
    """R1, R2, R3 of a multiple-feedback low-pass with C1 to ground."""
    w0 = 2 * math.pi * f0
    a = gain + 1
    b = -w0 * c1_ground / q
    c = w0 ** 2 * c1_ground * c2
    disc = b * b - 4 * a * c
    if disc < 0:
        raise ValueError("C1/C2 below 4 Q^2 (1 + G)")
    # the larger conductance root keeps R3 small against the OTA's input noise
    x = (-b + math.sqrt(disc)) / (2 * a)
    r2 = 1 / x
    r1 = r2 / gain
    r3 = 1 / (w0 ** 2 * c1_ground * c2 * r2)
    return r1, r2, r3


def res_length_um(ohm, temp=27.0):
    """res_high_po length for a resistance at tt: one head plus the body."""
    weff = RES_WIDTH_UM - 0.001
    head = HEAD_OHM_UM / (weff + 0.1558)
    dt = temp - TNOM
    sheet = SHEET_OHM * (1 + TC1 * dt + TC2 * dt * dt)
    body = ohm - head
    if body <= 0:
        raise ValueError(f"{ohm:.0f} ohm is below one head of a {RES_WIDTH_UM} um resistor")
    return body / sheet * weff - 0.247


def design():
    """Bank units and resistor lengths of every section, in the order of SECTIONS."""
    u2 = mim_farad(C2_UNIT_UM)
    u1 = mim_farad(C1_UNIT_UM)
    values = []
    for section, (f0, q) in zip(SECTIONS, chebyshev_sections()):
        f_scale, q_scale = PREDISTORT[section["name"]]
        gain = section["gain"]
        c2_fix = round(FIXED_PER_LSB * section["c2_lsb"])
        c1_half_fix = round(FIXED_PER_LSB * section["c1_lsb"] / 2)
        c2 = (c2_fix + TRIM_CODE * section["c2_lsb"]) * u2
        c1_float = (2 * c1_half_fix + TRIM_CODE * section["c1_lsb"]) * u1
        c1_ground = 2 * c1_float
        r1, r2, r3 = mfb_resistors(f0 * f_scale, q * q_scale, gain, c1_ground, c2)
        values.append({
            **section, "f0": f0, "q": q, "f_scale": f_scale, "q_scale": q_scale,
            "c2_nl": section["c2_lsb"], "c2_nfix": c2_fix, "c2": c2,
            "c1_half_nl": section["c1_lsb"] // 2, "c1_half_nfix": c1_half_fix, "c1_float": c1_float,
            "margin": c1_ground / c2 / (4 * q * q * (1 + gain)),
            "f_b": 1 / (2 * math.pi * r3 * c2),
            "r1": r1 - section["source"], "r2": r2, "r3": r3,
            "l1": round(res_length_um(r1 - section["source"]), 3),
            "l2": round(res_length_um(r2), 3),
            "l3": round(res_length_um(r3), 3),
        })
    return values


def main():
    print(f"C2 unit {C2_UNIT_UM} um: {mim_farad(C2_UNIT_UM) * 1e15:.1f} fF   "
          f"C1 unit {C1_UNIT_UM} um: {mim_farad(C1_UNIT_UM) * 1e15:.1f} fF")
    for v in design():
        print(f"\n{v['name']}: f0 {v['f0'] / 1e6:.4f} MHz  Q {v['q']:.4f}  gain {v['gain']:g}"
              f"  (designed for f0 x{v['f_scale']:.4f}, Q x{v['q_scale']:.4f})")
        print(f"  C2 bank: nl {v['c2_nl']}, nfix {v['c2_nfix']}, {v['c2'] * 1e12:.3f} pF at code {TRIM_CODE}")
        print(f"  C1 half banks: nl {v['c1_half_nl']}, nfix {v['c1_half_nfix']} each,"
              f" {v['c1_float'] * 1e12:.1f} pF floating at code {TRIM_CODE}")
        print(f"  C1/C2 against 4Q^2(1+G): {v['margin']:.3f}")
        print(f"  f_b = 1/(2 pi R3 C2): {v['f_b'] / 1e6:.1f} MHz")
        for label in ("1", "2", "3"):
            print(f"  R{label} {v['r' + label]:8.1f} ohm  w={RES_WIDTH_UM} l={v['l' + label]:.3f}")


if __name__ == "__main__":
    main()
