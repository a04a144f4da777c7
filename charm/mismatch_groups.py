"""Split the VREF mismatch spread by device group, one group's mismatch at a time."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_DEVICES = (
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__pnp_05v5_W3p40L3p40",
)
MODEL_FILES = ("models_fet.spice", "models_resistors.spice", "models_bjt.spice")
MISMATCH_TERM = "mismatch_factor*MC_MM_SWITCH"

# device groups, first match wins: (cell, instance pattern, group)
GROUPS = [
    ("charm_core", r"xm[xy]\d", "core mirror X and Y units"),
    ("charm_core", r"xd[xy]$", "core X and Y degeneration"),
    ("charm_core", r"xmo\d", "core OUT mirror units"),
    ("charm_core", r"xdo$", "core OUT degeneration"),
    ("charm_core", r"xc[xyo]\d", "core X, Y and OUT cascodes"),
    ("charm_core", r"xq", "core pnps"),
    ("charm_core", r"xr1", "core R1"),
    ("charm_core", r"xr[23]", "core R2 and R3"),
    ("charm_core", r".", "core copy, threshold, comparator, cascode bias"),
    ("charm_ea", r"xin", "EA input pair"),
    ("charm_ea", r"xload", "EA loads"),
    ("charm_ea", r"xsink", "EA folding sinks"),
    ("charm_ea", r".", "EA cascodes, tail and biasing"),
    ("charm_out", r"xr", "output string R4"),
    ("charm_out", r".", "output switches and decoder"),
    ("charm_bias", r".", "bias generator"),
    (".", r".", "level shifters and the rest"),
]

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
INSTANCE = re.compile(r"^(x\S*)\s", re.IGNORECASE)


def group_of(cell, instance):
    for cell_pattern, instance_pattern, group in GROUPS:
        if re.match(cell_pattern, cell) and re.match(instance_pattern, instance, re.IGNORECASE):
            return group
    raise ValueError(f"no group for {cell} {instance}")


def parameter(group):
    return "g_" + re.sub(r"\W+", "_", group.lower()).strip("_")


def rewrite_models(source, target):
    """Copy a kit model file, with the mismatch of our four device kinds scaled by an instance parameter."""
    inside = False
    touched = 0
    lines = []
    for line in source.read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1) in KIT_DEVICES
            if inside:
                line += " group_mm=1"
                touched += 1
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside:
            line = line.replace(MISMATCH_TERM, MISMATCH_TERM + "*group_mm")
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return touched


def rewrite_cells(source, target):
    """Tag every kit device instance with its group's switch parameter.

    Devices inside our own unit strings (charm_core_r7, charm_core_rdeg) take the
    switch of the instance that places the string, through the parameter unit_mm.
    """
    text = source.read_text().splitlines()
    cell = None
    groups = {}
    lines = []
    for line in text:
        match = SUBCKT.match(line)
        if match:
            cell = match.group(1)
            if cell.startswith("charm_core_"):
                line += " unit_mm=0"
        elif line.lower().startswith(".ends"):
            cell = None
        else:
            instance = INSTANCE.match(line)
            if instance and cell:
                words = line.split()
                kit = [word for word in words if word in KIT_DEVICES]
                local = [word for word in words[1:] if word.startswith("charm_core_")]
                if cell.startswith("charm_core_") and kit:
                    line += " group_mm={unit_mm}"
                elif kit:
                    group = group_of(cell, instance.group(1))
                    groups.setdefault(group, []).append(f"{cell}.{instance.group(1)}")
                    line += f" group_mm={{{parameter(group)}}}"
                elif local:
                    group = group_of(cell, instance.group(1))
                    groups.setdefault(group, []).append(f"{cell}.{instance.group(1)}")
                    line += f" unit_mm={{{parameter(group)}}}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return groups


def prepare(sample, work):
    """Model copies and tagged cells beside a template deck taken from one signoff sample run."""
    if not (sample / "run.sp").is_file():
        sys.exit(f"mismatch_groups: no run.sp in {sample}")
    deck = (sample / "run.sp").read_text()
    cells = sample / "cells.spice"
    if "MC_MM_SWITCH=1" not in deck or not cells.is_file():
        sys.exit(f"mismatch_groups: {sample} is not a mismatch sample run of signoff sim")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    for name in MODEL_FILES:
        pattern = re.compile(r"^\.include\s+(\S*/" + re.escape(name) + r")\s*$", re.MULTILINE)
        found = pattern.search(deck)
        if not found:
            sys.exit(f"mismatch_groups: {name} is not included by {sample / 'run.sp'}")
        copy = work / name
        if rewrite_models(Path(found.group(1)), copy) == 0:
            sys.exit(f"mismatch_groups: none of our device kinds found in {found.group(1)}")
        deck = deck.replace(found.group(0), f".include {copy}")

    groups = rewrite_cells(cells, work / "cells.spice")
    deck = deck.replace(".include cells.spice", f".include {work / 'cells.spice'}")
    if not re.search(r"^\.option seed=\d+", deck, re.MULTILINE):
        sys.exit(f"mismatch_groups: no seed option in {sample / 'run.sp'}")
    return deck, groups


def run_one(template, spinit, folder, switches, seed, figure):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spinit, folder / ".spiceinit")
    header = "".join(f".param {name}={value}\n" for name, value in switches.items())
    deck = re.sub(r"^\.option seed=\d+", f".option seed={seed}", template, count=1, flags=re.MULTILINE)
    deck = deck.replace("\n.include", "\n" + header + ".include", 1)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values = re.findall(rf"^{figure}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(values) != 1:
        raise RuntimeError(f"ngspice run in {folder} gave no single {figure} (exit {result.returncode})")
    return float(values[0])


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sample", type=Path, help="a sample folder of `signoff sim ... dc --samples N`")
    parser.add_argument("work", type=Path, help="scratch folder for the group runs")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--figure", default="vref_error_pct")
    parser.add_argument("--spinit", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit")
    args = parser.parse_args()
    if not args.spinit.is_file():
        sys.exit(f"mismatch_groups: no ngspice init file {args.spinit}")
    if args.samples < 3:
        sys.exit("mismatch_groups: a spread needs three samples or more")

    template, groups = prepare(args.sample, args.work)
    names = {group: parameter(group) for group in groups}
    cases = {"every group": {name: 1 for name in names.values()}}
    for group, name in names.items():
        cases[group] = {other: int(other == name) for other in names.values()}

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for index, (case, switches) in enumerate(cases.items()):
            for seed in range(1, args.samples + 1):
                folder = args.work / f"case{index:02d}" / f"seed{seed:03d}"
                jobs[(case, seed)] = pool.submit(run_one, template, args.spinit, folder, switches,
                                                 seed, args.figure)
        results = {key: job.result() for key, job in jobs.items()}

    # the full case must give back the signoff sample it was made from
    seed = int(re.search(r"^\.option seed=(\d+)", template, re.MULTILINE).group(1))
    logged = re.findall(rf"^{args.figure}\s*=\s*(\S+)", (args.sample / "run.log").read_text(), re.MULTILINE)
    if len(logged) != 1:
        sys.exit(f"mismatch_groups: no single {args.figure} in {args.sample / 'run.log'}")
    if seed > args.samples or abs(results[("every group", seed)] - float(logged[0])) > 1e-6 * max(1.0, abs(float(logged[0]))):
        sys.exit(f"mismatch_groups: the full case with seed {seed} does not give back {args.figure} = {logged[0]}")

    spread = {case: sigma([results[(case, seed)] for seed in range(1, args.samples + 1)]) for case in cases}
    total = spread["every group"]
    summed = math.sqrt(sum(spread[group] ** 2 for group in groups))

    print(f"| group | instances | sigma of {args.figure} | share of the variance |")
    print("|---|---:|---:|---:|")
    for group in sorted(groups, key=lambda group: -spread[group]):
        print(f"| {group} | {len(groups[group])} | {spread[group]:.3f} | {100 * spread[group] ** 2 / total ** 2:.0f}% |")
    print(f"| every group at once | {sum(len(v) for v in groups.values())} | {total:.3f} | 100% |")
    print()
    print(f"The groups' sigmas add in quadrature to {summed:.3f}, against {total:.3f} with every group at once. "
          f"The full case with seed {seed} gives back the signoff sample's {args.figure} of {float(logged[0]):.6g}.")


if __name__ == "__main__":
    main()
