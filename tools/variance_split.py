#!/usr/bin/env python3
"""Splits the pair charge's spread over the mismatch samples of a pulse run by device group (make variance)."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys

# The kit divides each device's mismatch by sqrt(w l mult) and uses mult for nothing else, so mult=1e12 removes
# an instance's mismatch while every AGAUSS is still drawn in the same order. A group then keeps exactly the draws
# that it had in the full sample.
QUIET = "mult=1e12"
FORMER_POSITIVE = {"nor_p", "norp_1", "norp_2", "drvp_b", "PLS_P"}
FORMER_NEGATIVE = {"nor_n", "norn_1", "norn_2", "drvn_b", "drvn", "PLS_NB"}
GROUPS = ["former, positive NOR3 and driver", "former, negative NOR3 and driver", "former, buffers, bias and line",
          "tx_shaper_p", "tx_shaper_n", "tx_output, PMOS mirror", "tx_output, NMOS mirror", "bench and divider"]


def group_of(subcircuit, terminals, model):
    """The group of one device, from the subcircuit that holds it and the nets on its terminals."""
    if subcircuit == "tx_pulse_former":
        nets = set(terminals)
        if nets & FORMER_POSITIVE:
            return GROUPS[0]
        if nets & FORMER_NEGATIVE:
            return GROUPS[1]
        return GROUPS[2]
    if subcircuit in ("tx_shaper_p", "tx_shaper_n"):
        return subcircuit
    if subcircuit == "tx_output":
        return GROUPS[5] if "pfet" in model else GROUPS[6]
    return GROUPS[7]


def quieted(text, keep):
    """The netlist with mult=1e12 on every kit device whose group is not keep. Returns the text and the counts."""
    lines, subcircuit, counts = [], None, {"kept": 0, "quieted": 0}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        elif words and words[0][0] in "xX":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models:
                index = models[0]
                if group_of(subcircuit, words[1:index], words[index]) == keep:
                    counts["kept"] += 1
                else:
                    counts["quieted"] += 1
                    body, dollar, comment = line.partition("$")
                    line = f"{body.rstrip()} {QUIET} {dollar}{comment}".rstrip()
        lines.append(line)
    return "\n".join(lines) + "\n", counts


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def rerun(sample, group, out):
    """Simulate one sample with only one group's mismatch and measure it. Returns its figures."""
    folder = out / re.sub(r"\W+", "_", group).strip("_") / sample.name
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(sample, folder)
    for name in ("run.sp", "cells.spice"):
        text, _ = quieted((folder / name).read_text(), group)
        (folder / name).write_text(text)
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / "run.log").write_text(spice.stdout + spice.stderr)
    if spice.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited with {spice.returncode}")
    header = (sample / "run.sp").read_text().splitlines()[0]
    match = re.match(r"\* run at \S+, ([\d.]+) V, ([-\d.]+) C", header)
    if not match:
        raise RuntimeError(f"{sample}/run.sp: no corner line")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=match.group(1), SIGNOFF_TEMP=match.group(2))
    post = subprocess.run([sys.executable, "-m", "measure.pulse"], env=environment, capture_output=True, text=True,
                          cwd=pathlib.Path(__file__).resolve().parent.parent)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    found = figures(post.stdout)
    if post.returncode != 0 or "pair_charge_pc" not in found:
        raise RuntimeError(f"{folder}: the pulse measurement failed, see post.log")
    return found


def sigma(values):
    return statistics.pstdev(values) if len(values) > 1 else math.nan


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="the pulse bench's folder of a run with samples")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("-j", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)

    samples = sorted(options.run.glob(f"{options.corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        print(f"error: fewer than two samples of {options.corner} in {options.run}", file=sys.stderr)
        return 1
    full = {}
    for sample in samples:
        found = figures((sample / "post.log").read_text())
        if "pair_charge_pc" not in found:
            print(f"error: {sample}/post.log has no pair_charge_pc", file=sys.stderr)
            return 1
        full[sample.name] = found

    options.out.mkdir(parents=True, exist_ok=True)
    results = {group: {} for group in GROUPS}
    with concurrent.futures.ThreadPoolExecutor(options.j) as pool:
        jobs = {pool.submit(rerun, sample, group, options.out): (group, sample.name) for group in GROUPS for sample in samples}
        for job in concurrent.futures.as_completed(jobs):
            group, name = jobs[job]
            results[group][name] = job.result()

    def spread(rows, name):
        return sigma([rows[sample.name][name] for sample in samples])

    total = spread(full, "pair_charge_pc")
    width_total = sigma([full[s.name]["width_neg_ps"] - full[s.name]["width_pos_ps"] for s in samples])
    print(f"| Group | Pair charge sigma (fC) | Share of variance (%) | Width difference sigma (ps) |")
    print(f"|---|---|---|---|")
    shares = 0.0
    for group in GROUPS:
        rows = results[group]
        part = spread(rows, "pair_charge_pc")
        widths = sigma([rows[s.name]["width_neg_ps"] - rows[s.name]["width_pos_ps"] for s in samples])
        shares += part ** 2
        print(f"| {group} | {1e3 * part:.1f} | {100 * part ** 2 / total ** 2:.0f} | {widths:.1f} |")
    print(f"| every device together | {1e3 * total:.1f} | 100 | {width_total:.1f} |")
    print(f"\n{len(samples)} samples at {options.corner}; the groups' variances add up to {100 * shares / total ** 2:.0f}% of the whole")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
