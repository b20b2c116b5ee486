import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import fit_sections  # noqa: E402
import sections  # noqa: E402


def run(script, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / script), *map(str, args)], capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


def figure(output, name):
    found = [line.split("=")[1] for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(found) == 1, output
    return float(found[0])


# harmonics

def write_wave(path, function, start=6e-6, stop=10e-6, step=1e-9):
    time = numpy.linspace(start, stop, round((stop - start) / step) + 1)
    numpy.savetxt(path, numpy.column_stack([time, function(time)]))
    return path


def test_third_harmonic_known(tmp_path):
    w = 2 * math.pi * 1e6
    wave = write_wave(tmp_path / "w.txt", lambda t: 0.5 * numpy.sin(w * t) + 0.005 * numpy.sin(3 * w * t + 0.7))
    done = run("benches/harmonics.py", wave, "hd3_dbc", 3e6, 1e6)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "hd3_dbc") == pytest.approx(-40.0, abs=0.01)


def test_two_tones_both_orders(tmp_path):
    w = 2 * math.pi * 1e6
    wave = write_wave(tmp_path / "w.txt", lambda t: 0.4 * numpy.cos(w * t) + 0.02 * numpy.sin(5.25 * w * t))
    ahead = run("benches/harmonics.py", wave, "selectivity_db", 1e6, 5.25e6)
    behind = run("benches/harmonics.py", wave, "selectivity_db", 5.25e6, 1e6)
    assert figure(ahead.stdout, "selectivity_db") == pytest.approx(26.021, abs=0.01)
    assert figure(behind.stdout, "selectivity_db") == pytest.approx(-26.021, abs=0.01)


def test_partial_period_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", lambda t: numpy.sin(2e6 * math.pi * t), stop=9.7e-6)
    done = run("benches/harmonics.py", wave, "hd3_dbc", 3e6, 1e6)
    assert done.returncode != 0 and "whole number" in done.stderr


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("6e-6 0.1\n6.001e-6 oops\n" * 10, "cannot read"),
    ("6e-6 0.1\n" * 3, "does not hold"),
    ("".join(f"{6e-6 + k * 1e-9 * (1 + k % 2)} 0.1\n" for k in range(64)), "uniform"),
    ("".join(f"{6e-6 + k * 1e-9} nan\n" for k in range(64)), "not a number"),
])
def test_bad_waveform_fails(tmp_path, text, message):
    path = tmp_path / "w.txt"
    if text is not None:
        path.write_text(text)
    done = run("benches/harmonics.py", path, "hd3_dbc", 3e6, 1e6)
    assert done.returncode != 0 and message in done.stderr
    assert "hd3_dbc =" not in done.stdout


# noise contributors

NOISE = """inoise_total = 4.0e-05
inoise_total_r.xdut.xbiquad3.xr3p.rbody = 3.0e-05
inoise_total_r.xdut.xbiquad3.xr3p.rbody_thermal = 3.0e-05
inoise_total_r.xdut.xbiquad3.xr3p.rhead = 4.0e-05
inoise_total.m.xdut.xbiquad1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt = 2.0e-05
inoise_total.m.xdut.xbiquad1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.9e-05
inoise_total.m.xdut.xbiquad1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 0.6e-05
"""


def test_noise_contributors(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(NOISE)
    done = run("benches/noise_top.py", path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    # the two parts of xr3p add in power: sqrt(3^2 + 4^2) = 5
    assert lines[0] == "note: noise xbiquad3.xr3p 50.0 uVrms, 86% of the power"
    assert lines[1] == "note: noise xbiquad1.xota.xm1 20.0 uVrms, 14% of the power"
    assert len(lines) == 2


@pytest.mark.parametrize("text, message", [
    ("inoise_total = 4.0e-05\n", "no per-device"),
    ("inoise_total_r.xdut.xbiquad3.xr3p.rbody = 3.O-05\n", "unreadable"),
])
def test_noise_contributors_bad_input(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    done = run("benches/noise_top.py", path)
    assert done.returncode != 0 and message in done.stderr


def test_noise_contributors_missing_file(tmp_path):
    done = run("benches/noise_top.py", tmp_path / "none.txt")
    assert done.returncode != 0


# section fit

def second_order(frequency, f0, q, gain):
    s = 1j * frequency / f0
    return gain / (1 + s / q + s * s)


def write_sections(path, shifts, reference=(1.0, 1.0, 1)):
    """The three sections with the given shifts of f0 and Q, then biquad3's
    schematic beside them, shifted by reference."""
    frequency = numpy.logspace(5, math.log10(6e6), 89)
    columns = []
    designs = sections.chebyshev_sections()
    for (f0, q), (f_scale, q_scale, gain) in zip([*designs, designs[2]], [*shifts, reference]):
        response = second_order(frequency, f0 * f_scale, q * q_scale, gain)
        columns += [frequency, response.real, frequency, response.imag]
    numpy.savetxt(path, numpy.column_stack(columns))


def test_section_fit_known(tmp_path):
    write_sections(tmp_path / "sections.txt", [(0.99, 1.02, -8), (1.0, 0.95, -1), (1.03, 1.0, 1)],
                   reference=(1.01, 1.0, 1))
    done = run("design/fit_sections.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "section1_f0_error_pct") == pytest.approx(-1.0, abs=0.01)
    assert figure(done.stdout, "section1_q_error_pct") == pytest.approx(2.0, abs=0.01)
    assert figure(done.stdout, "section2_f0_error_pct") == pytest.approx(0.0, abs=0.01)
    assert figure(done.stdout, "section2_q_error_pct") == pytest.approx(-5.0, abs=0.01)
    assert figure(done.stdout, "section3_f0_error_pct") == pytest.approx(3.0, abs=0.01)
    assert figure(done.stdout, "section3_q_error_pct") == pytest.approx(0.0, abs=0.01)
    assert figure(done.stdout, "biquad3_f0_shift_pct") == pytest.approx(100 * (1.03 / 1.01 - 1), abs=0.01)


def test_biquad3_shift_both_orders(tmp_path):
    for section, reference, expected in ((0.995, 1.0, -0.5), (1.0, 0.995, 0.5025)):
        write_sections(tmp_path / "sections.txt", [(1, 1, -8), (1, 1, -1), (section, 1, 1)],
                       reference=(reference, 1, 1))
        done = run("design/fit_sections.py", env={"SIGNOFF_DIR": str(tmp_path)})
        assert figure(done.stdout, "biquad3_f0_shift_pct") == pytest.approx(expected, abs=0.005)


def test_section_fit_gain_sign():
    frequency = numpy.logspace(5, 6.5, 40)
    f0, q, gain = fit_sections.fit(frequency, second_order(frequency, 1.4e6, 0.68, -8), 1.44e6)
    assert (f0, q, gain) == pytest.approx((1.4e6, 0.68, -8), rel=1e-6)


@pytest.mark.parametrize("text", [None, "1 2 3\n4 5 6\n", "1e5 oops\n" * 20, "1 2 3 4 5 6 7 8 9 10 11 12\n" * 20])
def test_section_fit_bad_input(tmp_path, text):
    if text is not None:
        (tmp_path / "sections.txt").write_text(text)
    done = run("design/fit_sections.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "_error_pct =" not in done.stdout


def test_section_fit_not_a_low_pass(tmp_path):
    frequency = numpy.logspace(5, math.log10(6e6), 89)
    flat = numpy.ones_like(frequency)
    columns = []
    for _ in range(4):
        columns += [frequency, flat, frequency, 0 * flat]
    numpy.savetxt(tmp_path / "sections.txt", numpy.column_stack(columns))
    done = run("design/fit_sections.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "second-order" in done.stderr
