"""Figures of the receiver testbenches from the waveforms their decks write."""

import os
import pathlib
import sys

import numpy as np

import measure
from measure import MeasureError

# At the ends of the input range the word begins with its four zeros
WORD = 0xB0B9
WORD_ZEROS_FIRST = 0x0A6B
RANGE_ENDS_MV = (0.5, 50)
PREAMBLE_END = 21e-6
PREAMBLE_PERIODS = 10
BIT_TIME = 4e-6
LATENCY = 1.0e-6
EDGE = 20e-9
RISE_STEP = 14e-6
# Each rise record runs this long after its step
RISE_AFTER = 14e-6
# From power-up a step counts once the output stands within the regulation row's +/-2 dB
# over the last few carrier periods, however soon after the ramp that is
WAKE_REGULATED_DB = 2.0
WAKE_REGULATED_SPAN = 0.4e-6
# A 20 dB step lifts the output well above this within its first microsecond, before the loop acts
STEP_SEEN_DB = 6.0
RELEASE_STEP = 14e-6
RELEASE_FIT = (4e-6, 24e-6)
STILL_DB_PER_US = 0.005
OVERSHOOT_FIRST_DB = 3.0
RAMP_END = 1e-6
QUIET_END = 16e-6
IDLE_PROBE_V = 0.02e-3
REPLICA_TOLERANCE_MV = 1.0
IBIAS = 10e-6
STOP = {"regulation": 20e-6, "bits": 86e-6, "rise": RISE_STEP + RISE_AFTER, "release": 38e-6, "startup": 22e-6}
# Below 1 mV the last approach to the setpoint is slowest (slow_hot), so those regulation runs are longer
LOW_INPUT_MV = 1
LOW_INPUT_STOP = 26e-6
DETECTOR_WINDOW = (15e-6, 20e-6)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return pathlib.Path(folder)


def run_setting(name):
    """A number that signoff passes to the run, such as its supply or amplitude."""
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{name} is missing or garbled") from error


def supply():
    return run_setting("SIGNOFF_VDD")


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


def regulation_stop(amplitude, stop_us=None):
    """End of a regulation run: the amplitude's length, or a longer one that the row sets as stop_us."""
    shortest = LOW_INPUT_STOP if amplitude < LOW_INPUT_MV else STOP["regulation"]
    if stop_us is None:
        return shortest
    if stop_us * 1e-6 < shortest * (1 - 1e-6):
        raise MeasureError(f"a run of {stop_us:g} us is shorter than the {shortest * 1e6:g} us that {amplitude:g} mV needs")
    return stop_us * 1e-6


def regulation(folder):
    stop_us = run_setting("SIGNOFF_STOP_US") if "SIGNOFF_STOP_US" in os.environ else None
    stop_time = regulation_stop(run_setting("SIGNOFF_AMP_MV"), stop_us)
    data = measure.read_wrdata(folder / "regulation.dat", ["v(outp)", "v(outn)"], end=stop_time)
    stamps, amplitude, level = output_levels(data)
    stop = stamps[-1]

    # Still moving means the loop has not finished, however slowly it creeps
    slope = measure.fitted_slope(stamps, level, stop - 6e-6, stop) * 1e-6
    if abs(slope) > STILL_DB_PER_US:
        raise MeasureError(f"output still moving at {slope:.4f} dB/us at the end")
    settled = measure.window_mean(stamps, amplitude, stop - 3e-6, stop)
    settled_db = float(measure.level_db(settled))

    # The attack from above must have set the level, not a slow release from below
    highest = float(np.max(level[stamps <= stop - 6e-6]))
    if highest < settled_db + OVERSHOOT_FIRST_DB:
        raise MeasureError(f"level stood at most {highest - settled_db:.2f} dB above its final value")
    return {"error_db": measure.regulation_error_db(settled), "level_db": settled_db}


def word_decisions(data, word):
    expected = measure.word_bits(word)
    decisions = measure.bit_decisions(
        data["time"], data["v(data)"], PREAMBLE_END, BIT_TIME, len(expected), LATENCY, 0.5 * supply()
    )
    return decisions, measure.bit_errors(decisions, expected)


def word_sent(amplitude):
    if amplitude <= RANGE_ENDS_MV[0] or amplitude >= RANGE_ENDS_MV[1]:
        return WORD_ZEROS_FIRST
    return WORD


def four_zeros(word):
    """Start and end of the first four consecutive zeros of a word sent after the preamble."""
    bits = measure.word_bits(word)
    for index in range(len(bits) - 3):
        if not any(bits[index:index + 4]):
            start = PREAMBLE_END + index * BIT_TIME
            return start, start + 4 * BIT_TIME
    raise MeasureError(f"word {word:#06x} has no four consecutive zeros")


def bits(folder):
    data = measure.read_wrdata(folder / "bits.dat", ["v(outp)", "v(outn)", "v(data)", "i(vsup)"], end=STOP["bits"])
    word = word_sent(run_setting("SIGNOFF_AMP_MV"))
    decisions, errors = word_decisions(data, word)
    zeros = four_zeros(word)

    stamps, amplitude, _ = output_levels(data)
    drift = attempt(lambda: measure.drift_db(stamps, amplitude, zeros[0] + EDGE, zeros[1]))

    # The last one ends at the first zero's edge
    one_zero = attempt(lambda: float(measure.level_db(
        measure.whole_periods_before(stamps, amplitude, zeros[0]),
        measure.whole_periods_after(stamps, amplitude, zeros[0] + EDGE))))
    preamble = attempt(lambda: float(measure.level_db(
        measure.whole_periods_before(stamps, amplitude, PREAMBLE_END, PREAMBLE_PERIODS))))
    during_word = (data["time"] >= PREAMBLE_END) & (data["time"] <= PREAMBLE_END + len(decisions) * BIT_TIME)
    supply_current = -np.trapezoid(data["i(vsup)"][during_word], data["time"][during_word])
    supply_current /= data["time"][during_word][-1] - data["time"][during_word][0]
    return {
        "errors": errors,
        "power_mw": (supply_current + IBIAS) * supply() * 1e3,
        "drift_db": drift,
        "one_zero_db": one_zero,
        "preamble_db": preamble,
        "word": f"{word:#06x}",
        "decisions": "".join(str(bit) for bit in decisions),
    }


def acquired(stamps, level, step_time):
    """Refuse a step taken before the loop has brought the output inside +/-1 dB."""
    before = measure.window_mean(stamps, np.abs(level), step_time - 2e-6, step_time)
    if before > 1.0:
        raise MeasureError(f"output {before:.2f} dB from the setpoint before the step")


def regulated(stamps, level, step_time):
    """Refuse a step taken before the output stands within the regulation row's limit."""
    chosen = (stamps >= step_time - WAKE_REGULATED_SPAN) & (stamps < step_time)
    if not np.any(chosen):
        raise MeasureError("no output before the step")
    furthest = float(np.max(np.abs(level[chosen])))
    if furthest > WAKE_REGULATED_DB:
        raise MeasureError(f"output {furthest:.2f} dB from the setpoint before the step")


def step_figures(stamps, level, step):
    risen = (stamps >= step) & (stamps <= step + 1e-6)
    if not np.any(risen) or float(np.max(level[risen])) < STEP_SEEN_DB:
        raise MeasureError(f"no step seen: the output stays under {STEP_SEEN_DB:g} dB in the microsecond after {step * 1e6:g} us")
    # The CGA stays linear below +6 dB and LimGm clips above about +4 dB
    return {
        "settle_us": attempt(lambda: measure.settle_time(stamps, level, 1.0, step) * 1e6),
        "undershoot_db": attempt(lambda: measure.undershoot_db(stamps, level, step)),
        "attack_db_per_us": attempt(lambda: measure.slew_between(stamps, level, 5.5, 4.0, step) * 1e-6),
    }


def rise(folder):
    data = measure.read_wrdata(folder / "rise.dat", ["v(outp)", "v(outn)"], end=STOP["rise"])
    stamps, _, level = output_levels(data)
    acquired(stamps, level, RISE_STEP)
    return step_figures(stamps, level, RISE_STEP)


def rise_wake(folder):
    """The step comes step_us after the start of the supply ramp, which the row sets."""
    step = run_setting("SIGNOFF_STEP_US") * 1e-6
    if step <= RAMP_END:
        raise MeasureError(f"a step at {step * 1e6:g} us comes before the end of the supply ramp")
    data = measure.read_wrdata(folder / "rise_wake.dat", ["v(outp)", "v(outn)"], end=step + RISE_AFTER)
    stamps, _, level = output_levels(data)
    regulated(stamps, level, step)
    return step_figures(stamps, level, step)


def release(folder):
    data = measure.read_wrdata(folder / "release.dat", ["v(outp)", "v(outn)"], end=STOP["release"])
    stamps, _, level = output_levels(data)
    acquired(stamps, level, RELEASE_STEP)
    rate = measure.fitted_slope(stamps, level, RELEASE_STEP + RELEASE_FIT[0], RELEASE_STEP + RELEASE_FIT[1]) * 1e-6
    return {"rate_db_per_us": rate}


def startup(folder):
    names = ["v(outp)", "v(outn)", "i(vsup)", "replica_error"]
    data = measure.read_wrdata(folder / "startup.dat", names, end=STOP["startup"])
    time = data["time"]
    quiet = time <= QUIET_END
    stamps, current = time[quiet], -data["i(vsup)"][quiet]
    final = measure.window_mean(stamps, current, QUIET_END - 3e-6, QUIET_END)
    if final <= 0:
        raise MeasureError("no supply current at the end of the quiet part")
    deviation_pct = 100 * (current / final - 1)
    supply_settle = measure.settle_time(stamps, deviation_pct, 2.0, RAMP_END)

    # A steady current also comes from a stuck loop, so the CGA replica must reach its reference
    replica_mv = 1e3 * data["replica_error"][quiet]
    replica_settle = measure.settle_time(stamps, replica_mv, REPLICA_TOLERANCE_MV, RAMP_END)

    output = measure.settled_amplitude(time, data["v(outp)"] - data["v(outn)"], time[-1] - 3e-6, time[-1])
    idle_gain = float(measure.level_db(output, IDLE_PROBE_V))
    clamp = measure.read_wrdata(folder / "startup_ac.dat", ["clamp_re", "clamp_im"], scale="frequency")
    clamp_gain = float(measure.level_db(abs(clamp["clamp_re"][0] + 1j * clamp["clamp_im"][0]), 1.0))
    return {
        "settle_us": max(supply_settle, replica_settle) * 1e6,
        "idle_gain_db": idle_gain,
        "clamp_gain_db": clamp_gain,
        "idle_gap_db": clamp_gain - idle_gain,
    }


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


def vga(folder):
    data = measure.read_wrdata(folder / "vga.dat", ["vstate", "gain"], scale="index")
    return {"range_db": measure.gain_range_db(data["vstate"], data["gain"])}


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
    "rise_wake": rise_wake,
    "release": release,
    "startup": startup,
    "stability": stability,
    "vga": vga,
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
