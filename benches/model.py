#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np

import stimulus
from analysis import MeasurementError
from analysis.cell_parameters import cell_parameters, write_model_file
from analysis.linearity import inl_dnl, worst
from analysis.spectrum import sfdr_dbc
from analysis.traces import at_slots, read_wrdata, value_at
from simulation import SimulationError, run

BENCH = "model"
HOLD_VOLTS = 0.4           # near full scale, where a cell's output conductance matters most
TONES = {"sfdr_dbc": 13, "sfdr_24m_dbc": 31}
LONG_RECORD = 4096
LONG_TONE = 417            # 10.18 MHz, prime to 4096 so that no two samples share a phase
POLE_CODES = (0, 64, 128, 192, 255)   # as in the foreach of model.sp
MID_SCALE = 128

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

SPICE_OUTPUTS = ["model_codes.txt", "model_codes_low.txt", "model_codes_high.txt", "model_held_low.txt", "model_held_high.txt"] + [
    f"model_pole_{side}{code}.txt" for side in "pn" for code in POLE_CODES]


# IBIAS
def spice_number(text):
    """Value of a SPICE number such as 31.4u.

    The digits are scaled in decimal, so that the model's range check, which is exact, reads 31.4u as 31.4e-6.
    """
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise SimulationError(f"cannot read {text!r} as a SPICE number")
    return float(Decimal(match[1]).scaleb(SCALES.get(match[2], 0)))


# TRANSISTORS
# One netlist, so the block measurements and the 256-code sweep see the same mismatch draws. Its
# control block is split into three decks that run side by side: the lower and upper halves of the
# code sweep, and the held sweeps with the AC runs. Planted faults run their model runs one at a
# time, so the split shortens them about threefold. Every deck draws the same mismatch, as the one
# deck did after each reset, and the upper half starts from its own operating point at code 128.
SPLIT = "* CELLS WITH THE OUTPUTS HELD AT 0 V"
CODE_SWEEP = "dc vslot 0 255 0.5"
CODE_FILE = "model_codes.txt"
HALVES = (("dc vslot 0 127 0.5", "model_codes_low.txt"), ("dc vslot 128 255 0.5", "model_codes_high.txt"))


def model_decks(template, includes, ibias):
    """The decks of the two halves of the code sweep and the deck of the held sweeps and AC runs."""
    try:
        start = template.index(".control") + 1
        split = template.index(SPLIT)
        end = template.index(".endc")
    except ValueError:
        raise SimulationError(f"the model deck lacks .control, {SPLIT!r} or .endc") from None
    if not start < split < end:
        raise SimulationError("the model deck's held sweeps are not inside its control block")
    codes = template[start:split]
    if CODE_SWEEP not in codes or not any(CODE_FILE in line for line in codes):
        raise SimulationError(f"the model deck's code sweep is not {CODE_SWEEP!r} into {CODE_FILE}")
    head = [template[0]] + [f".include {path}" for path in includes] + [f".param ibias = {ibias}"]
    circuit = template[1:start]
    settings = [line for line in codes if line.startswith("set ")]
    halves = [head + circuit + [line.replace(CODE_SWEEP, sweep).replace(CODE_FILE, name) for line in codes]
              + template[end:] for sweep, name in HALVES]
    return halves + [head + circuit + settings + template[split:]]


def write_codes(path, halves):
    """The two halves of the code sweep as one wrdata file, in slot order."""
    names = ["v-sweep", "v(outp)", "v(outn)"]
    columns = [np.concatenate([np.asarray(half[name], dtype=float) for half in halves]) for name in names]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(names), comments="")


def simulate_core(folder, ibias):
    template = (ROOT / "benches" / "model.sp").read_text().splitlines()
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT / "benches" / "wire_loads.sp",
                ROOT / "build" / "stimulus" / "model.sp"]
    decks = model_decks(template, includes, ibias)
    names = [("model_codes_low.sp", "ngspice_codes_low.log"), ("model_codes_high.sp", "ngspice_codes_high.log"),
             ("model.sp", "ngspice.log")]
    for (deck_name, _), deck in zip(names, decks):
        (folder / deck_name).write_text("\n".join(deck) + "\n")
    for name in SPICE_OUTPUTS:
        (folder / name).unlink(missing_ok=True)

    with ThreadPoolExecutor(len(names)) as pool:
        runs = [pool.submit(run, ["ngspice", "-b", deck], folder, log, 10) for deck, log in names]
        for done in runs:
            done.result()
    halves = [read_wrdata(folder / name) for _, name in HALVES]
    write_codes(folder / CODE_FILE, halves)

    codes = read_wrdata(folder / "model_codes.txt")
    levels = at_slots(codes["v-sweep"], codes["v(outp)"] - codes["v(outn)"], range(256), skip_between=True)
    poles = {side: [read_wrdata(folder / f"model_pole_{side}{code}.txt") for code in POLE_CODES] for side in "pn"}
    parameters = cell_parameters(
        read_wrdata(folder / "model_held_low.txt"), read_wrdata(folder / "model_held_high.txt"),
        poles["p"], poles["n"], HOLD_VOLTS)
    return levels, parameters


def pole_figures(parameters):
    """Largest own capacitance of either output (fF) over the measured levels and at mid-scale, and the
    slower output's measured time constant at mid-scale (ns)."""
    mid = POLE_CODES.index(MID_SCALE)
    own = parameters["own_capacitance"]
    resistance = parameters["load"] * parameters["ladder"] / (parameters["load"] + parameters["ladder"])
    return {
        "own_capacitance_ff": 1e15 * np.max(own),
        "own_capacitance_mid_ff": 1e15 * np.max(own[:, mid]),
        "output_pole_ns": 1e9 * np.max(resistance * parameters["output_capacitance"][:, mid]),
    }


# MODEL
def compile_model(folder, ibias="62.75u"):
    run(["iverilog", "-g2012", "-Wall", f"-Pmodel_bench.IBIAS={spice_number(ibias)!r}", "-o", "model_bench.vvp",
         str(ROOT / "model" / "bodsegdac_model.sv"), str(ROOT / "benches" / "model_bench.sv")],
        folder, "iverilog.log", minutes=2)


def simulate_model(folder, name, codes, parameters="model_parameters.txt"):
    """Time and VOUT of the model driven by codes; parameters None keeps the model's nominal values."""
    (folder / f"{name}.hex").write_text("".join(f"{code:02x}\n" for code in codes))
    options = [] if parameters is None else [f"+model_parameters={parameters}"]
    run(["vvp", "-n", "model_bench.vvp"] + options + [f"+codes={name}.hex", f"+count={len(codes)}",
         f"+trace={name}.txt"], folder, f"{name}.log", minutes=5)
    trace = read_wrdata(folder / f"{name}.txt")
    return trace["time"], trace["vout"]


def model_levels(folder, parameters="model_parameters.txt"):
    time, vout = simulate_model(folder, "model_ramp", stimulus.ramp_codes(), parameters)
    first = stimulus.BENCHES[BENCH]["reset_slots"]
    return np.array([value_at(time, vout, stimulus.sample_time(BENCH, first + code)) for code in range(256)])


def model_sfdr(folder, name, cycles, count=128):
    codes = stimulus.sine_codes(count=count, cycles=cycles, warm_up=stimulus.SINE_WARM_UP)
    time, vout = simulate_model(folder, name, codes)
    start = stimulus.update_edge(BENCH, stimulus.BENCHES[BENCH]["reset_slots"] + stimulus.SINE_WARM_UP)
    return sfdr_dbc(time, vout, start, stimulus.BENCHES[BENCH]["period"], periods=count, tone_bin=cycles)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # IBIAS is a parameter that a row may set, and signoff hands a command bench its value in the
    # environment only.
    ibias = os.environ.get("SIGNOFF_IBIAS", "62.75u")

    transistor_levels, parameters = simulate_core(folder, ibias)
    write_model_file(folder / "model_parameters.txt", parameters)

    compile_model(folder, ibias)
    levels = model_levels(folder)
    np.savetxt(folder / "levels.txt", np.column_stack([transistor_levels, levels]), fmt="%.9e",
               header="transistors model", comments="")

    transistor_inl, _ = inl_dnl(transistor_levels)
    inl, dnl = inl_dnl(levels)
    print(f"inl_error_lsb = {np.max(np.abs(inl - transistor_inl)):.4f}")
    print(f"model_inl_lsb = {worst(inl):.4f}")
    print(f"model_dnl_lsb = {worst(dnl):.4f}")
    print(f"transistor_inl_lsb = {worst(transistor_inl):.4f}")
    for figure, cycles in TONES.items():
        print(f"{figure} = {model_sfdr(folder, f'model_sine{cycles}', cycles):.3f}")
    if os.environ.get("MODEL_LONG_RECORD") == "1":
        print(f"sfdr_{LONG_RECORD}_dbc = {model_sfdr(folder, 'model_long', LONG_TONE, LONG_RECORD):.3f}")

    print(f"full_scale_ma = {1e3 * (np.sum(parameters['current'][:15]) + parameters['current'][15:] @ parameters['weight_p']):.4f}")
    figures = pole_figures(parameters)
    print(f"output_pole_ns = {figures['output_pole_ns']:.4f}")
    print(f"own_capacitance_ff = {figures['own_capacitance_ff']:.2f}")
    print(f"own_capacitance_mid_ff = {figures['own_capacitance_mid_ff']:.2f}")
    print(f"ladder_side_error_pct = {100 * parameters['side_error']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
