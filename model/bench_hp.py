"""Command bench of the high-pass model: block runs, the model, and the filter at code 15."""

import copy
import json
import sys
from pathlib import Path

from model import bench, highpass
from model.bench import BenchError, need

PARENTS = ("cells/x_resistor.spice", "cells/gate_line_cap.spice", "cells/gic.spice", "cells/nippy_tune_hp.spice")
# The conveyor block is the low-pass one, loaded as in that filter. Both sections load their
# conveyors alike (the X resistor and its wiring, the gate line), so it stands for these too.
DECKS = ("model_conveyor", "model_hp_passives", "model_hp_filter")

# wire estimates on out and c2 in cells/gic.spice
WIRE_F = 50e-15


def build_params(env, conveyor, passives):
    # Both Z- banks are off in the section, so only Z+ is taken. The R0 banks hang on out whatever
    # the code, so their capacitance at code 15 serves every code.
    first, r_load = bench.conveyor_params(conveyor, ("zp",))
    return {
        "section": "highpass",
        "corner": env["SIGNOFF_CORNER"],
        "source": "extracted conveyor, schematic bias and passives",
        "f_ref_hz": bench.F_REF_HZ,
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "passives": {
            "rs_ohm": bench.SOURCE_OHM,
            "cs_f": need(passives, "cs_f"),
            "r1_ohm": r_load,
            "r3_ohm": r_load,
            "rc_ohm": need(passives, "rc_ohm"),
            "c2_f": need(passives, "c2_f"),
            "cload_f": bench.LOAD_F,
            "r0_unit_ohm": highpass.R0_BANKS * need(passives, "r0_code1_ohm"),
            "rvcm_ohm": bench.VCM_OHM,
            "c_in_f": need(passives, "cs_bottom_f"),
            "c_out_f": WIRE_F + need(passives, "r0_code15_f"),
            "c_c2_f": WIRE_F,
        },
        "conveyor1": first,
        "conveyor2": copy.deepcopy(first),
    }


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    parents = bench.parents_without_includes(folder, PARENTS)
    figures = {name: bench.simulate(name, env, parents)[1] for name in DECKS}

    params = build_params(env, figures["model_conveyor"], figures["model_hp_passives"])
    path = folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    params = highpass.load_params(path)

    bench.print_codes(highpass.predict(params))

    # the agreement at code 15
    filter_figures = figures["model_hp_filter"]
    f0_model, q_model, peaking_model = highpass.cutoff(params, 15)
    error = bench.agreement(f0_model, q_model, filter_figures)
    print(f"model_peaking_code15_db = {peaking_model:.6g}")
    print(f"filter_peaking_code15_db = {need(filter_figures, 'filter_peaking_db'):.6g}")
    print(f"f0_error_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
