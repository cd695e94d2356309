import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import MeasureError
from .model import delay_error_pct, model_figures, read_measures

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
MODEL_SOURCES = [ROOT / "model" / "wooshift_model.sv", ROOT / "model" / "wooshift_model_delay_tb.sv"]

FRONT_END = ["fe_rise", "fe_fall", "td", "min_pulse", "pds_delay", "r_delay", "hold_delay"]
CORE = ["core_rise", "core_fall", "oa_rise_slew", "oa_fall_slew", "q_cycle", "i_idle", "oa_start", "oa_end", "q_rch"]
BUFFER = ["buf_rise", "buf_fall", "buf_clamp", "q_cycle", "trip"]
CLAMP = ["clamp_set", "clamp_release", "clamp_n_release", "i_static", "sense"]
MACRO = ["tpd_rise", "tpd_fall"]
MODEL = ["tpd_rise_ns", "tpd_fall_ns", "pd_out_ns", "wake_out_ns", "short_pulse_out_ns", "energy_25mhz_pj"]

# CORE RUN WINDOWS
# edges at 80 and 120 ns, idle with in high from 0.4 us, rch pulse in the last 200 ns
CORE_STOP = 2.4e-6
CORE_IDLE = (0.4e-6, CORE_STOP - 0.3e-6)
CORE_CYCLE = 80e-9
CORE_RCH = 0.2e-6


class BlockRuns:
    """The model's block runs at one corner, each in its own folder under the work folder."""

    def __init__(self, work, header, netlist, vddl, vddh):
        self.work = Path(work)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vddl = vddl
        self.vddh = vddh
        # second points: VDDL and VDDH moved towards the middle of their ranges
        self.vddl_2 = vddl + 0.3 if vddl < 1.8 else vddl - 0.3
        self.vddh_3 = vddh + 0.5 if vddh < 5.0 else vddh - 0.5
        self.cload = 1e-12
        self.cload_2 = 2e-12
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")

    def spice(self, name, deck, names, params, extra=""):
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.header, folder / "header.spice")
        shutil.copyfile(self.netlist, folder / "cells.spice")
        shutil.copyfile(ROOT / "cells" / "wooshift.spice", folder / "wooshift.spice")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        lines = [".param " + " ".join(f"{key}={value!r}" for key, value in params.items())]
        lines += [
            ".csparam vl_half={vl_run/2}",
            ".csparam vh_half={vh_run/2}",
            ".csparam vh_10={0.1*vh_run}",
            ".csparam vh_90={0.9*vh_run}",
            ".csparam vh_run={vh_run}",
        ]
        (folder / "point.spice").write_text("\n".join(lines) + "\n" + extra)
        log = folder / "run.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(BLOCKS / deck)], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or "simulation(s) aborted" in text:
            raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode})")
        try:
            return read_measures(text, names)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    def front_end(self, vddl):
        return self.spice(f"front_end_{vddl:g}", "front_end.sp", FRONT_END,
                          {"vl_run": vddl, "vh_run": self.vddh, "cload": self.cload})

    def core(self, vddl, vddh, t_shift):
        values = self.spice(
            f"core_{vddl:g}_{vddh:g}", "core.sp", CORE,
            {"vl_run": vddl, "vh_run": vddh, "t_shift": t_shift, "t_stop": CORE_STOP},
            f".csparam t_stop_run={CORE_STOP!r}\n"
            f".csparam t_idle_from={CORE_IDLE[0]!r}\n"
            f".csparam t_idle_to={CORE_IDLE[1]!r}\n"
            f".csparam t_rch_from={CORE_STOP - CORE_RCH!r}\n")
        values.update(idle_from=CORE_IDLE[0], idle_to=CORE_IDLE[1],
                      cycle_window=CORE_CYCLE, rch_window=CORE_RCH)
        return values

    def buffer(self, vddh, cload, core):
        # full-swing ramps with cell A's 10 to 90% times
        return self.spice(
            f"buffer_{vddh:g}_{cload * 1e12:g}p", "buffer.sp", BUFFER,
            {"vl_run": self.vddl, "vh_run": vddh, "cload": cload,
             "oa_rise_ramp": core["oa_rise_slew"] / 0.8, "oa_fall_ramp": core["oa_fall_slew"] / 0.8,
             "clamp_ramp": 1e-9})

    def clamp(self):
        return self.spice("clamp", "clamp.sp", CLAMP, {"vl_run": self.vddl, "vh_run": self.vddh})

    def macro(self):
        return self.spice("macro", "macro_delay.sp", MACRO,
                          {"vl_run": self.vddl, "vh_run": self.vddh, "cload": self.cload})

    def figures(self):
        front_end = self.front_end(self.vddl)
        front_end_2 = self.front_end(self.vddl_2)
        core = self.core(self.vddl, self.vddh, front_end["td"])
        core_2 = self.core(self.vddl_2, self.vddh, front_end_2["td"])
        core_3 = self.core(self.vddl, self.vddh_3, front_end["td"])
        buffer = self.buffer(self.vddh, self.cload, core)
        buffer_2 = self.buffer(self.vddh, self.cload_2, core)
        buffer_3 = self.buffer(self.vddh_3, self.cload, core_3)
        clamp = self.clamp()
        point = {"vddl": self.vddl, "vddl_2": self.vddl_2, "vddh": self.vddh, "vddh_3": self.vddh_3,
                 "cload": self.cload, "cload_2": self.cload_2}
        return model_figures(point, front_end, front_end_2, core, core_2, core_3,
                             buffer, buffer_2, buffer_3, clamp)


def write_figures(path, figures, corner):
    lines = [f"# model figures from the block runs at {corner}, written by python3 -m measure.blockruns"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(work, figures_path, vddl, vddh):
    """The model's timing bench in Icarus at one supply point."""
    work = Path(work)
    program = work / "model_delay.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(p) for p in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    result = subprocess.run(["vvp", "-n", str(program), f"+wooshift_params={figures_path}",
                             f"+vddl={vddl!r}", f"+vddh={vddh!r}"], capture_output=True, text=True)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError("model run failed:\n" + result.stdout + result.stderr)
    return read_measures(result.stdout, MODEL)


def main(argv=None, environ=None, stdout=None, stderr=None):
    environ = os.environ if environ is None else environ
    stdout = stdout or sys.stdout
    stderr = stderr or sys.stderr
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.blockruns",
        description="Block runs, model figures and the model's delay against the macro's, at one corner.")
    parser.parse_args(argv)
    try:
        try:
            work = Path(environ["SIGNOFF_DIR"])
            header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
            corner = environ["SIGNOFF_CORNER"]
            vddl = float(environ["SIGNOFF_VDD"])
            vddh = float(environ["SIGNOFF_VDDH"])
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise MeasureError(f"unreadable supply: {error}") from None

        runs = BlockRuns(work / "blocks", header, netlist, vddl, vddh)
        figures = runs.figures()
        figures_path = work / "model_figures.txt"
        write_figures(figures_path, figures, corner)
        macro = runs.macro()
        model = run_model(work, figures_path, vddl, vddh)
        transistor = {"rise": macro["tpd_rise"] * 1e9, "fall": macro["tpd_fall"] * 1e9}
        modelled = {"rise": model["tpd_rise_ns"], "fall": model["tpd_fall_ns"]}
        error_pct = delay_error_pct(modelled, transistor)
    except MeasureError as error:
        print(f"model: {error}", file=stderr)
        return 1

    print(f"delay_error_pct = {error_pct:.4g}", file=stdout)
    print(f"transistor_rise_ns = {transistor['rise']:.4g}", file=stdout)
    print(f"transistor_fall_ns = {transistor['fall']:.4g}", file=stdout)
    for name in MODEL:
        print(f"model_{name} = {model[name]:.4g}", file=stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
