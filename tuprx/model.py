import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .measure import BOLTZMANN, T0
from .wrdata import DataError, column, read_table, value_at

SOURCE_OHMS = 50.0
IF_HZ = 10e6
LO_HZ = 990e6
HARMONICS = (1, 3, 5)


def _finite(name, values):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise DataError(f"{name} is not finite")
    return values


def _through(x, y, name):
    """Quadratic through three points, refusing points that do not make one."""
    x = _finite(f"{name} abscissa", np.asarray(x, dtype=float))
    y = _finite(name, np.asarray(y))
    if len(x) != 3 or len(set(x)) != 3:
        raise DataError(f"{name}: needs three distinct points, has {list(x)}")
    return np.polyfit(x, y, 2)


def _grid(frequency, name):
    frequency = _finite(f"{name} frequencies", np.asarray(frequency, dtype=float))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DataError(f"{name}: frequencies must be positive and rising")
    return frequency


@dataclass
class Receiver:
    """The receiver's equations, with their parameters from block runs at three codes.

    LNA, held LO, at 1 GHz: the CS current I follows the DAC code through a
    quadratic (the DAC's ratio with its output headroom). The output signal
    and noise of the balun are quadratic in I, since the output is a + b gm2
    and gm2 moves little from linear over the range:
        D(I) = |v_o / e|^2 (source's share),  N(I) = total output noise,
        F(I) = (N - D + D T0/T) / (D T0/T).
    The short-circuit transadmittance y21(I, f) = i_d / v(rfin) is linear in
    gm2, and is taken from 980 to 1090 MHz, where the tones of IFs up to
    100 MHz lie.

    Mixer: the RF current converts with 2 / pi, and the baseband sees the
    LNA's output impedance at each odd LO harmonic, weighted 8 / (n pi)^2.
    We take its magnitude, not its real part: the RF node's capacitance
    carries charge across the switching instants, so the mixer samples in
    part (see the model's attempt notes). TIA: input impedance Zin(f) and
    transimpedance Zt(f).
        Zs' = sum_n 8 / (n pi)^2 |Zs(n f_LO)|
        G(f) = 2/pi |y21(f_LO + f)| |Zt(f)| Zs' / |Zs' + Zin(f)|
    G against f from 1 to 100 MHz is the IF roll-off: the TIA's Rf Cf pole and
    its falling loop gain, which lifts Zin(f), with the LNA's band on top.
    IF noise: the LNA's input noise in both sidebands through G, and the TIA's
    own output noise with the LNA as its source:
        v_n^2 = 2 G^2 k T0 Rs F + v_tia^2
    """

    codes: np.ndarray
    current: np.ndarray
    noise: np.ndarray
    source: np.ndarray
    y21_frequency: np.ndarray
    y21: np.ndarray
    zs_frequency: np.ndarray
    zs: np.ndarray
    frequency: np.ndarray
    zin: np.ndarray
    zt: np.ndarray
    tia_noise: float
    temp_c: float

    def __post_init__(self):
        kelvin = self.temp_c + 273.15
        if kelvin <= 0:
            raise DataError(f"temperature {self.temp_c} C is below absolute zero")
        if np.any(np.asarray(self.source) <= 0) or np.any(np.asarray(self.noise) <= np.asarray(self.source)):
            raise DataError("LNA noise must exceed the source's share, and both be positive")
        self._current = _through(self.codes, self.current, "supply current")
        share = T0 / kelvin
        referred = self.source * share
        self._signal = _through(self.current, referred, "source noise")
        self._noise = _through(self.current, self.noise - self.source + referred, "output noise")
        self._y21_frequency = _grid(self.y21_frequency, "transadmittance")
        self._y21 = _through(self.current, _finite("transadmittance", np.asarray(self.y21)), "transadmittance")
        self._zs = _through(self.current, _finite("LNA output impedance", np.asarray(self.zs)), "LNA output impedance")
        self._zs_frequency = _grid(self.zs_frequency, "LNA output impedance")
        order = np.argsort(self.frequency)
        if np.any(np.diff(self.frequency[order]) <= 0):
            raise DataError("TIA frequencies repeat")
        self._frequency = self.frequency[order]
        self._zin = _finite("TIA input impedance", self.zin[order])
        self._zt = _finite("TIA transimpedance", self.zt[order])
        if not (math.isfinite(self.tia_noise) and self.tia_noise > 0):
            raise DataError(f"TIA noise {self.tia_noise} is not a positive number")

    # LNA
    def supply(self, code):
        return float(np.polyval(self._current, code))

    def lna_factor(self, code):
        current = self.supply(code)
        return float(np.polyval(self._noise, current) / np.polyval(self._signal, current))

    def lna_nf_db(self, code):
        return 10 * math.log10(self.lna_factor(code))

    # MIXER AND TIA
    def _tia(self, frequency):
        if not self._frequency[0] <= frequency <= self._frequency[-1]:
            raise DataError(f"{frequency} Hz lies outside the TIA run")
        def at(values):
            return np.interp(frequency, self._frequency, values.real) + 1j * np.interp(frequency, self._frequency, values.imag)
        return at(self._zin), at(self._zt)

    def source_resistance(self, code):
        """Zs', the LNA's output impedance as the TIA sees it through the mixer."""
        zs = np.polyval(self._zs, self.supply(code))
        return sum(8 / (n * math.pi) ** 2 * abs(value_at(self._zs_frequency, zs, n * LO_HZ)) for n in HARMONICS)

    def transadmittance(self, code, frequency=1e9):
        """y21 at an RF frequency inside the run."""
        grid = self._y21_frequency
        if not grid[0] <= frequency <= grid[-1]:
            raise DataError(f"{frequency} Hz lies outside the transadmittance run")
        y21 = np.polyval(self._y21, self.supply(code))
        return complex(np.interp(frequency, grid, y21.real) + 1j * np.interp(frequency, grid, y21.imag))

    def gain(self, code, frequency=IF_HZ):
        zin, zt = self._tia(frequency)
        resistance = self.source_resistance(code)
        y21 = self.transadmittance(code, LO_HZ + frequency)
        return 2 / math.pi * abs(y21) * abs(zt) * resistance / abs(resistance + zin)

    def gain_db(self, code, frequency=IF_HZ):
        return 20 * math.log10(self.gain(code, frequency))

    def if_noise(self, code):
        """IF output noise density, V/sqrt(Hz), input terminated in 50 ohm."""
        lna = 2 * self.gain(code) ** 2 * BOLTZMANN * T0 * SOURCE_OHMS * self.lna_factor(code)
        return math.sqrt(lna + self.tia_noise**2)

    # TESTER
    def tester(self, code):
        """What the production tester reads at a code: gain in dB and IF noise in nV/sqrt(Hz)."""
        return self.gain_db(code), self.if_noise(code) * 1e9


def dsb_noise_figure_db(lna_factor, gain, tia_noise):
    """Receiver double-sideband noise figure, an estimate from .noise.

    The LNA's output noise at 1 GHz, both sidebands, carried to the IF with
    the conversion gain G, and the TIA's own output noise at the IF, over the
    source's noise in both sidebands:
        F_dsb = (2 G^2 k T0 Rs F + v_tia^2) / (2 G^2 k T0 Rs)
              = F + v_tia^2 / (2 G^2 k T0 Rs)
    ngspice has no periodic noise analysis, so what the LO's harmonics fold
    in beyond the model's Zs' is left out."""
    values = (lna_factor, gain, tia_noise)
    if not all(math.isfinite(value) and value > 0 for value in values) or lna_factor < 1:
        raise DataError(f"noise factor, gain and TIA noise {values} must be positive, the factor at least 1")
    return 10 * math.log10(lna_factor + tia_noise**2 / (2 * gain**2 * BOLTZMANN * T0 * SOURCE_OHMS))


def from_runs(folder, temp_c):
    """Receiver from the block runs of benches/model.sp in folder."""
    path = f"{folder}/model_lna.txt"
    lna = read_table(path)
    codes = column(lna, "code", path)
    def sweeps(name):
        """One table a code; the frequencies must agree."""
        frequency, values = None, []
        for code in codes:
            sweep_path = f"{folder}/model_{name}_{int(round(code))}.txt"
            table = read_table(sweep_path)
            if frequency is None:
                frequency = column(table, "frequency", sweep_path)
            elif not np.array_equal(frequency, column(table, "frequency", sweep_path)):
                raise DataError(f"{sweep_path}: frequencies differ from the other codes'")
            values.append(column(table, name, sweep_path))
        return frequency, np.array(values)

    y21_frequency, y21 = sweeps("y21")
    zs_frequency, zs = sweeps("zs")
    tia_path = f"{folder}/model_tia.txt"
    tia = read_table(tia_path)
    noise_path = f"{folder}/model_tia_noise.txt"
    tia_noise = column(read_table(noise_path), "noise", noise_path)
    if len(tia_noise) != 1:
        raise DataError(f"{noise_path}: expected one noise value")
    return Receiver(
        codes=codes,
        current=column(lna, "supply", path),
        noise=column(lna, "noise", path),
        source=column(lna, "source", path),
        y21_frequency=y21_frequency,
        y21=y21,
        zs_frequency=zs_frequency,
        zs=zs,
        frequency=column(tia, "frequency", tia_path),
        zin=column(tia, "zin", tia_path),
        zt=column(tia, "zt", tia_path),
        tia_noise=float(tia_noise[0]),
        temp_c=temp_c,
    )


# DISTORTION
# Two-tone block runs at the trimmed code: the front end at 1000 and 1020 MHz,
# the TIA at 10 and 11 MHz, each over one common period after settling.
FRONT_TONES = (1000e6, 1020e6)
FRONT_WINDOW = (10e-9, 60e-9)
TIA_TONES = (10e6, 11e6)
TIA_WINDOW = (0.3e-6, 1.3e-6)


def products(tones):
    """The two third-order products of two tones: 2 f1 - f2 and 2 f2 - f1."""
    low, high = tones
    return (2 * low - high, 2 * high - low)


def dbm(emf):
    """Power available from a 50 ohm source of this EMF amplitude, in dBm."""
    return 10 * math.log10(emf**2 / (8 * SOURCE_OHMS) / 1e-3)


@dataclass
class Distortion:
    """Third-order intercept of the receiver, from two-tone block runs at one code.

    Front end (LNA and switch quad, LO held), RF current into the TIA's inputs
    shorted at RF, per EMF amplitude A of a tone at the antenna:
        A_front = A sqrt(I1 / I3),  g = I1 / A
    TIA alone, fed I a tone from a Norton source of Zs', output V:
        I_tia = I sqrt(V1 / V3)
    The mixer carries tones and products alike into IF current with 2 / pi, so
    the TIA's intercept at the antenna is I_tia / (2/pi g). The two stages'
    products add in phase at worst:
        1 / A_ip3^2 = 1 / A_front^2 + (2/pi g / I_tia)^2
        IIP3 = A_ip3^2 / (8 Rs), the power available from that EMF.
    """

    front_intercept: float
    transconductance: float
    tia_intercept: float

    def __post_init__(self):
        for name in ("front_intercept", "transconductance", "tia_intercept"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise DataError(f"{name} {value} is not a positive number")

    def tia_referred(self):
        """The TIA's intercept as an EMF at the antenna."""
        return self.tia_intercept / (2 / math.pi * self.transconductance)

    def intercept(self):
        return 1 / math.sqrt(1 / self.front_intercept**2 + 1 / self.tia_referred() ** 2)

    def front_iip3_dbm(self):
        return dbm(self.front_intercept)

    def tia_iip3_dbm(self):
        return dbm(self.tia_referred())

    def iip3_dbm(self):
        return dbm(self.intercept())


def from_two_tone_runs(folder, tia_tone):
    """Distortion from benches/model_front.sp and model_tia_two_tone.sp in folder.

    tia_tone is the current a tone that the TIA's run was given."""
    path = f"{folder}/model_front.txt"
    front = read_table(path)
    time = column(front, "time", path)
    emf = measure.fit_tones(time, column(front, "v(source)", path), FRONT_TONES, *FRONT_WINDOW)
    current = measure.fit_tones(time, column(front, "front", path), FRONT_TONES + products(FRONT_TONES), *FRONT_WINDOW)
    amplitude = min(emf)
    if not amplitude > 0 or abs(emf[0] - emf[1]) > 1e-3 * amplitude:
        raise DataError(f"{path}: the two tones' EMFs {emf} differ")
    path = f"{folder}/model_tia_two_tone.txt"
    tia = read_table(path)
    output = measure.fit_tones(column(tia, "time", path), column(tia, "output", path), TIA_TONES + products(TIA_TONES), *TIA_WINDOW)
    return Distortion(
        front_intercept=measure.intercept(amplitude, current[:2], current[2:]),
        transconductance=min(current[:2]) / amplitude,
        tia_intercept=measure.intercept(tia_tone, output[:2], output[2:]),
    )
