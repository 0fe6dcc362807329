"""Figures of the receiver testbenches from the waveforms their decks write."""

import os
import pathlib
import sys

import numpy as np

import measure
from measure import MeasureError

WORD = 0xB0B9
PREAMBLE_END = 21e-6
BIT_TIME = 4e-6
LATENCY = 1.0e-6
ZEROS = (37e-6, 53e-6)
STEP_TIME = 15e-6
RAMP_END = 1e-6
QUIET_END = 16e-6
IDLE_PROBE_V = 0.02e-3
IBIAS = 10e-6
DETECTOR_WINDOW = (15e-6, 20e-6)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return pathlib.Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD is missing or garbled") from error


def attempt(figure):
    """A figure, or the error that kept it from being measured."""
    try:
        return figure()
    except MeasureError as error:
        return error


def worst(figures, key):
    """The worst of several figures, or the first error among them."""
    for figure in figures:
        if isinstance(figure, MeasureError):
            return figure
    return key(figures)


def output_levels(data):
    stamps, amplitude = measure.cycle_amplitude(data["time"], data["v(outp)"] - data["v(outn)"])

    # Floor at 1 uV so that the silent supply ramp reads as a very low level
    return stamps, amplitude, measure.level_db(np.maximum(amplitude, 1e-6))


def regulation(folder):
    data = measure.read_wrdata(folder / "regulation.dat", ["v(outp)", "v(outn)"])
    stamps, amplitude, level = output_levels(data)
    stop = stamps[-1]

    # A level still moving means the preset, not the loop, set it
    slope = measure.fitted_slope(stamps, level, stop - 6e-6, stop) * 1e-6
    if abs(slope) > 0.02:
        raise MeasureError(f"output still moving at {slope:.3f} dB/us at the end")
    settled = measure.window_mean(stamps, amplitude, stop - 3e-6, stop)
    return {"error_db": measure.regulation_error_db(settled), "level_db": float(measure.level_db(settled))}


def bits(folder):
    data = measure.read_wrdata(folder / "bits.dat", ["v(outp)", "v(outn)", "v(data)", "i(vsup)"])
    threshold = 0.5 * supply()
    expected = measure.word_bits(WORD)
    decisions = measure.bit_decisions(
        data["time"], data["v(data)"], PREAMBLE_END, BIT_TIME, len(expected), LATENCY, threshold
    )
    stamps, amplitude, _ = output_levels(data)
    drift = measure.drift_db(stamps, amplitude, ZEROS[0] + 1e-6, ZEROS[1])
    word = (data["time"] >= PREAMBLE_END) & (data["time"] <= PREAMBLE_END + len(expected) * BIT_TIME)
    supply_current = -np.trapezoid(data["i(vsup)"][word], data["time"][word])
    supply_current /= data["time"][word][-1] - data["time"][word][0]
    return {
        "errors": measure.bit_errors(decisions, expected),
        "power_mw": (supply_current + IBIAS) * supply() * 1e3,
        "drift_db": drift,
        "decisions": "".join(str(bit) for bit in decisions),
    }


def rise(folder):
    data = measure.read_wrdata(folder / "rise.dat", ["v(outp)", "v(outn)"])
    stamps, _, level = output_levels(data)

    # The CGA stays linear below +6 dB and LimGm clips above about +4 dB
    return {
        "settle_us": attempt(lambda: measure.settle_time(stamps, level, 1.0, STEP_TIME) * 1e6),
        "undershoot_db": attempt(lambda: measure.undershoot_db(stamps, level, STEP_TIME)),
        "attack_db_per_us": attempt(lambda: measure.slew_between(stamps, level, 5.5, 4.0, STEP_TIME) * 1e-6),
    }


def release(folder):
    data = measure.read_wrdata(folder / "release.dat", ["v(outp)", "v(outn)"])
    stamps, _, level = output_levels(data)
    rate = measure.fitted_slope(stamps, level, STEP_TIME + 5e-6, STEP_TIME + 40e-6) * 1e-6
    return {"rate_db_per_us": rate}


def startup(folder):
    data = measure.read_wrdata(folder / "startup.dat", ["v(outp)", "v(outn)", "i(vsup)"])
    time = data["time"]
    quiet = time <= QUIET_END
    stamps, current = time[quiet], -data["i(vsup)"][quiet]
    final = measure.window_mean(stamps, current, QUIET_END - 3e-6, QUIET_END)
    if final <= 0:
        raise MeasureError("no supply current at the end of the quiet part")
    deviation_pct = 100 * (current / final - 1)
    settle = measure.settle_time(stamps, deviation_pct, 2.0, RAMP_END)
    output = measure.settled_amplitude(time, data["v(outp)"] - data["v(outn)"], time[-1] - 3e-6, time[-1])
    return {"settle_us": settle * 1e6, "idle_gain_db": float(measure.level_db(output, IDLE_PROBE_V))}


def loop_margin_named(path, name):
    data = measure.read_wrdata(path, [f"{name}_re", f"{name}_im"], scale="frequency")
    loop_gain = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    return measure.phase_margin(data["frequency"], loop_gain)


def stability(folder):
    cga = attempt(lambda: loop_margin_named(folder / "stability_cga.dat", "cga"))
    conduction = attempt(lambda: loop_margin_named(folder / "stability_conduction.dat", "pk"))
    slew = attempt(lambda: loop_margin_named(folder / "stability_slew.dat", "pk"))
    return {"cga_pm_deg": cga, "peakdet_pm_deg": worst([conduction, slew], min),
            "peakdet_conduction_pm_deg": conduction, "peakdet_slew_pm_deg": slew}


def askdet(folder):
    names = ["v(vf_one)", "v(vcm_one)", "v(vf_step)", "v(vcm_step)"]
    data = measure.read_wrdata(folder / "askdet.dat", names)
    time = data["time"]

    # One at 150 mV, and the zero of 37.5 mV before the step, both settled
    def law(output, reference, amplitude):
        level = measure.window_mean(time, data[reference], *DETECTOR_WINDOW)
        return 100 * measure.detector_law_error(time, data[output], level, amplitude, *DETECTOR_WINDOW)

    one = attempt(lambda: law("v(vf_one)", "v(vcm_one)", 0.150))
    zero = attempt(lambda: law("v(vf_step)", "v(vcm_step)", 0.0375))
    largest = lambda values: max(values, key=abs)
    return {"law_error_pct": worst([one, zero], largest), "one_error_pct": one, "zero_error_pct": zero}


BENCHES = {
    "regulation": regulation,
    "bits": bits,
    "rise": rise,
    "release": release,
    "startup": startup,
    "stability": stability,
    "askdet": askdet,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](run_folder())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    # A figure that failed is left unprinted, so its row reads as not measured
    failed = 0
    for name, value in figures.items():
        if isinstance(value, MeasureError):
            print(f"measurement of {name} failed: {value}", file=sys.stderr)
            failed += 1
        elif isinstance(value, str):
            print(f"# {name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 1 if failed == len(figures) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
