import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CASES = Path("tests/cases/trim_logic.toml")
ENGINE = Path("rtl/trim_engine.sv")
MODEL = Path("model/boostmod.sv")
RESET_BENCH = Path("tb/trim_reset.sv")
TRIM_BENCH = Path("tb/trim_bench.sv")
PARALLEL = 2
CASE_MINUTES = 10

RESULT = re.compile(r"^result case=(?P<case>\S+) offset_mv=(?P<offset>\S+) step_mv=(?P<step>\S+) "
                    r"ideal=(?P<ideal>\d/\d+) fused=(?P<fused>\d/\d+) residual_mv=(?P<residual>\S+) "
                    r"limit_mv=(?P<limit>\S+) clocks=(?P<clocks>\d+) count_error=(?P<count_error>\S+) "
                    r"noise_bound=(?P<noise_bound>\S+) verdict=(?P<verdict>PASS|FAIL) "
                    r"reason=(?P<reason>\S+)$", re.M)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class BenchError(Exception):
    pass


def load_cases(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    model = table.get("model")
    cases = table.get("case")
    if not isinstance(model, dict) or not model or not isinstance(cases, list) or not cases:
        raise BenchError(f"{path} needs a [model] table and at least one [[case]]")
    for name, value in model.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BenchError(f"{path}: model parameter {name} is not a number")
    names = set()
    for case in cases:
        if set(case) != {"name", "ota1_offset_mv", "seed"}:
            raise BenchError(f"{path}: a case needs exactly name, ota1_offset_mv and seed: {case}")
        add_name(path, case, names)
        if not isinstance(case["ota1_offset_mv"], (int, float)) or not isinstance(case["seed"], int):
            raise BenchError(f"{path}: case {case['name']} has a bad offset or seed")
    return model, cases


def add_name(path, case, names):
    if not re.fullmatch(r"\w+", str(case["name"])) or case["name"] in names:
        raise BenchError(f"{path}: case name {case['name']!r} is not a unique word")
    names.add(case["name"])


def plusargs(model, case):
    values = dict(model, ota1_offset_v=case["ota1_offset_mv"] * 1e-3)
    return [f"+{name}={float(value)!r}" for name, value in values.items()] + [
        f"+seed={case['seed']}", f"+case={case['name']}"]


def parse_result(output, name):
    results = [match.groupdict() for match in RESULT.finditer(output)]
    if len(results) != 1 or results[0]["case"] != name:
        raise BenchError(f"case {name}: expected one result line for it, found {len(results)}")
    result = results[0]
    for key in ("offset", "step", "residual", "limit", "count_error", "noise_bound"):
        try:
            result[key] = float(result[key])
        except ValueError:
            raise BenchError(f"case {name}: {key} is not a number: {result[key]}") from None
    result["clocks"] = int(result["clocks"])
    return result


def largest_count_error(results):
    return max(results, key=lambda result: result["count_error"])


def parse_reset(output, bench="trim_reset"):
    counts = UNKNOWN.findall(output)
    if len(counts) != 1:
        raise BenchError(f"the reset test printed {len(counts)} unknown_outputs lines")
    count = int(counts[0])
    lines = re.findall(rf"(?m)^{bench}: unknown (after reset|later in the run): (\S+)$", output)
    names = sorted({name for _, name in lines})
    if len(names) != count:
        raise BenchError(f"the reset test counts {count} unknown outputs but names {len(names)}")
    return count, lines


def run(command, log, minutes):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command[:2])} had not finished after {minutes} minutes") from None
    output = done.stdout + done.stderr
    Path(log).write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)|\berror:", output):
        raise BenchError(f"{' '.join(command[:2])} failed (exit code {done.returncode}); see {log}")
    return output


def compile_bench(sources, image, log):
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], log, 2)


def reset_test(sources, folder, bench):
    image = folder / f"{bench}.vvp"
    compile_bench(sources, image, folder / "reset_build.log")
    return parse_reset(run(["vvp", "-n", str(image)], folder / "reset.log", 5), bench)


def run_cases(image, cases, arguments, parse, folder):
    def one(case):
        log = folder / f"case_{case['name']}.log"
        return parse(run(["vvp", "-n", str(image), *arguments(case)], log, CASE_MINUTES), case["name"])

    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(one, cases))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model, cases = load_cases(CASES)

        # RESET TEST
        unknown, unknown_names = reset_test([ENGINE, RESET_BENCH], folder, "trim_reset")

        # SEARCH CASES
        bench_image = folder / "trim_bench.vvp"
        compile_bench([MODEL, ENGINE, TRIM_BENCH], bench_image, folder / "bench_build.log")
        results = run_cases(bench_image, cases, lambda case: plusargs(model, case), parse_result, folder)
    except BenchError as error:
        print(f"trim_logic: error: {error}", file=sys.stderr)
        return 1

    print("* model, typical parameters of tests/cases/trim_logic.toml; codes as trim[4]/magnitude")
    print(f"* {'case':<24} {'offset mV':>10} {'ideal':>6} {'fused':>6} {'residual mV':>12} {'limit mV':>9}  verdict")
    for result in results:
        print(f"* {result['case']:<24} {result['offset']:>10.4f} {result['ideal']:>6} {result['fused']:>6} "
              f"{result['residual']:>12.4f} {result['limit']:>9.4f}  {result['verdict']}"
              + ("" if result["reason"] == "none" else f" ({result['reason']})"))
    worst = largest_count_error(results)
    print(f"* largest count error within two steps of the zero: {worst['count_error']:.2f} counts in "
          f"{worst['case']}, against the bound of {worst['noise_bound']:.2f} counts in the limit")
    failed = [result for result in results if result["verdict"] == "FAIL"]
    for result in failed:
        print(f"* failed: {result['case']} ({result['reason']})")
    for when, name in unknown_names:
        print(f"* unknown output {when}: {name}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
