# ----------------------------------------------------------------------------
# model_bench.py    block simulations, model fit and comparison
# ----------------------------------------------------------------------------

"""Command bench: characterises the blocks, fits the Verilog-A model with
both gain ranges on one card, and compares it with the whole chain in one ac
deck and on an ambient photocurrent step.

    python3 -m measure.model_bench --decks benches/model --model model/temvor.va

The blocks are simulated from the signed-off netlist, so the core is the
extracted one under sign-off. The core block runs in both ranges, the others
once at the first range's levels. Each block deck includes netlist.spice and
levels.spice, which this command writes into the run folder. The comparisons
run in the range that SIGNOFF_RANGE selects.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, check_finite, print_figures
from .fit import (amplifier_noise, at_frequency, fit_follower, fit_input_noise, fit_integrator, fit_limit, fit_stage,
                  fit_sink, fit_tia, ramp_rate, second_range_card, settle_after, sink_noise, slew_limit, value_at,
                  worst, worst_ratio, zt_error_db)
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
RANGES                = ["0", "1"]

# second range
TWINS                 = ["vin0", "rf", "a0", "fa", "cin", "cf", "vmax_pa", "i_balance", "idd",
                         "noise_amp", "noise_in", "noise_flicker"]
SHARED                = ["gpa", "fpa", "qpa", "r_ib_tail", "r_ib_ota"]
SHARED_TOLERANCE      = 0.01

# slew steps on the restore block
SLEW_DRIVE            = 0.2       # V, steers the whole tail current
SLEW_EDGE             = 100e-9    # s
SLEW_UP_AT            = 1e-6      # s
SLEW_DOWN_AT          = 9e-6      # s
SLEW_HOLD             = 6e-6      # s
SLEW_FIT              = (1e-6, 5.5e-6)  # s after each edge, past the second stage's own settling

# ambient step on the model and the chain
STEP_UP_AT            = 2e-6      # s
STEP_WINDOW           = 60e-6     # s from each edge to the next or the end, at least twice the settling
SETTLE_BAND           = 15e-3     # V, on |outp - outn|
ERROR_AFTER           = 5e-6      # s after each edge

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
    text = header + f"\n.param iavg=0\n.param range={selected_range()}\n" + netlist + "\n" + top_level(design, "temvor")
    (folder / "netlist.spice").write_text(text)


def write_params(folder, name, values):
    lines = [f".param {key}={value:.9g}" for key, value in values.items()]
    (folder / name).write_text("\n".join(lines) + "\n")


def selected_range():
    text = os.environ.get("SIGNOFF_RANGE", "0").strip()
    if text not in RANGES:
        raise MeasureError(f"SIGNOFF_RANGE={text!r}, expected one of {', '.join(RANGES)}")
    return text


def read_op(folder, name, columns):
    rows = read_table(folder / name, columns)
    if len(rows) != 1:
        raise MeasureError(f"{name}: {len(rows)} rows, expected one")
    return dict(zip(columns, rows[0]))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def simulate_blocks(folder, decks):
    """The core in both ranges, then the followers and restore once, at the first range's levels."""
    outputs = [f"core_{part}_{selected}.dat" for selected in RANGES for part in ("op", "ac", "noise", "step")]
    run_deck(decks / "core_block.sp", folder, outputs, "core_block.log")
    cores = {selected: read_op(folder, f"core_op_{selected}.dat", CORE_OP) for selected in RANGES}

    levels = {name: cores["0"][name] for name in ("vin0", "vcm_pa", "vcm_out", "i_balance")}
    levels.update(slew_drive=SLEW_DRIVE, slew_edge=SLEW_EDGE, slew_up_at=SLEW_UP_AT, slew_down_at=SLEW_DOWN_AT,
                  slew_hold=SLEW_HOLD)
    write_params(folder, "levels.spice", levels)

    run_deck(decks / "follower_block.sp", folder, ["follower_op.dat", "follower_gain.dat", "follower_zout.dat"],
             "follower_block.log")
    run_deck(decks / "restore_block.sp", folder,
             ["restore_law.dat", "restore_op.dat", "restore_ac.dat", "restore_slew.dat", "restore_port.dat",
              "restore_noise_input.dat", "restore_noise0.dat", "restore_noise50.dat"], "restore_block.log")
    return cores


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_core(folder, selected, core):
    """The core's part of the card in one range, and its fits' rms errors."""
    freq, core_ac = read_wrdata(folder / f"core_ac_{selected}.dat", "frequency", ["vin", "tia", "post"], True)
    tia, tia_rms = fit_tia(freq, core_ac["vin"], core_ac["tia"], PHOTODIODE, MIDBAND, CORE_FIT_HIGH)
    post, post_rms = fit_stage(freq, core_ac["post"] / core_ac["tia"], MIDBAND, CORE_FIT_HIGH)
    time, step = read_wrdata(folder / f"core_step_{selected}.dat", "time", ["tia", "post"], False)
    ramp = np.abs(step["post"]) > STEP_FLOOR
    post["vmax_pa"], limit_rms = fit_limit(post["gpa"] * step["tia"][ramp], step["post"][ramp])

    freq, noise = read_wrdata(folder / f"core_noise_{selected}.dat", "frequency", ["inoise_spectrum"], False)
    parts, noise_rms = fit_input_noise(freq, noise["inoise_spectrum"], freq[0], freq[-1])
    amplifier = amplifier_noise(parts, tia["rf"], PHOTODIODE + tia["cin"] + tia["cf"])

    card = {
        "vin0":      core["vin0"],
        **tia,
        **post,
        "i_balance": core["i_balance"],
        "r_ib_tail": core["v_ib_tail"] / BIAS_TAIL,
        "r_ib_ota":  core["v_ib_ota"] / BIAS_OTA,
        "idd":       core["idd"],
        **amplifier,
    }
    rms = {"tia": tia_rms, "post": post_rms, "post limit": limit_rms, "noise": noise_rms}
    return card, rms


def fit_slew(folder, integrator, vg_ref):
    """Up and down slew of the integrator, from the restore block's steps."""
    time, slew = read_wrdata(folder / "restore_slew.dat", "time", ["gate"], False)
    gain_bandwidth = 2 * np.pi * integrator["f_ota1"]
    limits = {}
    for name, edge, drive in (("slew_up", SLEW_UP_AT, SLEW_DRIVE), ("slew_down", SLEW_DOWN_AT, -SLEW_DRIVE)):
        start, stop = edge + SLEW_FIT[0], edge + SLEW_FIT[1]
        rate = ramp_rate(time, slew["gate"], start, stop)
        chosen = (time >= start) & (time <= stop)
        held = float(np.mean(slew["gate"][chosen])) - vg_ref
        linear = gain_bandwidth * (integrator["a_ota"] * drive - held)
        limits[name] = slew_limit(rate, linear)
        limits[f"{name}_rate"] = rate
    return limits


def fit_model(folder, cores):
    """Model card values from the block simulations, and the fits' rms errors."""
    port_freq, port = read_wrdata(folder / "restore_port.dat", "frequency", ["port"], True)
    sink_capacitance = at_frequency(port_freq, port["port"], LOAD_FREQUENCY).imag / (2 * np.pi * LOAD_FREQUENCY)

    ranges = {}
    rms = {}
    for selected in RANGES:
        card, core_rms = fit_core(folder, selected, cores[selected])
        card["cin"] += sink_capacitance
        ranges[selected] = card
        suffix = "" if selected == "0" else ", second range"
        rms.update({f"{name}{suffix}": value for name, value in core_rms.items()})
    core = second_range_card(ranges["0"], ranges["1"], TWINS, SHARED, SHARED_TOLERANCE)

    freq, gain = read_wrdata(folder / "follower_gain.dat", "frequency", ["gain"], True)
    zout_freq, zout = read_wrdata(folder / "follower_zout.dat", "frequency", ["zout"], True)
    if not np.array_equal(freq, zout_freq):
        raise MeasureError("the follower's two sweeps differ")
    follower, rms["follower"] = fit_follower(freq, gain["gain"], zout["zout"], LOAD, MIDBAND, CORE_FIT_HIGH)
    follower_op = read_op(folder, "follower_op.dat", ["vcm_out", "v_ib_buf"])

    freq, restore_ac = read_wrdata(folder / "restore_ac.dat", "frequency", ["gate"], True)
    integrator, rms["integrator"] = fit_integrator(freq, restore_ac["gate"], INTEGRATOR_FIT_HIGH)
    restore_op = read_op(folder, "restore_op.dat", ["vg_ref", "offset"])
    vg_ref = restore_op["vg_ref"]
    slew = fit_slew(folder, integrator, vg_ref)

    _, law = read_wrdata(folder / "restore_law.dat", "i-sweep", ["sink", "gate"], False)
    sink, rms["sink"] = fit_sink(law["sink"], law["gate"])

    # The sink's noise is a line in its current from the first range's balance up by 50 uA, which the
    # second range's balance of about 40 uA lies within.
    balance = cores["0"]["i_balance"]
    sink_density = []
    for name in ("restore_noise0.dat", "restore_noise50.dat"):
        _, spectrum = read_wrdata(folder / name, "frequency", ["onoise_spectrum"], False)
        sink_density.append(float(np.sqrt(np.mean(spectrum["onoise_spectrum"] ** 2))))
    sink_power = sink_noise(balance, sink_density[0], balance + 50e-6, sink_density[1])
    freq, noise = read_wrdata(folder / "restore_noise_input.dat", "frequency", ["inoise_spectrum"], False)
    integrator_parts, rms["integrator noise"] = fit_input_noise(freq, noise["inoise_spectrum"], freq[0],
                                                                INTEGRATOR_NOISE_HIGH, rising=False)

    card = {
        **{name: core[name] for name in ("vin0", "rf", "a0", "fa", "cin", "cf")},
        **{f"{name}_lo": core[f"{name}_lo"] for name in ("vin0", "rf", "a0", "fa", "cin", "cf")},
        **{name: core[name] for name in ("gpa", "fpa", "qpa", "vmax_pa", "vmax_pa_lo")},
        "gf":        follower["gf"],
        "rout":      follower["rout"],
        "cout":      follower["cout"],
        "vcm":       follower_op["vcm_out"],
        "a_ota":     integrator["a_ota"],
        "f_ota1":    integrator["f_ota1"],
        "f_ota2":    integrator["f_ota2"],
        "vg_ref":    vg_ref,
        "slew_up":   slew["slew_up"],
        "slew_down": slew["slew_down"],
        **{name: core[name] for name in ("i_balance", "i_balance_lo")},
        "r_ib_tail": core["r_ib_tail"],
        "r_ib_ota":  core["r_ib_ota"],
        "r_ib_buf":  follower_op["v_ib_buf"] / BIAS_BUF,
        **{name: core[name] for name in ("idd", "idd_lo")},
        **sink,
        **{name: core[name] for name in ("noise_amp", "noise_in", "noise_flicker")},
        **{f"{name}_lo": core[f"{name}_lo"] for name in ("noise_amp", "noise_in", "noise_flicker")},
        **sink_power,
        "noise_ota":         integrator_parts["white"],
        "noise_ota_flicker": integrator_parts["flicker"],
        "offset":            restore_op["offset"],
    }
    rates = {"slew rate up": slew["slew_up_rate"], "slew rate down": slew["slew_down_rate"]}
    return card, rms, rates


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


def step_timing():
    return {"step_up_at": STEP_UP_AT, "step_down_at": STEP_UP_AT + STEP_WINDOW, "step_window": STEP_WINDOW}


def step_figures(time, traces, timing):
    """Settle times, their ratios and the errors 5 us after each edge of the ambient step."""
    edges = {"up": timing["step_up_at"], "down": timing["step_down_at"]}
    figures = {}
    ratios = []
    for edge_name, edge in edges.items():
        stop = edge + timing["step_window"]
        settle = {}
        for name in ("chain", "model"):
            try:
                settle[name] = settle_after(time, traces[name], edge, stop, SETTLE_BAND)
            except MeasureError as error:
                raise MeasureError(f"{name}, step {edge_name}: {error}") from None
            figures[f"settle_{edge_name}_us_{name}"] = settle[name] * 1e6
            figures[f"error_{edge_name}_mv_{name}"] = value_at(time, traces[name], edge + ERROR_AFTER) * 1e3
        ratio = settle["model"] / settle["chain"]
        figures[f"settle_ratio_{edge_name}"] = ratio
        ratios.append(ratio)
    return {"settle_ratio": worst_ratio(ratios), **figures}


def read_step(folder, timing):
    time, traces = read_wrdata(folder / "step.dat", "time", ["chain", "model"], False)
    return step_figures(time, traces, timing)


def compare_step(folder, decks):
    timing = step_timing()
    write_params(folder, "step_timing.spice", timing)
    run_deck(decks / "step.sp", folder, ["step.dat"], "step.log")
    return read_step(folder, timing)


def main(argv=None):
    parser = Parser(prog="python3 -m measure.model_bench")
    parser.add_argument("--decks", required=True, type=Path)
    parser.add_argument("--model", required=True, type=Path)
    parser.add_argument("--design", default=Path("design/temvor.spice"), type=Path)

    try:
        args = parser.parse_args(argv)
        folder = Path(environment("SIGNOFF_DIR"))
        write_netlist(folder, args.design)
        cores = simulate_blocks(folder, args.decks)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            card, rms, rates = fit_model(folder, cores)
        write_card(folder, card)
        compile_model(folder, args.model)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures, compare_notes = compare(folder, args.decks)

            # An unreadable step leaves settle_ratio out, so its row fails as not measured while
            # zt_error_db still judges the chain. Sign-off takes a bench that exits as a crash.
            try:
                figures.update(compare_step(folder, args.decks))
            except MeasureError as error:
                compare_notes.append(f"step comparison failed, settle_ratio left out: {error}")
        figures["slew_up_mv_us"] = card["slew_up"] * 1e-3
        figures["slew_down_mv_us"] = card["slew_down"] * 1e-3
        check_finite(figures)
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    notes = [f"fit of the {name}: rms relative error {value:.3g}" for name, value in rms.items()]
    notes += [f"restore block's {name}: {value * 1e-3:.4g} mV/us" for name, value in rates.items()]
    notes += compare_notes
    print_figures("model_bench", figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
