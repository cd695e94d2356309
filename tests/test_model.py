import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.blockruns import MODEL_SOURCES, run_model  # noqa: E402
from measure.model import (delay_error_pct, exponent_fit, model_figures, read_measures,  # noqa: E402
                           slope_fit, threshold_fit)

CASES = ROOT / "tests" / "cases" / "model"


# MEASURE LOGS
def test_measures_read_with_units_as_printed():
    values = read_measures((CASES / "ngspice_good.log").read_text(), ["fe_rise", "fe_fall", "sense"])
    assert values == {"fe_rise": pytest.approx(7.322384e-10), "fe_fall": pytest.approx(6.495425e-10),
                      "sense": pytest.approx(0.979774)}


def test_failed_measure_fails():
    with pytest.raises(MeasureError, match="fe_fall"):
        read_measures((CASES / "ngspice_failed.log").read_text(), ["fe_rise", "fe_fall"])


def test_garbled_measure_fails():
    with pytest.raises(MeasureError, match="fe_rise"):
        read_measures((CASES / "ngspice_garbled.log").read_text(), ["fe_rise"])


def test_missing_measure_fails():
    with pytest.raises(MeasureError, match="hold_delay"):
        read_measures((CASES / "ngspice_good.log").read_text(), ["fe_rise", "hold_delay"])


def test_repeated_measure_fails():
    text = "fe_rise = 1e-9\nfe_rise = 2e-9\n"
    with pytest.raises(MeasureError, match="twice"):
        read_measures(text, ["fe_rise"])


# FITS
def test_threshold_fit_known_law_both_orders():
    def delay(v):
        return 2.0 / (v - 0.6)
    assert threshold_fit(1.5, delay(1.5), 1.8, delay(1.8)) == pytest.approx(0.6)
    assert threshold_fit(1.8, delay(1.8), 1.5, delay(1.5)) == pytest.approx(0.6)


def test_threshold_fit_refuses_delay_rising_with_supply():
    with pytest.raises(MeasureError):
        threshold_fit(1.5, 1.0, 1.8, 1.2)
    with pytest.raises(MeasureError):
        threshold_fit(1.5, 1.0, 1.5, 0.8)


def test_exponent_fit_sign_and_size():
    assert exponent_fit(4.5, 4.5 ** 0.5, 5.0, 5.0 ** 0.5) == pytest.approx(0.5)
    assert exponent_fit(5.0, 5.0 ** -0.4, 4.5, 4.5 ** -0.4) == pytest.approx(-0.4)
    with pytest.raises(MeasureError):
        exponent_fit(5.0, 1.0, 5.0, 2.0)


def test_slope_fit():
    assert slope_fit(1.0, 0.6, 2.0, 0.9) == pytest.approx(0.3)
    assert slope_fit(2.0, 0.9, 1.0, 0.6) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        slope_fit(1.0, 0.6, 1.0, 0.9)


# MODEL FIGURES
def block_runs():
    point = {"vddl": 1.5, "vddl_2": 1.8, "vddh": 4.5, "vddh_3": 5.0, "cload": 1e-12, "cload_2": 2e-12}
    front_end = {"fe_rise": 1.0e-9, "fe_fall": 0.6e-9, "td": 5e-9, "min_pulse": 6e-9,
                 "pds_delay": 0.4e-9, "r_delay": 0.2e-9, "hold_delay": 1.5e-9}
    front_end_2 = dict(front_end, fe_rise=0.9 / 1.2 * 1.0e-9, fe_fall=0.9 / 1.2 * 0.6e-9)
    core = {"core_rise": 1.5e-9, "core_fall": 0.9e-9, "oa_rise_slew": 1e-9, "oa_fall_slew": 1.4e-9,
            "q_cycle": 1.0e-12, "i_idle": 1e-9, "oa_start": 4.3, "oa_end": 4.2, "q_rch": 0.3e-12,
            "idle_from": 0.4e-6, "idle_to": 2.1e-6, "cycle_window": 80e-9, "rch_window": 0.2e-6}
    core_2 = dict(core, core_rise=1.5e-9 * 0.8 / 1.1, core_fall=0.9e-9 * 0.8 / 1.1)
    core_3 = dict(core, core_rise=1.5e-9 * (5 / 4.5) ** 0.5, core_fall=0.9e-9 * (5 / 4.5) ** 0.5)
    buffer = {"buf_rise": 0.6e-9, "buf_fall": 1.0e-9, "buf_clamp": 0.9e-9, "q_cycle": 5.0e-12, "trip": 1.8}
    buffer_2 = dict(buffer, buf_rise=0.9e-9, buf_fall=1.4e-9)
    buffer_3 = dict(buffer, buf_rise=0.6e-9 * (5 / 4.5) ** -0.4, buf_fall=1.0e-9 * (5 / 4.5) ** -0.4)
    clamp = {"clamp_set": 1.5e-9, "clamp_release": 2.6e-9, "clamp_n_release": 23e-9,
             "i_static": 0.25e-6, "sense": 0.95}
    return point, front_end, front_end_2, core, core_2, core_3, buffer, buffer_2, buffer_3, clamp


def test_model_figures_known_answers():
    figures = model_figures(*block_runs())
    assert figures["fe_rise_ns"] == pytest.approx(1.0)
    assert figures["fe_vt_v"] == pytest.approx(0.6)
    assert figures["core_vt_v"] == pytest.approx(0.7)
    assert figures["core_vddh_exp"] == pytest.approx(0.5)
    assert figures["buf_vddh_exp"] == pytest.approx(-0.4)
    assert figures["buf_rise_ns_per_pf"] == pytest.approx(0.3)
    assert figures["buf_fall_ns_per_pf"] == pytest.approx(0.4)
    # 5 pC from 4.5 V, less 1 pF charged to 4.5 V
    assert figures["buf_cycle_pj"] == pytest.approx(22.5 - 20.25)
    # 1 pC less 1 nA over 80 ns, from 4.5 V
    assert figures["core_cycle_pj"] == pytest.approx((1.0 - 0.08e-3) * 4.5)
    assert figures["droop_v_per_us"] == pytest.approx(0.1 / 1.7)
    assert figures["idle_vddh_ua"] == pytest.approx(0.25)
    assert figures["clamp_n_release_ns"] == pytest.approx(23.0)
    assert len(figures) == 31


def test_model_figures_fail_on_a_bad_run():
    runs = list(block_runs())
    runs[2] = dict(runs[2], fe_rise=2e-9, fe_fall=2e-9)
    with pytest.raises(MeasureError):
        model_figures(*runs)


# DELAY ERROR
def test_delay_error_known_answer_and_worst_edge_in_both_orders():
    transistor = {"rise": 3.0, "fall": 2.0}
    assert delay_error_pct({"rise": 3.3, "fall": 2.0}, transistor) == pytest.approx(10.0)
    assert delay_error_pct({"rise": 3.0, "fall": 2.4}, transistor) == pytest.approx(20.0)
    assert delay_error_pct({"rise": 2.7, "fall": 2.1}, transistor) == pytest.approx(10.0)


def test_delay_error_fails_on_missing_or_zero_edge():
    with pytest.raises(MeasureError):
        delay_error_pct({"rise": 3.0}, {"rise": 3.0, "fall": 2.0})
    with pytest.raises(MeasureError):
        delay_error_pct({"rise": 3.0, "fall": 0.0}, {"rise": 3.0, "fall": 2.0})


# THE MODEL IN ICARUS
def test_model_timing_known_answers(tmp_path):
    figures = run_model(tmp_path, CASES / "known.txt", 1.5, 5.0)
    assert figures["tpd_rise_ns"] == pytest.approx(1.0 + 2.0 + 0.5, abs=0.002)
    assert figures["tpd_fall_ns"] == pytest.approx(0.5 + 1.0 + 0.8, abs=0.002)
    # input path (2.3 ns) is faster than the clamp path (0.3 + 1.5 + 0.9 ns)
    assert figures["pd_out_ns"] == pytest.approx(2.3, abs=0.002)
    # clamp_n is released 20.2 ns after rch, well after cell A has flipped
    assert figures["wake_out_ns"] == pytest.approx(0.2 + 20 + 0.5, abs=0.002)
    # a 0.5 ns pulse is held for the 6 ns handshake
    assert figures["short_pulse_out_ns"] == pytest.approx(6.0 + 2.3 - 3.5, abs=0.002)
    # (4 + 3) pJ at VDDH_ref, 1 pF at 5 V, and 0.2 uA from 5 V for 40 ns
    assert figures["energy_25mhz_pj"] == pytest.approx(7 + 25 + 0.04, abs=0.01)


def test_model_delay_follows_vddl(tmp_path):
    figures = run_model(tmp_path, CASES / "known.txt", 1.8, 5.0)
    expected = 1.0 * 1.0 / 1.3 + 2.0 * 0.8 / 1.1 + 0.5
    assert figures["tpd_rise_ns"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("case", ["missing.txt", "garbled.txt", "absent.txt"])
def test_model_refuses_bad_figure_files(tmp_path, case):
    with pytest.raises(MeasureError):
        run_model(tmp_path, CASES / case, 1.5, 5.0)


def test_missing_recharge_drops_the_output_after_the_droop_time(tmp_path):
    program = tmp_path / "droop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL_SOURCES[0]),
                    str(CASES / "droop_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+wooshift_params={CASES / 'known.txt'}"],
                            capture_output=True, text=True, check=True)
    values = read_measures(result.stdout, ["high_after_edge", "high_before_droop", "high_after_droop",
                                           "high_after_recharge"])
    # (4.5 V - 2.0 V) / 0.5 V/us = 5 us after the edge
    assert values == {"high_after_edge": 1, "high_before_droop": 1, "high_after_droop": 0,
                      "high_after_recharge": 1}
