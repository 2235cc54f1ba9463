"""Device-level study of the delay line's sizes: a chain of stages with an ideal control at both window ends."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from eisbufferlib.sizing import delay_line
from eisbufferlib.sizing.ssf import SizingError, load_corners

HERE = Path(__file__).resolve().parent

# The skewed processes at the temperature and supply of the two corners that bound the tuning
SKEWED = {
    "sf_hot_high": ("sf", 1.98, 125), "fs_hot_high": ("fs", 1.98, 125),
    "sf_cold_low": ("sf", 1.62, -40), "fs_cold_low": ("fs", 1.62, -40),
}


def devices(name, device, drain, gate, source, body):
    model = f"sky130_fd_pr__{device.kind}"
    return [f"X{name}{finger} {drain} {gate} {source} {body} {model} w={device.w:g} l={device.l:g}"
            for finger in range(1, device.fingers + 1)]


def stage_text(sizes):
    lines = [".subckt study_stage a y vctrl vbp vdd vss"]
    lines += devices("sp", sizes.starve_p, "sp", "vbp", "vdd", "vdd")
    lines += devices("ip", sizes.inverter_p, "y", "a", "sp", "vdd")
    lines += devices("in", sizes.inverter_n, "y", "a", "sn", "vss")
    lines += devices("sn", sizes.starve_n, "sn", "vctrl", "vss", "vss")
    lines += [".ends", "", ".subckt study_bias vdd vctrl vbp vss"]
    # The replica's first finger keeps its name, so the deck can read its saturation voltage
    lines += devices("mr", sizes.replica_n, "vbp", "vctrl", "vss", "vss")
    lines[-sizes.replica_n.fingers] = lines[-sizes.replica_n.fingers].replace("Xmr1 ", "Xmr ", 1)
    lines += devices("dp", sizes.diode_p, "vbp", "vbp", "vdd", "vdd")
    lines += [".ends", ""]
    return "\n".join(lines)


def library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def simulate(folder, sizes, section, temp, vdd, below, seed=None, half="40n"):
    folder.mkdir(parents=True, exist_ok=True)
    init = "set ngbehavior=hsa\nset ng_nomodcheck\n" + (f"set rndseed={seed}\n" if seed else "")
    (folder / ".spiceinit").write_text(init)
    (folder / "stage.spice").write_text(stage_text(sizes))
    (folder / "corner.spice").write_text(f".lib {library()} {section}\n.temp {temp:g}\n"
                                         f".param vdd={vdd:g} below={below:g} half={half}\n")
    (folder / "chain.sp").write_text((HERE / "chain.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "chain.log").write_text(result.stdout + result.stderr)
    found = {}
    for name, values in re.findall(r"^(\w+) = ([-+0-9.eE ]+)$", result.stdout, re.MULTILINE):
        found[name] = [float(value) for value in values.split()]
    missing = [name for name in ("replica", "margin", "total", "rising", "falling", "swing") if name not in found]
    if result.returncode or missing:
        raise SizingError(f"{folder}: ngspice failed or printed no {', '.join(missing)}")
    return figures(found, vdd)


def figures(found, vdd):
    rising, falling = found["rising"], found["falling"]
    # On the input's rising edge the odd stages pull down and the even ones pull up
    fall = [rising[k] if k % 2 == 0 else falling[k] for k in range(8)]
    rise = [falling[k] if k % 2 == 0 else rising[k] for k in range(8)]
    mean = sum(rising) / len(rising)
    low, high = found["swing"]
    return {
        "current": abs(found["replica"][0]), "margin": found["margin"][0], "vsg": found["vsg"][0],
        "total": found["total"][0], "spread": max(abs(d - mean) for d in rising) / mean,
        "fall": sum(fall) / 8, "rise": sum(rise) / 8, "stages": rising,
        "rail": max(low, vdd - high),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=Path, default=delay_line.SIZES_PATH)
    parser.add_argument("--work", type=Path, default=Path("build/delay_line_study"))
    parser.add_argument("--corner", action="append", help="corner or skewed crossing (default: all)")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt instead of the corners")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    sizes = delay_line.load_sizes(args.sizes)
    points = {name: (c.process, c.vdd, c.temp) for name, c in load_corners(delay_line.SIGNOFF_PATH).items()}
    points.update(SKEWED)

    runs = []
    if args.samples:
        process, vdd, temp = points["tt"]
        runs = [(f"tt_seed{seed}", f"{process}_mm", temp, vdd, below, seed)
                for seed in range(1, args.samples + 1) for below in delay_line.WINDOW]
    else:
        runs = [(name, points[name][0], points[name][2], points[name][1], below, None)
                for name in (args.corner or points) for below in delay_line.WINDOW]

    def one(run):
        name, section, temp, vdd, below, seed = run
        return run, simulate(args.work / f"{name}_{below:g}", sizes, section, temp, vdd, below, seed)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = {(run[0], run[4]): result for run, result in pool.map(one, runs)}

    fast_end, slow_end = delay_line.WINDOW
    print(f"{'point':<14} {'I_fast':>7} {'I_slow':>7} {'r':>5} {'fast':>6} {'slow':>6} {'ratio':>5} {'share':>5} "
          f"{'margin':>6} {'rf_fast':>7} {'rf_slow':>7} {'spr_f':>5} {'spr_s':>5} {'rail':>5}")
    print(f"{'':<14} {'uA':>7} {'uA':>7} {'':>5} {'ns':>6} {'ns':>6} {'':>5} {'%':>5} {'mV':>6} "
          f"{'':>7} {'':>7} {'%':>5} {'%':>5} {'mV':>5}")
    for name in dict.fromkeys(run[0] for run in runs):
        fast, slow = results[(name, fast_end)], results[(name, slow_end)]
        r = fast["current"] / slow["current"]
        ratio = slow["total"] / fast["total"]
        print(f"{name:<14} {fast['current'] * 1e6:7.2f} {slow['current'] * 1e6:7.2f} {r:5.3f} "
              f"{fast['total'] * 1e9:6.3f} {slow['total'] * 1e9:6.3f} {ratio:5.3f} {100 * (ratio - 1) / (r - 1):5.1f} "
              f"{fast['margin'] * 1e3:6.0f} {fast['rise'] / fast['fall']:7.3f} {slow['rise'] / slow['fall']:7.3f} "
              f"{100 * fast['spread']:5.1f} {100 * slow['spread']:5.1f} "
              f"{1e3 * max(fast['rail'], slow['rail']):5.1f}")
    if args.samples:
        for end in delay_line.WINDOW:
            spreads = [results[(run[0], end)]["spread"] for run in runs if run[4] == end]
            print(f"{end:g} V below VDD: worst stage spread {100 * max(spreads):.1f} % over {len(spreads)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
