# ----------------------------------------------------------------------------
# model_bench.py    block simulations, model fit and comparison
# ----------------------------------------------------------------------------

"""Command bench: characterises the blocks, fits the Verilog-A model and
compares it with the whole chain in one ac deck.

    python3 -m measure.model_bench --decks benches/model --model model/temvor.va

The blocks are simulated from the signed-off netlist, so the core is the
extracted one under sign-off. Each block deck includes netlist.spice and
levels.spice, which this command writes into the run folder.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, check_finite, parse_value, print_figures
from .fit import (amplifier_noise, at_frequency, fit_follower, fit_input_noise, fit_integrator, fit_limit, fit_stage,
                  fit_sink, fit_tia, sink_noise, worst, zt_error_db)
from .frequency import ac_figures, lower_corner
from .spice import environment, run_deck, top_level
from .wrdata import read_table, read_wrdata

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

MIDBAND               = 1e6       # Hz
PHOTODIODE            = 0.5e-12   # F
LOAD                  = 1e-12     # F, on each output
CORE_FIT_HIGH         = 1.5e9     # Hz, about 1.5 times the chain's bandwidth
INTEGRATOR_FIT_HIGH   = 1e6       # Hz
INTEGRATOR_NOISE_HIGH = 100e3     # Hz, the loop's own band; its second stage rises above
LOAD_FREQUENCY        = 10e6      # Hz, where port capacitances are read
STEP_FLOOR            = 5e-3      # V, the ramp's points below it are left out
BIAS_TAIL             = 20e-6     # A, bench references
BIAS_OTA              = 5e-6
BIAS_BUF              = 20e-6
CURRENTS              = ["0", "50u"]

CORE_OP = ["vin0", "vcm_pa", "vcm_out", "i_balance", "v_ib_tail", "v_ib_ota", "v_ib_buf", "idd", "vpa_p", "vpa_n"]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def write_netlist(folder, design):
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    selected = parse_value(os.environ.get("SIGNOFF_RANGE", "0"))
    text = header + f"\n.param iavg=0\n.param range={selected:g}\n" + netlist + "\n" + top_level(design, "temvor")
    (folder / "netlist.spice").write_text(text)


def write_levels(folder, levels):
    lines = [f".param {name}={value:.9g}" for name, value in levels.items()]
    (folder / "levels.spice").write_text("\n".join(lines) + "\n")


def read_op(folder, name, columns):
    rows = read_table(folder / name, columns)
    if len(rows) != 1:
        raise MeasureError(f"{name}: {len(rows)} rows, expected one")
    return dict(zip(columns, rows[0]))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def simulate_blocks(folder, decks):
    run_deck(decks / "core_block.sp", folder, ["core_op.dat", "core_ac.dat", "core_noise.dat", "core_step.dat"],
             "core_block.log")
    core = read_op(folder, "core_op.dat", CORE_OP)
    write_levels(folder, {name: core[name] for name in ("vin0", "vcm_pa", "vcm_out", "i_balance")})

    run_deck(decks / "follower_block.sp", folder, ["follower_op.dat", "follower_gain.dat", "follower_zout.dat"],
             "follower_block.log")
    run_deck(decks / "restore_block.sp", folder,
             ["restore_law.dat", "restore_op.dat", "restore_ac.dat", "restore_port.dat",
              "restore_noise_input.dat", "restore_noise0.dat", "restore_noise50.dat"], "restore_block.log")
    return core


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_model(folder, core):
    """Model card values from the block simulations, and the fits' rms errors."""
    freq, core_ac = read_wrdata(folder / "core_ac.dat", "frequency", ["vin", "tia", "post"], True)
    tia, tia_rms = fit_tia(freq, core_ac["vin"], core_ac["tia"], PHOTODIODE, MIDBAND, CORE_FIT_HIGH)
    post, post_rms = fit_stage(freq, core_ac["post"] / core_ac["tia"], MIDBAND, CORE_FIT_HIGH)
    time, step = read_wrdata(folder / "core_step.dat", "time", ["tia", "post"], False)
    ramp = np.abs(step["post"]) > STEP_FLOOR
    post["vmax_pa"], limit_rms = fit_limit(post["gpa"] * step["tia"][ramp], step["post"][ramp])

    freq, gain = read_wrdata(folder / "follower_gain.dat", "frequency", ["gain"], True)
    zout_freq, zout = read_wrdata(folder / "follower_zout.dat", "frequency", ["zout"], True)
    if not np.array_equal(freq, zout_freq):
        raise MeasureError("the follower's two sweeps differ")
    follower, follower_rms = fit_follower(freq, gain["gain"], zout["zout"], LOAD, MIDBAND, CORE_FIT_HIGH)
    follower_op = read_op(folder, "follower_op.dat", ["vcm_out", "v_ib_buf"])

    freq, restore_ac = read_wrdata(folder / "restore_ac.dat", "frequency", ["gate"], True)
    integrator, integrator_rms = fit_integrator(freq, restore_ac["gate"], INTEGRATOR_FIT_HIGH)
    port_freq, port = read_wrdata(folder / "restore_port.dat", "frequency", ["port"], True)
    sink_capacitance = at_frequency(port_freq, port["port"], LOAD_FREQUENCY).imag / (2 * np.pi * LOAD_FREQUENCY)

    _, law = read_wrdata(folder / "restore_law.dat", "i-sweep", ["sink", "gate"], False)
    sink, sink_rms = fit_sink(law["sink"], law["gate"])
    vg_ref = read_op(folder, "restore_op.dat", ["vg_ref"])["vg_ref"]

    freq, noise = read_wrdata(folder / "core_noise.dat", "frequency", ["inoise_spectrum"], False)
    parts, noise_rms = fit_input_noise(freq, noise["inoise_spectrum"], freq[0], freq[-1])
    ctotal = PHOTODIODE + tia["cin"] + tia["cf"]
    amplifier = amplifier_noise(parts, tia["rf"], ctotal)
    sink_density = []
    for name in ("restore_noise0.dat", "restore_noise50.dat"):
        _, spectrum = read_wrdata(folder / name, "frequency", ["onoise_spectrum"], False)
        sink_density.append(float(np.sqrt(np.mean(spectrum["onoise_spectrum"] ** 2))))
    sink_power = sink_noise(core["i_balance"], sink_density[0], core["i_balance"] + 50e-6, sink_density[1])
    freq, noise = read_wrdata(folder / "restore_noise_input.dat", "frequency", ["inoise_spectrum"], False)
    integrator_parts, integrator_noise_rms = fit_input_noise(freq, noise["inoise_spectrum"], freq[0],
                                                             INTEGRATOR_NOISE_HIGH, rising=False)

    card = {
        "vin0":      core["vin0"],
        "rf":        tia["rf"],
        "a0":        tia["a0"],
        "fa":        tia["fa"],
        "cin":       tia["cin"] + sink_capacitance,
        "cf":        tia["cf"],
        **post,
        "gf":        follower["gf"],
        "rout":      follower["rout"],
        "cout":      follower["cout"],
        "vcm":       follower_op["vcm_out"],
        "a_ota":     integrator["a_ota"],
        "f_ota1":    integrator["f_ota1"],
        "f_ota2":    integrator["f_ota2"],
        "vg_ref":    vg_ref,
        "i_balance": core["i_balance"],
        "r_ib_tail": core["v_ib_tail"] / BIAS_TAIL,
        "r_ib_ota":  core["v_ib_ota"] / BIAS_OTA,
        "r_ib_buf":  follower_op["v_ib_buf"] / BIAS_BUF,
        "idd":       core["idd"],
        **sink,
        **amplifier,
        **sink_power,
        "noise_ota":         integrator_parts["white"],
        "noise_ota_flicker": integrator_parts["flicker"],
    }
    rms = {
        "tia":              tia_rms,
        "post":             post_rms,
        "post limit":       limit_rms,
        "follower":         follower_rms,
        "integrator":       integrator_rms,
        "sink":             sink_rms,
        "noise":            noise_rms,
        "integrator noise": integrator_noise_rms,
    }
    return card, rms


def write_card(folder, card):
    lines = [".model temvor_model temvor"] + [f"+ {name:<13} = {value:.9g}" for name, value in card.items()]
    (folder / "model.spice").write_text("\n".join(lines) + "\n")


def compile_model(folder, source):
    result = subprocess.run(["openvaf", str(Path(source).resolve()), "-o", str(folder / "temvor.osdi")],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "temvor.osdi").is_file():
        raise MeasureError(f"openvaf failed on {source}, see {folder / 'openvaf.log'}")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def noise_total(folder, name):
    freq, spectrum = read_wrdata(folder / name, "frequency", ["inoise_spectrum"], False)
    return float(np.sqrt(np.trapezoid(spectrum["inoise_spectrum"] ** 2, freq)))


def secondary_figures(folder, name, current, freq, response):
    """Bandwidth, peaking, high-pass corner and noise, for comparison only."""
    figures = ac_figures(freq, response, MIDBAND)
    return {
        f"{name}_zt_dbohm_{current}":     figures["zt_dbohm"],
        f"{name}_bw_mhz_{current}":       figures["bw_mhz"],
        f"{name}_peaking_db_{current}":   figures["peaking_db"],
        f"{name}_highpass_khz_{current}": lower_corner(freq, response, MIDBAND) / 1e3,
        f"{name}_noise_na_{current}":     noise_total(folder, f"compare_{name}_noise_{current}.dat") * 1e9,
    }


def compare(folder, decks):
    """zt_error_db, then the figures that only describe the two circuits.

    A chain that a wiring slip has broken may have no high-pass corner or no
    bandwidth to read, so those figures are left out with a note, while the
    error of the midband transimpedance is always printed.
    """
    outputs = []
    for current in CURRENTS:
        outputs += [f"compare_ac_{current}.dat", f"compare_chain_noise_{current}.dat",
                    f"compare_model_noise_{current}.dat"]
    run_deck(decks / "compare.sp", folder, outputs, "compare.log")

    errors = {}
    figures = {}
    notes = []
    for current in CURRENTS:
        freq, response = read_wrdata(folder / f"compare_ac_{current}.dat", "frequency", ["chain", "model"], True)
        midband = {name: at_frequency(freq, response[name], MIDBAND).real for name in ("chain", "model")}
        errors[f"zt_error_db_{current}"] = zt_error_db(midband["model"], midband["chain"])
        for name in ("chain", "model"):
            try:
                figures.update(secondary_figures(folder, name, current, freq, response[name]))
            except MeasureError as error:
                notes.append(f"{name} at {current}A: figures left out, {error}")
    return {"zt_error_db": worst(errors.values()), **errors, **figures}, notes


def main(argv=None):
    parser = Parser(prog="python3 -m measure.model_bench")
    parser.add_argument("--decks", required=True, type=Path)
    parser.add_argument("--model", required=True, type=Path)
    parser.add_argument("--design", default=Path("design/temvor.spice"), type=Path)

    try:
        args = parser.parse_args(argv)
        folder = Path(environment("SIGNOFF_DIR"))
        write_netlist(folder, args.design)
        core = simulate_blocks(folder, args.decks)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            card, rms = fit_model(folder, core)
        write_card(folder, card)
        compile_model(folder, args.model)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures, compare_notes = compare(folder, args.decks)
        check_finite(figures)
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    notes = [f"fit of the {name}: rms relative error {value:.3g}" for name, value in rms.items()] + compare_notes
    print_figures("model_bench", figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
