"""Figure tables from signoff run folders"""

import argparse
import fnmatch
import re
import sys
from pathlib import Path

# A figure line as the benches print it, "name = number", with any text after
# the number (ngspice's measure adds "at=" and the like).
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$")
LOGS = ("run.log", "post.log", "command.log")


class TableError(RuntimeError):
    pass


def read_figures(folder):
    """The last value printed under each name in one run folder, in the order first printed."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise TableError(f"{folder} holds no run.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise TableError(f"{folder} printed no figure")
    return figures


def bench_table(bench_folder, corners, omit=()):
    """Rows of figure name and one value per corner; a missing value is None."""
    columns = []
    missing = []
    for corner in corners:
        try:
            columns.append(read_figures(bench_folder / corner))
        except TableError as error:
            missing.append(str(error))
            columns.append({})
    names = []
    for column in columns:
        for name in column:
            if name not in names and not any(fnmatch.fnmatchcase(name, pattern) for pattern in omit):
                names.append(name)
    rows = [(name, [column.get(name) for column in columns]) for name in names]
    return rows, missing


def format_value(value):
    return "none" if value is None else f"{value:.4g}"


def simple_table(header, rows):
    """An RST simple table."""
    cells = [header] + [[name] + [format_value(value) for value in values] for name, values in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hunpeak.table")
    parser.add_argument("folders", nargs="+", help="a bench's run folder, holding one folder per corner")
    parser.add_argument("--corners", required=True, help="corner names, comma-separated, in column order")
    parser.add_argument("--omit", action="append", default=[], help="leave out figures matching this pattern")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]

    failed = []
    tables = []
    for folder in map(Path, args.folders):
        rows, missing = bench_table(folder, corners, args.omit)
        print(f"table: {folder.name}, {len(rows)} figures at {len(corners) - len(missing)} of {len(corners)} corners",
              file=sys.stderr)
        failed += missing
        if rows:
            tables.append(simple_table([folder.name] + corners, rows))
    print("\n\n".join(tables))
    for reason in failed:
        print(f"error: {reason}", file=sys.stderr)
    return 1 if failed or not tables else 0


if __name__ == "__main__":
    sys.exit(main())
