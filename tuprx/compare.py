"""Transistor transients of the whole receiver against the model, outside CI.

    python3 -m tuprx.compare roll_off IF_HZ   one tone at f_LO + IF
    python3 -m tuprx.compare two_tone         1000 and 1001 MHz at -40 dBm each

Each first makes the model's block runs and trims, as the CI benches do."""
import math
import sys

from . import bench, measure, model
from .wrdata import DataError, column, read_table

WINDOW = (0.4e-6, 1.4e-6)
ROLL_OFF_EMF = 2e-3
TWO_TONE = (1000e6, 1001e6)


def tones(folder):
    path = f"{folder}/receiver_tones.txt"
    table = read_table(path)
    return column(table, "time", path), column(table, "v(tone)", path), column(table, "v(rfin)", path), column(table, "output", path)


def transistor_gain_db(folder, frequency):
    """Conversion gain of one tone at f_LO + frequency: IF amplitude over v(rfin)'s."""
    time, _, rfin, output = tones(folder)
    return 20 * math.log10(measure.fit_sine(time, output, frequency, *WINDOW) / measure.fit_sine(time, rfin, model.LO_HZ + frequency, *WINDOW))


def transistor_intercept(folder):
    """EMF a tone, IM3 over the tones in dB, and IIP3 in dBm of the two-tone run."""
    time, emf, _, output = tones(folder)
    emf = min(measure.fit_tones(time, emf, TWO_TONE, *WINDOW))
    intermediate = [frequency - model.LO_HZ for frequency in TWO_TONE]
    found = measure.fit_tones(time, output, intermediate + list(model.products(intermediate)), *WINDOW)
    im3_db = 20 * math.log10(max(found[2:]) / min(found[:2]))
    return emf, im3_db, model.dbm(measure.intercept(emf, found[:2], found[2:]))


def roll_off(folder, receiver, code, frequency):
    rf = model.LO_HZ + frequency
    bench.simulate("receiver_tones.sp", folder, {"trim_code": code, "tone_low": rf, "emf_low": ROLL_OFF_EMF})
    gain_db = transistor_gain_db(folder, frequency)
    model_gain_db = receiver.gain_db(code, frequency)
    return {"if_mhz": frequency / 1e6, "gain_db": gain_db, "model_gain_db": model_gain_db, "model_error_db": model_gain_db - gain_db}


def two_tone(folder, receiver, code):
    parameters = bench.tia_two_tone(receiver, code)
    bench.simulate("model_front.sp", folder, bench.front_end(receiver, code))
    bench.simulate("model_tia_two_tone.sp", folder, parameters)
    predicted = model.from_two_tone_runs(folder, parameters["tia_tone"])
    low, high = TWO_TONE
    bench.simulate("receiver_tones.sp", folder, {"trim_code": code, "tone_low": low, "tone_high": high,
                                                 "emf_low": bench.TEST_EMF, "emf_high": bench.TEST_EMF})
    emf, im3_db, iip3_dbm = transistor_intercept(folder)
    tone_dbm = model.dbm(emf)
    return {
        "tone_dbm": tone_dbm,
        "im3_dbc": im3_db,
        "iip3_dbm": iip3_dbm,
        "model_iip3_dbm": predicted.iip3_dbm(),
        "model_im3_dbc": 2 * (tone_dbm - predicted.iip3_dbm()),
        "model_front_iip3_dbm": predicted.front_iip3_dbm(),
        "model_tia_iip3_dbm": predicted.tia_iip3_dbm(),
        "model_error_db": predicted.iip3_dbm() - iip3_dbm,
    }


def main(argv):
    kinds = {"roll_off": 3, "two_tone": 2}
    if len(argv) < 2 or kinds.get(argv[1]) != len(argv):
        print("usage: python3 -m tuprx.compare {roll_off IF_HZ | two_tone}", file=sys.stderr)
        return 2
    folder = bench.environment("DIR")
    try:
        receiver, result, _ = bench.trimmed(folder)
        if argv[1] == "roll_off":
            figures = roll_off(folder, receiver, result.code, float(argv[2]))
        else:
            figures = two_tone(folder, receiver, result.code)
        figures["code"] = result.code
        figures["die_delvto_uv"] = bench.same_die(folder) * 1e6
    except (DataError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
