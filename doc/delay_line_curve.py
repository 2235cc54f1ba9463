"""Run the delay line's tuning curve at tt and at its extreme corners, and plot it.

    python doc/delay_line_curve.py [--jobs 4] [--no-run] [--png doc/delay_line_curve.png] [--commit REV]

The runs are `signoff sim signoff/delay_line_curve.toml curve`, on the extracted line, stage and
follower. Each run's log holds 'below_vdd = V' and 'delay = S' for seven points of the window."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/delay_line_curve.toml"
CORNERS = ("tt", "ss_cold", "ff_cold", "ff_hot_high")
RUNS = ROOT / "build" / "signoff" / "delay_line_curve.sim.curve" / "spec" / "curve"
POINTS = 7
LINE = re.compile(r"^(below_vdd|delay) = (\S+)\s*$")


class CurveError(Exception):
    pass


def read_log(text, where="log"):
    """The (below_vdd, delay) pairs of one run, in the order printed. A run must print seven pairs,
    each value a positive number, the window points rising from 0.4 to 0.7 V."""
    below, delays = [], []
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CurveError(f"{where}: cannot read {line.strip()!r}") from None
        (below if match.group(1) == "below_vdd" else delays).append(value)
    if len(below) != POINTS or len(delays) != POINTS:
        raise CurveError(f"{where}: {len(below)} window points and {len(delays)} delays, {POINTS} of each wanted")
    if any(value <= 0 for value in delays):
        raise CurveError(f"{where}: a delay that is not positive")
    if below != sorted(below) or abs(below[0] - 0.4) > 1e-6 or abs(below[-1] - 0.7) > 1e-6:
        raise CurveError(f"{where}: window points {below} do not run from 0.4 to 0.7 V")
    return list(zip(below, delays))


def run_log(corner):
    path = RUNS / f"{corner}_tap_load_10f" / "run.log"
    if not path.is_file():
        raise CurveError(f"{path.relative_to(ROOT)} is not there (run without --no-run)")
    return read_log(path.read_text(), str(path.relative_to(ROOT)))


def head_commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = result.stdout.strip()
    return commit if result.returncode == 0 and commit else None


def plot(curves, png, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for corner, points in curves.items():
        axes.plot([below for below, _ in points], [delay * 1e9 for _, delay in points], marker="o", label=corner)
    axes.set_xlabel("VDD - vctrl (V)")
    axes.set_ylabel("delay from in to t8 (ns)")
    axes.set_title(f"eis_delay_line after extraction, driven by eis_ssf ({commit})")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Run and plot the delay line's tuning curve.")
    parser.add_argument("--jobs", type=int, default=4, help="processes for signoff sim")
    parser.add_argument("--no-run", action="store_true", help="plot the logs of an earlier run")
    parser.add_argument("--png", type=Path, default=ROOT / "build" / "doc" / "delay_line_curve.png")
    parser.add_argument("--commit", metavar="REV", help="commit named on the plot (default: the checkout's HEAD)")
    args = parser.parse_args(argv[1:])

    commit = args.commit or head_commit()
    if not commit:
        sys.exit("git gives no commit, name one with --commit REV")
    if not args.no_run:
        command = ["signoff", "sim", CONFIG, "curve", "--corner", ",".join(CORNERS), "--samples", "0",
                   "-j", str(args.jobs)]
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            sys.exit("signoff sim failed")
    try:
        curves = {corner: run_log(corner) for corner in CORNERS}
    except CurveError as error:
        sys.exit(str(error))
    for corner, points in curves.items():
        print(corner, " ".join(f"{below:.2f}:{delay * 1e9:.3f}" for below, delay in points))
    plot(curves, args.png, commit)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
