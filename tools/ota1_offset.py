"""Input offset of ota1 with mismatch, and the trim search that the trim engine makes, at the operating point."""

import os
import re
import sys
from pathlib import Path

import macro_netlist
import netlist
import spicerun

PERIOD = 500e-9
# 20 clocks bring the output common mode to its settled level: samples 1 to 6 at ss_cold and ff_hot gave the same
# residual, untrimmed offset and range to the printed digit as with 30, for 29 % less CPU.
SETTLE_CLOCKS = 20
KEEP = ["xclock", "xboost_g1", "xboost_g2", "xballast_g1", "xballast_g2", "xbias", "xcmref", "xota1"]
HELD = ["cmc1", "g1", "g2"]
# Sparse rather than KLU. With the drawn drivers, KLU's kept pivot order needed about 40 Newton iterations a time
# point in this circuit (any capacitor from bottom to g of a driver was enough), and a sample took ten minutes.
SETTLE_OPTIONS = "method=gear reltol=2e-3 abstol=1e-10 vntol=1e-5"
SERVO_GAIN = {"settle": 0.1, "measure": 30, "range": 1}

CIRCUIT = """vdecision d 0 0
vdecision_bar db 0 {{vdd}}

* OTA1 WITH ITS BIAS AND CMFB
{body}

* NEXT-STAGE LOAD
cload_p y1p 0 2.8p
cload_n y1n 0 2.8p

* The comparator is left out, so the harness load on dout needs a DC path.
rdout dout 0 1g

* OFFSET SERVO, BENCH ONLY
* The servo sets (inp - inn) of ota1 to -gain * (outp - outn). With a gain of 30 and A0 above 60 dB the
* reading is within 0.01 % of minus the offset, and the operating point still converges.
* The two range visits run at a gain of 1 (within 0.1 %), because at 30 the operating point at code -15
* failed every gmin and source step and fell back to a transient op that settled on a false state.
vservo_cm servo_cm 0 0.3
eservo servo_d 0 y1p y1n {servo}
eservo_p servo_p servo_cm servo_d 0 0.5
eservo_n servo_n servo_cm servo_d 0 -0.5"""

# The CMFB node starts near its settled level; .ic forces it only in the initial operating point.
INITIAL = ".ic v(cmc1)=0.5"

def set_code(vdd, sign, magnitude):
    """Control lines that drive the trim pins; sign and magnitude are control-language words."""
    bits = [f"floor({magnitude}/8)", f"(floor({magnitude}/4) - 2*floor({magnitude}/8))",
            f"(floor({magnitude}/2) - 2*floor({magnitude}/4))", f"({magnitude} - 2*floor({magnitude}/2))"]
    lines = [f"alter @vtrim4[dc] = {vdd} * {sign}"]
    lines += [f"alter @vtrim{3 - index}[dc] = {vdd} * {bit}" for index, bit in enumerate(bits)]
    return lines


def visit(vdd, sign, magnitude, label):
    """Set a code, solve the operating point, and report the offset and output common mode."""
    return set_code(vdd, sign, magnitude) + [
        "op", "let offset = -v(servo_d) * 1000", "let cm = (v(y1p) + v(y1n)) / 2",
        f'echo "visit {label} sign {sign} magnitude {magnitude} offset_mv $&offset cm_v $&cm"']


def fused_code(text):
    """(trim4, magnitude) of a signed code from SIGNOFF_FUSED_CODE, where a negative code sets trim[4]; None if unset."""
    if text is None or not text.strip():
        return None
    try:
        value = float(text)
    except ValueError:
        raise netlist.NetlistError(f"fused_code {text!r} is not a number") from None
    if value != round(value) or abs(value) > 15:
        raise netlist.NetlistError(f"fused_code {text!r} is not a whole code from -15 to +15")
    return int(value < 0), abs(round(value))


def search(vdd, fused=None):
    """Sign at code 0, magnitude bits from the MSB, then the neighbouring code; as the trim engine does it."""
    lines = [*visit(vdd, 0, 0, "untrimmed"), "set offset0 = \"$&offset\"", "set sign = 0", "if offset > 0",
             "  set sign = 1", "end", "set magnitude = 0"]
    for bit in (8, 4, 2, 1):
        lines += [f"let trial = $magnitude + {bit}", "set trial = \"$&trial\"", *visit(vdd, "$sign", "$trial", f"bit{bit}"),
                  "let product = offset * $offset0", "if product > 0", "  set magnitude = $trial", "end"]
    lines += [*visit(vdd, "$sign", "$magnitude", "kept"), "set kept = \"$&offset\"", "let next = $magnitude + 1",
              "set next = \"$&next\"", "set chosen = $magnitude", "if $magnitude < 15",
              *("  " + line for line in visit(vdd, "$sign", "$next", "neighbour")),
              "  if abs(offset) < abs($kept)", "    set chosen = $next", "  end", "end",
              *visit(vdd, "$sign", "$chosen", "chosen")]
    if fused is not None:
        lines += visit(vdd, *fused, "fused")
    lines += [f"alter eservo gain = {-SERVO_GAIN['range']}",
              *visit(vdd, 0, 15, "full_positive"), *visit(vdd, 1, 15, "full_negative")]
    return "\n".join(lines)


VISIT = re.compile(r"(?m)^visit (\w+) sign (\S+) magnitude (\S+) offset_mv (\S+) cm_v (\S+)")


def figures(output):
    if "Transient op started" in output:
        raise netlist.NetlistError("an operating point of the search did not converge, and ngspice fell back to a transient op")
    visits = [(label, float(sign), float(magnitude), float(offset), float(cm)) for label, sign, magnitude, offset, cm in VISIT.findall(output)]
    by_label = {label: (sign, magnitude, offset) for label, sign, magnitude, offset, _ in visits}
    for needed in ("untrimmed", "kept", "chosen", "full_positive", "full_negative"):
        if needed not in by_label:
            raise netlist.NetlistError(f"the search never reported the {needed} code")
    off_cm = [f"{label} at {cm:.4f} V" for label, _, _, _, cm in visits if abs(cm - 0.6) > 0.010]
    if off_cm:
        raise netlist.NetlistError("output common mode more than 10 mV from 0.60 V: " + ", ".join(off_cm))
    untrimmed = by_label["untrimmed"][2]
    sign, magnitude, residual = by_label["chosen"]
    span = min(abs(by_label["full_positive"][2] - untrimmed), abs(by_label["full_negative"][2] - untrimmed))
    return visits, (round(sign), round(magnitude)), abs(residual), abs(untrimmed), span


def fused_offset(visits, fused):
    """Signed offset at the fused code, which the search visited under the label fused."""
    found = [(sign, magnitude, offset) for label, sign, magnitude, offset, _ in visits if label == "fused"]
    if len(found) != 1:
        raise netlist.NetlistError(f"the search reported the fused code {len(found)} times, not once")
    sign, magnitude, offset = found[0]
    if (round(sign), round(magnitude)) != fused:
        raise netlist.NetlistError(f"the search visited trim4 {sign:.0f} magnitude {magnitude:.0f} for the fused code {fused}")
    return offset


def main():
    try:
        folder = Path(spicerun.environment("SIGNOFF_DIR"))
        vdd = float(spicerun.environment("SIGNOFF_VDD"))
        fused = fused_code(os.environ.get("SIGNOFF_FUSED_CODE"))
        rename = {"xota1": {0: "servo_p", 1: "servo_n"}}
        stop = SETTLE_CLOCKS * PERIOD
        body = macro_netlist.body(keep=KEEP, rename=rename)
        circuit = CIRCUIT.format(body=body, servo=-SERVO_GAIN["settle"])
        settled = macro_netlist.settle(folder, "ota1 offset", circuit, HELD, INITIAL, stop, PERIOD, SETTLE_OPTIONS)
        circuit = CIRCUIT.format(body=body, servo=-SERVO_GAIN["measure"])
        deck = folder / "offset.sp"
        deck.write_text(macro_netlist.linear_deck("ota1 offset and trim search", circuit, HELD,
                                                  settled, search(vdd, fused)))
        output, cpu = spicerun.run(deck, folder / "offset.log")
        report = macro_netlist.held_report(output, HELD, settled.levels)
        visits, code, residual, untrimmed, span = figures(output)
        held_offset = None if fused is None else fused_offset(visits, fused)
    except (spicerun.SpiceError, netlist.NetlistError, KeyError, ValueError) as error:
        print(f"ota1_offset: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for label, sign, magnitude, offset, cm in visits:
        print(f"* {label}: trim4 {sign:.0f} magnitude {magnitude:.0f}, offset {offset:+.4f} mV, output common mode {cm:.4f} V")
    print(f"* transistors, {os.environ.get('SIGNOFF_CORNER', '?')} sample {os.environ.get('SIGNOFF_SEED', '')}: "
          f"code trim4={code[0]} magnitude={code[1]}, ngspice CPU {settled.cpu:.1f} s settling and {cpu:.1f} s for the search")
    print(f"residual_mv = {residual:.4f}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"range_mv = {span:.4f}")
    if held_offset is not None:
        print(f"fused_offset_mv = {held_offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
