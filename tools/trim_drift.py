"""Residual offset of ota1 at 0 C and 70 C with the trim code fused at 27 C, read from ota1_offset run folders."""

import argparse
import re
import sys
from pathlib import Path

FUSED_AT = 27.0
SAMPLE = re.compile(r"(?m)^\* transistors, (\S+) sample (\d+): code trim4=([01]) magnitude=(\d+),")
VISIT = re.compile(r"(?m)^\* (\w+): trim4 ([01]) magnitude (\d+), offset ([-+]?\d+\.\d+) mV")
TEMP = re.compile(r"(?m)^\.temp +(\S+)\s*$")
NEEDED = ("untrimmed", "chosen", "full_positive", "full_negative")


class RecordError(Exception):
    pass


def signed_code(trim4, magnitude):
    return -magnitude if trim4 else magnitude


def read_run(folder):
    """One sample's figures from its command.log and the temperature from its header.spice."""
    folder = Path(folder)
    try:
        log = (folder / "command.log").read_text()
        header = (folder / "header.spice").read_text()
    except OSError as error:
        raise RecordError(f"{folder}: {error.strerror}: {error.filename}") from None
    sample = SAMPLE.search(log)
    temp = TEMP.search(header)
    if not sample:
        raise RecordError(f"{folder}: no sample line in command.log; the run failed or is not ota1_offset's")
    if not temp:
        raise RecordError(f"{folder}: no .temp in header.spice")
    visits = {}
    for label, trim4, magnitude, offset in VISIT.findall(log):
        visits[label] = (int(trim4), int(magnitude), float(offset))
    missing = [label for label in NEEDED if label not in visits]
    if missing:
        raise RecordError(f"{folder}: command.log reports no {', '.join(missing)} visit")
    code = (int(sample[3]), int(sample[4]))
    if visits["chosen"][:2] != code:
        raise RecordError(f"{folder}: the chosen visit {visits['chosen'][:2]} is not the code {code} on the sample line")
    step = (visits["full_positive"][2] - visits["full_negative"][2]) / 30
    return {"corner": sample[1], "sample": int(sample[2]), "temp": float(temp[1]), "code": code,
            "untrimmed": visits["untrimmed"][2], "residual": visits["chosen"][2], "step": step,
            "fused": visits.get("fused"), "folder": folder, "log": log}


def read_runs(top):
    folders = sorted(path.parent for path in Path(top).glob("spec/ota1_offset/*/command.log"))
    if not folders:
        raise RecordError(f"{top}: no ota1_offset run folders under spec/ota1_offset")
    return [read_run(folder) for folder in folders]


def pick(runs, samples):
    """The sample with the largest untrimmed offset, of exactly samples runs at one corner and 27 C."""
    if len(runs) != samples:
        raise RecordError(f"{len(runs)} samples have figures, not {samples}, so the worst may be missing")
    if {run["sample"] for run in runs} != set(range(1, samples + 1)):
        raise RecordError(f"the samples are {sorted(run['sample'] for run in runs)}, not 1 to {samples}")
    if any(run["temp"] != FUSED_AT for run in runs) or len({run["corner"] for run in runs}) != 1:
        raise RecordError(f"the code must be chosen at one corner at {FUSED_AT:g} C")
    return max(sorted(runs, key=lambda run: run["sample"]), key=lambda run: abs(run["untrimmed"]))


def report(worst, ends):
    """Lines of the record: the fused code held on the worst sample at every temperature that was run."""
    code = signed_code(*worst["code"])
    rows = [run for run in ends if run["sample"] == worst["sample"]]
    temps = sorted(run["temp"] for run in rows)
    if len(temps) != len(set(temps)) or not {0.0, 70.0} <= set(temps):
        raise RecordError(f"sample {worst['sample']} was run at {temps} C, not once each at 0 and 70 C")
    for run in rows:
        if run["fused"] is None:
            raise RecordError(f"sample {worst['sample']} at {run['temp']:g} C reports no fused visit")
        if run["fused"][:2] != worst["code"]:
            raise RecordError(f"sample {worst['sample']} at {run['temp']:g} C held {run['fused'][:2]}, not {worst['code']}")
    lines = [f"* trim drift, {worst['corner']} sample {worst['sample']}: code fused at {FUSED_AT:g} C "
             f"trim4={worst['code'][0]} magnitude={worst['code'][1]} (fused_code {code:+d})",
             "* temp C | untrimmed mV | step mV | offset at fused code mV | code chosen there | residual there mV"]
    table = [(FUSED_AT, worst["untrimmed"], worst["step"], worst["residual"], code, worst["residual"])]
    table += [(run["temp"], run["untrimmed"], run["step"], run["fused"][2], signed_code(*run["code"]), run["residual"])
              for run in rows]
    for temp, untrimmed, step, fused, chosen, there in sorted(table):
        lines.append(f"* {temp:6g} | {untrimmed:+.4f} | {step:.4f} | {fused:+.4f} | {chosen:+d} | {there:+.4f}")
    for run in sorted(rows, key=lambda run: run["temp"]):
        lines.append(f"fused_residual_{run['temp']:g}c_mv = {abs(run['fused'][2]):.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    choose = commands.add_parser("pick", help="print the worst sample, its signed code, and how many samples to run")
    choose.add_argument("folder")
    choose.add_argument("--samples", type=int, default=20)
    summary = commands.add_parser("report", help="print the fused code's residual at each temperature")
    summary.add_argument("chosen")
    summary.add_argument("ends")
    summary.add_argument("--samples", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        chosen = read_runs(args.folder if args.command == "pick" else args.chosen)
        worst = pick(chosen, args.samples)
        if args.command == "pick":
            print(f"sample {worst['sample']} fused_code {signed_code(*worst['code'])} samples {max(2, worst['sample'])} "
                  f"untrimmed_mv {worst['untrimmed']:+.4f}")
        else:
            ends = read_runs(args.ends)
            print(f"* untrimmed offset and chosen code of every sample at {worst['corner']}, {FUSED_AT:g} C:")
            for run in sorted(chosen, key=lambda run: run["sample"]):
                print(f"*   sample {run['sample']}: {run['untrimmed']:+.4f} mV, code {signed_code(*run['code']):+d}, "
                      f"residual {run['residual']:+.4f} mV")
            print("\n".join(report(worst, ends)))
            for run in [worst] + sorted((run for run in ends if run["sample"] == worst["sample"]), key=lambda run: run["temp"]):
                print(f"* {run['folder']}/command.log, {run['temp']:g} C:")
                print(run["log"].rstrip("\n"))
    except RecordError as error:
        print(f"trim_drift: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
