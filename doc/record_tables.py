"""Tables of the runs kept outside CI, from their run folders under build/, into doc/tables/.

usage: python3 doc/record_tables.py COMMIT [GROUP ...]

GROUP is low-pass, high-pass or pins, and every group is written when none is named. Each run
folder is build/CONFIG/BENCH_CORNER, as the Makefile's RECORD leaves it, and holds
spec/BENCH/<one folder>/ with run.log (and post.log after a script).
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
TABLES = ROOT / "doc" / "tables"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_rclow", "ss_hot")
CROSSINGS = ("ss_cold_hv", "ff_hot_lv", "ss_hot_rchigh", "ff_cold_rclow", "fs_hot", "sf_hot")
CODES = range(1, 16)
GROUPS = ("low-pass", "high-pass", "pins")
SECTIONS = (("low-pass", "outside_ci"), ("high-pass", "outside_ci_hp"))
SUPPLIES = (162, 171, 180, 189, 198)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def figures(config, bench, corner):
    """Every name = value line that the run printed, each name's values in order."""
    spec = BUILD / config / f"{bench}_{corner}" / "spec" / bench
    folders = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if len(folders) != 1:
        raise ValueError(f"{spec}: expected one run folder, found {len(folders)}")
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folders[0] / name
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    raise ValueError(f"{path}: unreadable figure: {line.strip()}") from None
    if not values:
        raise ValueError(f"{folders[0]}: no figures")
    return values


def need(values, name, where, pick=lambda printed: printed[-1]):
    """The last value printed under a name, or another pick of them (min for a worst margin)."""
    if name not in values:
        raise ValueError(f"{where}: {name} was not printed")
    return pick(values[name])


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def per_corner(config, bench, corners, columns):
    """One row a corner; columns are (name, format)."""
    rows = []
    for corner in corners:
        values = figures(config, bench, corner)
        rows.append([corner] + [format(need(values, name, f"{bench} {corner}"), spec) for name, spec in columns])
    return rows


def per_code(config, bench, corners, pattern, spec):
    """One row a code, one column a corner."""
    values = {corner: figures(config, bench, corner) for corner in corners}
    return [[str(code)] + [format(need(values[corner], pattern.format(code), f"{bench} {corner}"), spec)
                           for corner in corners] for code in CODES]


def tables():
    yield "dc_range", list_table(
        ["Corner", "Gain at vcm", "Range above vcm (mV)", "Range below vcm (mV)"],
        per_corner("outside_ci", "dc_range", CORNERS,
                   [("gain_vcm", ".4f"), ("range_above_mv", ".0f"), ("range_below_mv", ".0f")]))
    yield "offset", list_table(["Code", *CORNERS], per_code("outside_ci", "offset", CORNERS, "offset_code{}_mv", ".1f"))
    yield "psrr", list_table(
        ["Corner", "Code 1, 1 kHz", "Code 1, 100 kHz", "Code 1, worst", "Code 15, 1 kHz", "Code 15, 1 MHz",
         "Code 15, worst"],
        per_corner("outside_ci", "psrr", CORNERS,
                   [(f"psrr_code{code}_{point}_db", ".1f") for code, points in ((1, ("1k", "100k", "worst")),
                                                                              (15, ("1k", "1meg", "worst")))
                    for point in points]))
    yield "wake_code15", list_table(
        ["Corner", "Settled output (V)", "Time to within 2 mV (us)", "Error from 40 us (mV)"],
        per_corner("outside_ci", "wake", CORNERS,
                   [("out_settled_v", ".4f"), ("settle_time_us", ".2f"), ("settle_mv", ".4f")]))
    yield "dda_transfer", list_table(
        ["Corner", "gm at balance (uS)", "Half gm below (mV)", "Half gm above (mV)"],
        per_corner("outside_ci", "dda_transfer", CORNERS,
                   [("gm0_us", ".0f"), ("range_low_mv", ".0f"), ("range_high_mv", ".0f")]))
    yield "code0", list_table(
        ["Corner", "out at 99 us (V)", "c2 at 99 us (V)", "Supply at code 0 (uA)", "Error from 40 us after the sequence (mV)"],
        per_corner("outside_ci", "code0", CORNERS,
                   [("out_code0_v", ".3f"), ("c2_code0_v", ".3f"), ("idd_code0_ua", ".0f"), ("settle_mv", ".4f")]))
    yield "tran_600mv", list_table(
        ["Corner", "THD (dBc)", "Gain (dB)"],
        per_corner("outside_ci", "tran", ("ss_cold", "ss_hot"), [("thd_dbc", ".1f"), ("gain_db", ".2f")]))
    rows = []
    for corner in ("ss_cold", "ss_hot"):
        values = figures("outside_ci", "xcurrent", corner)
        cells = [f"{need(values, f'{kind}_min_ua', corner):.1f} to {need(values, f'{kind}_max_ua', corner):.1f}"
                 for kind in ("tone_n", "tone_p", "tone_x", "dc_n", "dc_p")]
        rows.append([corner, *cells])
    yield "xcurrent", list_table(
        ["Corner", "NMOS unit, 20 kHz (uA)", "PMOS unit, 20 kHz (uA)", "X current, 20 kHz (uA)",
         "NMOS unit, DC (uA)", "PMOS unit, DC (uA)"], rows)
    yield "supply_codes", list_table(["Code", *CORNERS],
                                     per_code("outside_ci", "supply_codes", CORNERS, "idd_code{}_ua", ".0f"))
    rows = []
    for corner in ("tt", "ss_cold", "ss_hot"):
        values = figures("outside_ci", "step", corner)
        for code in (1, 4, 15):
            rows.append([corner, str(code)] + [format(need(values, f"{name}_code{code}_{unit}", corner), ".2f")
                                               for name, unit in (("overshoot", "pct"), ("rise", "us"),
                                                                  ("settle", "us"))])
    yield "step", list_table(["Corner", "Code", "Overshoot (%)", "Rise 10 to 90% (us)", "Settle to 1% (us)"], rows)
    yield "wake_tail", list_table(
        ["Corner", "60 us (mV)", "120 us (mV)", "300 us (mV)", "1 ms (mV)", "3 ms (mV)"],
        per_corner("outside_ci", "wake_tail", ("ss_cold", "ss_hot"),
                   [(f"error_{time}_mv", ".3f") for time in ("60us", "120us", "300us", "1ms", "3ms")]))
    values = figures("outside_ci", "response", "tt")
    yield "response", list_table(
        ["Code", "f0 (kHz)", "Gain at 10 f0 (dB)"],
        [[str(code), f"{need(values, f'f0_code{code}_khz', 'response'):.1f}",
          f"{need(values, f'stopband_code{code}_db', 'response'):.1f}"] for code in CODES])
    rows = []
    for corner in CORNERS:
        values = figures("bias_lines", "bias_lines", corner)
        for supply in SUPPLIES:
            row = [corner, f"{supply / 100:.2f}"]
            row += [format(need(values, f"{name}_{supply}", corner), ".3f")
                    for name in ("vbtail", "gp", "vbcn", "vbcp", "ref_drain", "tail_drain")]
            tail = need(values, f"tail_ua_{supply}", corner)
            ibias = need(values, f"ibias_ua_{supply}", corner)
            row += [f"{ibias:.2f}", f"{tail:.2f}", f"{tail / ibias:.3f}"]
            rows.append(row)
    yield "bias_lines", list_table(
        ["Corner", "vdd (V)", "vbtail", "gp", "vbcn", "vbcp", "Reference drain", "Tail drain", "ibias (uA)",
         "Tail (uA)", "Tail / ibias"], rows)
    yield "histogram", list_table(
        ["Corner", "Z+ unit sigma (%)", "Z- unit sigma (%)", "Draws", "No mismatch (%)", "Mean (%)", "Sigma (%)",
         "99.9th percentile (%)", "Worst (%)", "Within 5% (%)", "Within 2% (%)"],
        [histogram_row(corner) for corner in ("ss_cold", "ss_cold_rclow")])
    yield "crossings", list_table(
        ["Corner", "f0 code 1 (kHz)", "Code ratio (%)", "Peaking (dB)", "Phase margin (deg)", "THD (dBc)",
         "Gain (dB)", "Wake error (mV)", "Half-Gm range (mV)"], crossing_rows())
    yield "bias_startup", list_table(
        ["Corner", "vbtail (us)", "gp (us)", "vbcn (us)", "vbcp (us)", "hold released (us)", "Tail at 60 us (uA)"],
        per_corner("bias_lines", "bias_lines", CORNERS,
                   [("vbtail_settle_us", ".2f"), ("gp_settle_us", ".2f"), ("vbcn_settle_us", ".2f"),
                    ("vbcp_settle_us", ".2f"), ("hold_release_us", ".2f"), ("tail_end_ua", ".2f")]))


HISTOGRAM_LINES = {
    "unit": re.compile(r"^(zp|zn) unit gain (\S+), unit sigma (\S+)%, common sigma (\S+)%$"),
    "draws": re.compile(r"^corner (\S+): (\d+) draws, nominal ratio error (\S+)%$"),
    "spread": re.compile(r"^ratio error mean (\S+)%, sigma (\S+)%, 99.9th percentile (\S+)%, worst (\S+)%$"),
    "share": re.compile(r"^within 5%: (\S+), within 2%: (\S+)$"),
}


def histogram_row(corner):
    path = BUILD / "outside_ci" / f"histogram_{corner}.log"
    found = {}
    for line in path.read_text().splitlines():
        for key, pattern in HISTOGRAM_LINES.items():
            match = pattern.match(line.strip())
            if match:
                found.setdefault(key, []).append(match.groups())
    if sorted(found) != sorted(HISTOGRAM_LINES) or len(found["unit"]) != 2:
        raise ValueError(f"{path}: not the histogram's summary")
    unit = {bank: sigma for bank, _, sigma, _ in found["unit"]}
    _, draws, nominal = found["draws"][0]
    mean, sigma, percentile, worst = found["spread"][0]
    within5, within2 = found["share"][0]
    return [corner, unit["zp"], unit["zn"], draws, nominal, mean, sigma, percentile, worst,
            f"{100 * float(within5):.2f}", f"{100 * float(within2):.1f}"]


def crossing_rows():
    rows = []
    for corner in CROSSINGS:
        ac = figures("crossings", "ac", corner)
        xloop = figures("crossings", "xloop", corner)
        tran = figures("crossings", "tran", corner)
        wake = figures("crossings", "wake", corner)
        dda = figures("crossings", "dda_transfer", corner)
        rows.append([corner, f"{need(ac, 'f0_code1_khz', corner):.1f}", f"{need(ac, 'ratio_error_pct', corner):.2f}",
                     f"{need(ac, 'peaking_db', corner):.3f}", f"{need(xloop, 'pm_deg', corner, min):.1f}",
                     f"{need(tran, 'thd_dbc', corner):.1f}", f"{need(tran, 'gain_db', corner):.2f}",
                     f"{need(wake, 'settle_mv', corner):.3f}",
                     f"{need(dda, 'range_low_mv', corner):.0f} to +{need(dda, 'range_high_mv', corner):.0f}"])
    return rows


def hp_tables():
    yield "crossings_hp", list_table(
        ["Corner", "f0 code 1 (kHz)", "Code ratio (%)", "Peaking (dB)", "Phase margin (deg)", "THD (dBc)",
         "Gain (dB)", "Wake error (mV)"], hp_crossing_rows())
    yield "hp_feedthrough", list_table(
        ["Corner", "Code 1, 100 kHz", "Code 1, 500 kHz", "Code 1, 2 MHz", "Code 15, 100 kHz", "Code 15, 500 kHz",
         "Code 15, 2 MHz"],
        per_corner("outside_ci_hp", "feedthrough", CORNERS,
                   [(f"feedthrough_code{code}_{point}_db", ".1f") for code in (1, 15)
                    for point in ("100k", "500k", "2meg")]))
    yield "hp_offset", list_table(["Code", *CORNERS],
                                  per_code("outside_ci_hp", "offset", CORNERS, "offset_code{}_mv", ".1f"))
    yield "hp_tran_600mv", list_table(
        ["Corner", "THD (dBc)", "Gain (dB)"],
        per_corner("outside_ci_hp", "tran", ("ss_cold", "ss_hot"), [("thd_dbc", ".1f"), ("gain_db", ".2f")]))
    values = figures("outside_ci_hp", "response", "tt")
    yield "hp_response", list_table(
        ["Code", "f0 (kHz)", "Gain at f0 / 10 (dB)"],
        [[str(code), f"{need(values, f'f0_code{code}_khz', 'response'):.1f}",
          f"{need(values, f'stopband_code{code}_db', 'response'):.1f}"] for code in CODES])


def hp_crossing_rows():
    rows = []
    for corner in CROSSINGS:
        ac = figures("crossings_hp", "ac", corner)
        xloop = figures("crossings_hp", "xloop", corner)
        tran = figures("crossings_hp", "tran", corner)
        wake = figures("crossings_hp", "wake", corner)
        rows.append([corner, f"{need(ac, 'f0_code1_khz', corner):.1f}", f"{need(ac, 'ratio_error_pct', corner):.2f}",
                     f"{need(ac, 'peaking_db', corner):.3f}", f"{need(xloop, 'pm_deg', corner, min):.1f}",
                     f"{need(tran, 'thd_dbc', corner):.1f}", f"{need(tran, 'gain_db', corner):.2f}",
                     f"{need(wake, 'settle_mv', corner):.3f}"])
    return rows


# the code inverters that code0 drives in each section, by the names that its pins deck prints
INVERTERS = {
    "low-pass": {"R0": ["code0_r0_threshold_v"],
                 "conveyor": ["code0_conveyor1_threshold_v", "code0_conveyor2_threshold_v",
                              "code0_conveyor2_zn_threshold_v"]},
    "high-pass": {"R0": ["code0_r0a_threshold_v", "code0_r0b_threshold_v"],
                  "conveyor": ["code0_conveyor1_threshold_v", "code0_conveyor2_threshold_v"]},
}


def spread(values, where, names):
    """One threshold, or the range of several inverters' to the millivolt where they differ."""
    found = [need(values, name, where) for name in names]
    low, high = format(min(found), ".3f"), format(max(found), ".3f")
    return low if low == high else f"{low} to {high}"


def pins_rows(columns):
    """One row a section and corner; each column takes the section, its figures and where they came from."""
    rows = []
    for section, config in SECTIONS:
        for corner in CORNERS:
            values = figures(config, "pins", corner)
            rows.append([section, corner] + [column(section, values, f"{config} pins {corner}") for column in columns])
    return rows


def printed(name, spec):
    return lambda section, values, where: unsigned_zero(format(need(values, name, where), spec))


def unsigned_zero(text):
    """A figure that rounds to zero, such as the high-pass in pin's 1e-11 uA, without a minus sign."""
    return text.lstrip("-") if float(text) == 0 else text


def threshold(kind):
    return lambda section, values, where: spread(values, where, INVERTERS[section][kind])


def pins_tables():
    yield "pins_currents", list_table(
        ["Section", "Corner", "vcm, DC into the pin (uA)", "vcm, 1.5 MHz (uA peak)", "in, DC into the pin (uA)"],
        pins_rows([printed("vcm_dc_ua", ".2f"), printed("vcm_ac_ua", ".1f"), printed("in_dc_ua", ".2f")]))
    yield "pins_ibias", list_table(
        ["Section", "Corner", "ibias pin (V)", "vdd less ibias pin (V)", "ibias (uA)"],
        pins_rows([printed("ibias_v", ".3f"), printed("ibias_headroom_v", ".3f"), printed("ibias_ua", ".2f")]))
    yield "pins_zout", list_table(
        ["Section", "Corner", "Code 1, 1 kHz (ohm)", "Code 1, 100 kHz (ohm)", "Code 1, 10 MHz (ohm)",
         "Code 15, 1 kHz (ohm)", "Code 15, 1.5 MHz (ohm)", "Code 15, 10 MHz (ohm)"],
        pins_rows([printed(f"zout_code{code}_{point}_ohm", ".0f") for code in (1, 15)
                   for point in ("1k", "cutoff", "10meg")]))
    yield "pins_thresholds", list_table(
        ["Section", "Corner", "code0, R0 banks (V)", "code0, conveyors (V)", "pd (V)"],
        pins_rows([threshold("R0"), threshold("conveyor"), printed("pd_threshold_v", ".3f")]))


def generated_by(commit):
    """The first line of each generated table: generator, make target, source and commit."""
    return f".. Generated by doc/record_tables.py (make record-tables) from the runs at commit {commit}; do not edit."


def main(argv):
    if len(argv) < 2 or not set(argv[2:]) <= set(GROUPS):
        raise SystemExit(__doc__)
    makers = {"low-pass": tables, "high-pass": hp_tables, "pins": pins_tables}
    TABLES.mkdir(exist_ok=True)
    try:
        made = {}
        for group in argv[2:] or GROUPS:
            made.update(makers[group]())
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, text in made.items():
        (TABLES / f"{name}.rst").write_text(f"{generated_by(argv[1])}\n\n{text}")


if __name__ == "__main__":
    main(sys.argv)
