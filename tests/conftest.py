import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_two_tone_runs(folder, front_cubic=-2.0, tia_cubic=-3.0e3, emf=20e-3, tone=50e-6, high_emf=None):
    """Block runs from memoryless cubics: i = g (x + c x^3) and v = r (i + c i^3)."""
    def write(name, header, rows):
        lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (folder / name).write_text("\n".join(lines) + "\n")
    t = np.linspace(0, 60e-9, 120001)
    source = emf * np.sin(2 * np.pi * 1000e6 * t) + (high_emf or emf) * np.sin(2 * np.pi * 1020e6 * t)
    port = source / 2
    current = 18e-3 * (source + front_cubic * source**3)
    write("model_front.txt", ["time", "v(source)", "v(rfin)", "front"], zip(t, source, port, current))
    t = np.linspace(0, 1.3e-6, 13001)
    tia = tone * (np.sin(2 * np.pi * 10e6 * t) + np.sin(2 * np.pi * 11e6 * t))
    output = 2.4e3 * (tia + tia_cubic * tia**3)
    write("model_tia_two_tone.txt", ["time", "output"], zip(t, output))


@pytest.fixture
def two_tone_runs():
    return write_two_tone_runs


# TRIM UNDER TESTER NOISE
# The noise tests of the trim append one line of figures a curve; they are
# printed at the end of the run, since pytest captures the tests' output.
NOISE_FIGURES = []


@pytest.fixture
def noise_figures():
    return NOISE_FIGURES


def pytest_terminal_summary(terminalreporter):
    if NOISE_FIGURES:
        terminalreporter.section("trim under tester noise")
        for line in NOISE_FIGURES:
            terminalreporter.write_line(line)
