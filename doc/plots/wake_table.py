"""reStructuredText tables of the runs of make wake-char, for doc/outside_ci.rst."""

import sys

from wake_plot import CODES, CORNERS, SIDES, MissingRun, read_all


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def worst(figures, pattern):
    code = max(CODES, key=lambda code: figures[pattern.format(code)])
    return figures[pattern.format(code)], code


def code_span(first, last):
    return str(first) if first == last else f"{first} to {last}"


def failures(figures):
    """Codes whose output never settled or never parked within the run, in runs of equal misses."""
    spans = []
    for code in CODES:
        flags = {
            "2 mV": figures[f"wake_code{code}_2mv_settled"],
            "0.1%": figures[f"wake_code{code}_tenth_pct_settled"],
            "park": figures[f"park_code{code}_parked"],
        }
        missed = ", ".join(name for name, flag in flags.items() if flag != 1)
        if not missed:
            continue
        if spans and spans[-1][1] == code - 1 and spans[-1][2] == missed:
            spans[-1][1] = code
        else:
            spans.append([code, code, missed])
    return "; ".join(f"{code_span(first, last)} ({missed})" for first, last, missed in spans) or "none"


def time_text(figures, flag, code, value):
    if figures[flag.format(code)] != 1:
        return f"> {value:.0f}"
    return f"{value:.2f} ({code})"


def summary(runs):
    header = [
        "Corner",
        "Input",
        "To 2 mV (us, code)",
        "To 0.1% (us, code)",
        "Error from 40 us (mV, code)",
        "To park (us, code)",
        "Failed codes",
    ]
    rows = []
    for corner in CORNERS:
        for side, level in SIDES.items():
            figures = runs[corner, side]
            value, code = worst(figures, "wake_code{}_2mv_us")
            to_2mv = time_text(figures, "wake_code{}_2mv_settled", code, value)
            value, code = worst(figures, "wake_code{}_tenth_pct_us")
            to_tenth = time_text(figures, "wake_code{}_tenth_pct_settled", code, value)
            value, code = worst(figures, "wake_code{}_at40_mv")
            at40 = f"{value:.4f} ({code})"
            value, code = worst(figures, "park_code{}_us")
            park = time_text(figures, "park_code{}_parked", code, value)
            rows.append([corner, level, to_2mv, to_tenth, at40, park, failures(figures)])
    return list_table(header, rows)


def per_code(runs, pattern, flag, digits):
    header = ["Code"] + [f"{corner} {level}" for corner in CORNERS for level in SIDES.values()]
    rows = []
    for code in CODES:
        row = [str(code)]
        for corner in CORNERS:
            for side in SIDES:
                figures = runs[corner, side]
                value = figures[pattern.format(code)]
                if flag and figures[flag.format(code)] != 1:
                    row.append(f"> {value:.0f}")
                else:
                    row.append(f"{value:.{digits}f}")
        rows.append(row)
    return list_table(header, rows)


def main():
    try:
        runs = read_all()
    except MissingRun as error:
        print(f"wake_table: {error}", file=sys.stderr)
        return 1

    print(summary(runs))
    tables = [
        ("Time to within 2 mV after pd falls (us)", "wake_code{}_2mv_us", "wake_code{}_2mv_settled", 2),
        ("Largest error from 40 us after pd falls (mV)", "wake_code{}_at40_mv", None, 4),
    ]
    for title, pattern, flag, digits in tables:
        print(f"{title}:\n")
        print(per_code(runs, pattern, flag, digits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
