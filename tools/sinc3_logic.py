import os
import re
import sys
import tomllib
from pathlib import Path

import trim_logic
from trim_logic import BenchError

CASES = Path("tests/cases/sinc3_logic.toml")
DECIMATOR = Path("rtl/sinc3.sv")
RESET_BENCH = Path("tb/sinc3_reset.sv")
BENCH = Path("tb/sinc3_bench.sv")
RATIOS = (64, 128, 256, 512)
REQUIRED = {"name", "ratio", "words", "vin_fs", "seed"}
OPTIONAL = {"amplitude_fs", "tone_hz", "second_ratio", "second_words"}

NUMBER = r"-?\d+(?:\.\d+)?"
RESULT = re.compile(rf"^result case=(?P<case>\S+) ratio=(?P<ratio>\d+) second_ratio=(?P<second_ratio>\d+) "
                    rf"words=(?P<words>\d+) strobes=(?P<strobes>\d+) failures=(?P<failures>\d+) "
                    rf"mean_error_pct=(?P<mean_error>{NUMBER}|none) bound_pct=(?P<bound>{NUMBER}|none) "
                    rf"verdict=(?P<verdict>PASS|FAIL)$", re.M)
FAILURE = re.compile(r"^sinc3_bench: case \S+ edge .*$", re.M)


def load_cases(path):
    try:
        cases = tomllib.loads(Path(path).read_text()).get("case")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not isinstance(cases, list) or not cases:
        raise BenchError(f"{path} needs at least one [[case]]")
    names = set()
    for case in cases:
        keys = set(case)
        if not REQUIRED <= keys or not keys <= REQUIRED | OPTIONAL:
            raise BenchError(f"{path}: a case needs {', '.join(sorted(REQUIRED))} and may have "
                             f"{', '.join(sorted(OPTIONAL))}: {case}")
        trim_logic.add_name(path, case, names)
        for key in ("vin_fs", "amplitude_fs", "tone_hz"):
            value = case.get(key, 0.0)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise BenchError(f"{path}: case {case['name']} has a {key} that is not a number")
        if case["ratio"] not in RATIOS or case.get("second_ratio", case["ratio"]) not in RATIOS:
            raise BenchError(f"{path}: case {case['name']} has a ratio other than {', '.join(map(str, RATIOS))}")
        if ("second_ratio" in case) != ("second_words" in case) or case.get("second_ratio") == case["ratio"]:
            raise BenchError(f"{path}: case {case['name']} needs second_ratio and second_words together, "
                             "with a new ratio")
        for key in ("words", "second_words"):
            value = case.get(key, 1)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise BenchError(f"{path}: case {case['name']} has a {key} that is not a positive count")
        if not isinstance(case["seed"], int):
            raise BenchError(f"{path}: case {case['name']} has a seed that is not an integer")
        if ("amplitude_fs" in case) != ("tone_hz" in case):
            raise BenchError(f"{path}: case {case['name']} needs amplitude_fs and tone_hz together")
        if abs(case["vin_fs"]) + abs(case.get("amplitude_fs", 0.0)) > 0.9:
            raise BenchError(f"{path}: case {case['name']} goes beyond the stable input range of 0.9 FS")
    return cases


def plusargs(model, case):
    arguments = trim_logic.plusargs(model, {"name": case["name"], "ota1_offset_mv": 0.0, "seed": case["seed"]})
    return arguments + [f"+ratio={case['ratio']}", f"+words={case['words']}",
                        f"+second_ratio={case.get('second_ratio', 0)}", f"+second_words={case.get('second_words', 0)}",
                        f"+vin_fs={float(case['vin_fs'])!r}", f"+amplitude_fs={float(case.get('amplitude_fs', 0.0))!r}",
                        f"+tone_hz={float(case.get('tone_hz', 0.0))!r}"]


def parse_result(output, name):
    results = [match.groupdict() for match in RESULT.finditer(output)]
    if len(results) != 1 or results[0]["case"] != name:
        raise BenchError(f"case {name}: expected one result line for it, found {len(results)}")
    result = results[0]
    for key in ("ratio", "second_ratio", "words", "strobes", "failures"):
        result[key] = int(result[key])
    for key in ("mean_error", "bound"):
        result[key] = None if result[key] == "none" else float(result[key])
    if (result["mean_error"] is None) != (result["bound"] is None):
        raise BenchError(f"case {name}: a mean error without its bound, or a bound without its mean error")
    if (result["verdict"] == "PASS") != (result["failures"] == 0):
        raise BenchError(f"case {name}: verdict {result['verdict']} with {result['failures']} failures")
    if result["failures"] == 0 and result["strobes"] != result["words"]:
        raise BenchError(f"case {name}: {result['strobes']} strobes for {result['words']} words and no failure")
    result["lines"] = FAILURE.findall(output)
    return result


def largest_mean_error(results):
    dc = [result for result in results if result["mean_error"] is not None]
    if not dc:
        raise BenchError("no case has a DC input")
    return max(dc, key=lambda result: abs(result["mean_error"]) / result["bound"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sinc3_logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model, _ = trim_logic.load_cases(trim_logic.CASES)
        cases = load_cases(CASES)

        # RESET TEST
        unknown, unknown_names = trim_logic.reset_test([DECIMATOR, RESET_BENCH], folder, "sinc3_reset")

        # DECIMATION CASES
        image = folder / "sinc3_bench.vvp"
        trim_logic.compile_bench([trim_logic.MODEL, DECIMATOR, BENCH], image, folder / "bench_build.log")
        results = trim_logic.run_cases(image, cases, lambda case: plusargs(model, case), parse_result, folder)
        worst = largest_mean_error(results)
    except BenchError as error:
        print(f"sinc3_logic: error: {error}", file=sys.stderr)
        return 1

    print("* model, typical parameters of tests/cases/trim_logic.toml with no offset; mean error of the settled words "
          "at a DC input, in % FS")
    print(f"* {'case':<18} {'R':>4} {'then':>5} {'words':>6} {'strobes':>8} {'failures':>9} {'mean error':>11} "
          f"{'bound':>9}  verdict")
    for result in results:
        then = str(result["second_ratio"]) if result["second_ratio"] else "-"
        mean = "-" if result["mean_error"] is None else f"{result['mean_error']:.5f}"
        bound = "-" if result["bound"] is None else f"{result['bound']:.5f}"
        print(f"* {result['case']:<18} {result['ratio']:>4} {then:>5} {result['words']:>6} {result['strobes']:>8} "
              f"{result['failures']:>9} {mean:>11} {bound:>9}  {result['verdict']}")
    print(f"* largest mean error against its bound: {worst['mean_error']:.5f} % FS in {worst['case']}, "
          f"bound {worst['bound']:.5f} % FS")
    for result in results:
        for line in result["lines"]:
            print(f"* {line}")
    for when, name in unknown_names:
        print(f"* unknown output {when}: {name}")
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
