import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ABSENT = re.compile(r"^\s*([A-Za-z_]\w*) absent\b")
LOGS = ("run.log", "post.log", "command.log")


def read_figures(folder):
    """Every 'name = number' line of a run's deck, post and command logs, each name with all its
    values in order, and the names that a deck printed as absent ('rise_db absent: ...')."""
    figures, absent = {}, set()
    for log in LOGS:
        path = Path(folder) / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
                continue
            match = ABSENT.match(line)
            if match:
                absent.add(match.group(1))
    return figures, absent


def runs(build, bench):
    """Run folders of one bench in a signoff sim output folder, by name (corner and --at values)."""
    folder = Path(build) / "spec" / bench
    if not folder.is_dir():
        return {}
    return {run.name: run for run in sorted(folder.iterdir()) if run.is_dir()}


def corner_order(name, corners):
    """Sort key that keeps the given corner order; the longest corner name that starts the run's
    name wins, so ss_cold_high is not read as ss_cold."""
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        return (len(corners), name)
    return (corners.index(max(matches, key=len)), name)


def table(build, columns, corners=()):
    """Rows of (run, cells) for columns given as BENCH.FIGURE, over every run that any bench holds."""
    benches = {column.split(".", 1)[0] for column in columns}
    found = {bench: runs(build, bench) for bench in benches}
    names = sorted({name for folders in found.values() for name in folders},
                   key=lambda name: corner_order(name, list(corners)))
    rows = []
    for name in names:
        cells = []
        for column in columns:
            bench, figure = column.split(".", 1)
            if name not in found[bench]:
                cells.append("not run")
                continue
            figures, absent = read_figures(found[bench][name])
            if figure in figures:
                cells.append(" / ".join(f"{value:.4g}" for value in figures[figure]))
            else:
                cells.append("absent" if figure in absent else "-")
        rows.append((name, cells))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sculpin.figures",
        description="Table of printed figures over the runs of a signoff sim output folder, one row a run.",
        epilog="'-' is a figure that the run did not print, 'absent' one that the deck printed as absent.")
    parser.add_argument("build", help="signoff sim --out folder")
    parser.add_argument("columns", nargs="+", metavar="BENCH.FIGURE")
    parser.add_argument("--corners", default="", help="corner order, with commas between them")
    args = parser.parse_args(argv)

    bad = [column for column in args.columns if "." not in column]
    if bad:
        parser.error(f"columns must be BENCH.FIGURE: {' '.join(bad)}")
    rows = table(args.build, args.columns, [corner for corner in args.corners.split(",") if corner])
    if not rows:
        benches = sorted({column.split(".", 1)[0] for column in args.columns})
        print(f"sculpin.figures: {args.build} holds no run of {' '.join(benches)}", file=sys.stderr)
        return 1
    width = max(len("run"), *(len(name) for name, _ in rows))
    widths = [max(len(column), 8) for column in args.columns]
    print(f"{'run':{width}s}  " + "  ".join(f"{column:>{size}s}" for column, size in zip(args.columns, widths)))
    for name, cells in rows:
        print(f"{name:{width}s}  " + "  ".join(f"{cell:>{size}s}" for cell, size in zip(cells, widths)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
