import math
import re

from . import MeasureError

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_LINE = re.compile(r"meas\S*\s+\S+\s+(\w+)\b.*\bfailed", re.IGNORECASE)


def read_measures(text, names):
    """Values of the named measures in an ngspice or Icarus log; every name must be there once."""
    failed = {match.group(1) for match in map(FAILED_LINE.search, text.splitlines()) if match}
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in values:
            raise MeasureError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {word}")
        values[name] = value
    missing = [name for name in names if name not in values or name in failed]
    if missing:
        raise MeasureError("missing or failed: " + ", ".join(missing))
    return values


# FITS
def threshold_fit(v1, t1, v2, t2):
    """Vt of the law t = k / (V - Vt) through two points."""
    if t1 <= 0 or t2 <= 0 or v1 == v2 or t1 == t2:
        raise MeasureError(f"no threshold fit through ({v1}, {t1}) and ({v2}, {t2})")
    vt = (t1 * v1 - t2 * v2) / (t1 - t2)
    if not vt < min(v1, v2) or (t1 - t2) * (v1 - v2) > 0:
        raise MeasureError(f"delay does not fall with supply: ({v1}, {t1}) and ({v2}, {t2})")
    return vt


def exponent_fit(x1, t1, x2, t2):
    """Exponent of the law t = k x^n through two points."""
    if t1 <= 0 or t2 <= 0 or x1 <= 0 or x2 <= 0 or x1 == x2:
        raise MeasureError(f"no power-law fit through ({x1}, {t1}) and ({x2}, {t2})")
    return math.log(t2 / t1) / math.log(x2 / x1)


def slope_fit(c1, t1, c2, t2):
    """Slope of t against c through two points."""
    if c1 == c2:
        raise MeasureError("no slope fit from one load")
    return (t2 - t1) / (c2 - c1)


# FIGURES OF THE MODEL
NS = 1e9
PJ = 1e12


def model_figures(point, front_end, front_end_2, core, core_2, core_3, buffer, buffer_2, buffer_3, clamp):
    """Model figures from the block runs.

    point holds the supplies and loads of each run: vddl, vddl_2, vddh, vddh_3, cload, cload_2 (F).
    The suffixes _2 and _3 mark the runs at the second VDDL (front end, core), the second load
    (buffer) and the second VDDH (core, buffer).
    """
    vddl, vddl_2 = point["vddl"], point["vddl_2"]
    vddh, vddh_3 = point["vddh"], point["vddh_3"]
    cload, cload_2 = point["cload"], point["cload_2"]

    def mean(run, a, b):
        return 0.5 * (run[a] + run[b])

    core_window = core["idle_to"] - core["idle_from"]
    figures = {
        "vddl_ref": vddl,
        "vddh_ref": vddh,
        "load_ref_pf": cload * PJ,

        "fe_rise_ns": front_end["fe_rise"] * NS,
        "fe_fall_ns": front_end["fe_fall"] * NS,
        "fe_vt_v": threshold_fit(vddl, mean(front_end, "fe_rise", "fe_fall"),
                                 vddl_2, mean(front_end_2, "fe_rise", "fe_fall")),
        "min_pulse_ns": front_end["min_pulse"] * NS,
        "pds_ns": front_end["pds_delay"] * NS,
        "r_ns": front_end["r_delay"] * NS,
        "hold_ns": front_end["hold_delay"] * NS,

        "core_rise_ns": core["core_rise"] * NS,
        "core_fall_ns": core["core_fall"] * NS,
        "core_vt_v": threshold_fit(vddl, mean(core, "core_rise", "core_fall"),
                                   vddl_2, mean(core_2, "core_rise", "core_fall")),
        "core_vddh_exp": exponent_fit(vddh, mean(core, "core_rise", "core_fall"),
                                      vddh_3, mean(core_3, "core_rise", "core_fall")),
        "core_cycle_pj": (core["q_cycle"] - core["i_idle"] * core["cycle_window"]) * vddh * PJ,
        "oa_high_v": core["oa_start"],
        "droop_v_per_us": (core["oa_start"] - core["oa_end"]) / (core_window * 1e6),
        "idle_vddh_ua": clamp["i_static"] * 1e6,
        "rch_pj": (core["q_rch"] - core["i_idle"] * core["rch_window"]) * vddh * PJ,

        "buf_rise_ns": buffer["buf_rise"] * NS,
        "buf_fall_ns": buffer["buf_fall"] * NS,
        "buf_rise_ns_per_pf": slope_fit(cload * PJ, buffer["buf_rise"] * NS,
                                        cload_2 * PJ, buffer_2["buf_rise"] * NS),
        "buf_fall_ns_per_pf": slope_fit(cload * PJ, buffer["buf_fall"] * NS,
                                        cload_2 * PJ, buffer_2["buf_fall"] * NS),
        "buf_vddh_exp": exponent_fit(vddh, mean(buffer, "buf_rise", "buf_fall"),
                                     vddh_3, mean(buffer_3, "buf_rise", "buf_fall")),
        "buf_clamp_ns": buffer["buf_clamp"] * NS,
        "buf_cycle_pj": (buffer["q_cycle"] * vddh - cload * vddh ** 2) * PJ,
        "buf_trip_v": buffer["trip"],

        "clamp_set_ns": clamp["clamp_set"] * NS,
        "clamp_release_ns": clamp["clamp_release"] * NS,
        "clamp_n_release_ns": clamp["clamp_n_release"] * NS,
        "sense_v": clamp["sense"],
    }
    return figures


def delay_error_pct(model, transistor):
    """Largest relative error of the model's edge delays, in percent of the transistor delay."""
    worst = None
    for edge in ("rise", "fall"):
        try:
            reference = transistor[edge]
            value = model[edge]
        except KeyError:
            raise MeasureError(f"no {edge} delay") from None
        if not reference > 0 or not value > 0:
            raise MeasureError(f"{edge} delay is not positive: model {value}, transistors {reference}")
        error = abs(value - reference) / reference * 100.0
        worst = error if worst is None else max(worst, error)
    return worst
