#!/usr/bin/env python3
"""Trim at 27 C, 1.3 V and 50 uA, then hold the code over temperature, supply and load."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from settled import node_voltages, off_flags  # noqa: E402
from spice_run import NUMBER, ROOT, SimulationError, bench_text, includes, segment_file, simulate, simulate_finer, simulate_segments  # noqa: E402

TARGET = 0.900
MID_CODE = 16
TEMPERATURES = (0, 27, 70)
POINTS = 4

# power-up at the trim conditions (1.3 V, 50 uA, the load's reference is iload/9.5): the
# supply reaches 1.3 V at 20 us, and the run holds it to 125 us so that a start-up up to the
# 100 us limit is measured; its last 5 us give vreg's final value
TRIM_SUPPLY, TRIM_LOAD = 1.3, 50e-6 / 9.5
SUPPLY_RAMP = 20e-6
POWER_UP = 125e-6
SETTLED_WINDOW = (120e-6, 125e-6)
REGULATED = 0.01
# hold conditions, 12 us each: 1.2 V at no load and at 100 uA, then 1.45 V at 100 uA and at
# no load, each reached over 2 us and read over its last 4 us
CONDITIONS = ((1.2, 0.0), (1.2, 10.5e-6), (1.45, 10.5e-6), (1.45, 0.0))
CONDITION, EDGE, READ = 12e-6, 2e-6, 4e-6
# the mid code's run branches off at the end of the power-up: it starts from the node
# voltages there with the code at 16, holds the trim conditions for 12 us, then the conditions
BRANCH = 1 + POINTS
# pins that the code sets, left out of a restart's held nodes
CODE_NODES = re.compile(r"t[0-4]s?|codev")

HOLD_STEP = "500n"
# a stalled segment runs again alone at a second coarse step, which moves every time point,
# then under the trapezoidal rule, then fine
RERUNS = (("second", "at 400n"), ("trap", "under the trapezoidal rule"), ("fine", "at 100n"))
RERUN_STEPS = {"second": "400n", "trap": HOLD_STEP, "fine": "100n"}
# eight a hold; four ran out
RERUN_LIMIT = 8
# the model bench's hold: a stall runs again at 400 ns, then at 50 ns
HOLD_STOP, SECOND_STEP, FINE_STEP = "108u", "400n", "50n"
# default trtol beside xspice bridges
XTRTOL = "set xtrtol=7"


def corner_header(text, temperature, vdd):
    """The tool's header with this run's temperature and supply in place of the corner's."""
    lines = [line for line in text.splitlines() if not re.match(r"(?i)\s*\.temp\b|\s*\.param\s+vdd\s*=", line)]
    if not any(re.match(r"(?i)\s*\.lib\b|\s*\.include\b", line) for line in lines):
        raise SimulationError("the header loads no device models")
    return "\n".join(lines + [f".temp {temperature:g}", f".param vdd={vdd:g}"]) + "\n"


def values(text, name):
    """Every number printed as 'name = number'; a line of that name without a number is an error."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
        if match:
            if not re.fullmatch(NUMBER, match[1]):
                raise SimulationError(f"{name} is not a number: {line.strip()}")
            found.append(float(match[1]))
    return found


def worst_error_mv(volts, target=TARGET):
    if not volts:
        raise SimulationError("no output voltage to judge")
    return 1000 * max(abs(v - target) for v in volts)


def code_from_pins(levels, threshold):
    """The trim code from the five pin voltages, bit 0 first."""
    if len(levels) != 5:
        raise SimulationError(f"expected five trim pins, got {len(levels)}")
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def trim_deck(header, netlist, logic):
    body = bench_text("trim_run.spice").replace("$ROOT/build/cosim/tokar_trim.vvp", logic)
    if logic not in body:
        raise SimulationError("the trim run names no co-simulated logic")
    pins = "\n".join(f"meas tran trim_pin_v find v(t{bit}) at=158u" for bit in range(5))
    control = (f".option klu\n.save v(vreg) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)\n.control\n{XTRTOL}\n"
               f"tran 250n 160u uic\n{pins}\nmeas tran trim_done_v find v(done) at=158u\n"
               "meas tran trim_vreg avg v(vreg) from=150u to=158u\n.endc")
    return f"* drift trim\n{header}{includes(netlist)}.param iload=50u\n{body}\n{control}\n.end\n"


def same_state(trim_vreg, check, tolerance=1e-3):
    """The hold's dc output at the trim conditions must be the trim run's (same mismatch draw, same state)."""
    if len(check) != 1:
        raise SimulationError(f"the hold printed {len(check)} outputs at the trim conditions")
    if abs(check[0] - trim_vreg) > tolerance:
        raise SimulationError(f"the hold gives {check[0]:.5f} V at the trim conditions, the trim run {trim_vreg:.5f} V")


def hold_circuit(header, netlist):
    """The hold's circuit: the trim run's regulator and load, in the same order, without its sources."""
    return f"{header}{includes(netlist)}.param iload=0\n{bench_text('hookup.spice')}\nrsup vdd0 vdd 20\nvclk clk 0 0\n"


def hold_segments(code):
    """(end, supply, load reference, code) of each segment of a hold run: the power-up and the
    conditions on the trimmed code, then the mid code's branch from the power-up's end."""
    levels = [(TRIM_SUPPLY, TRIM_LOAD, code)] + [(supply, load, code) for supply, load in CONDITIONS]
    levels += [(TRIM_SUPPLY, TRIM_LOAD, MID_CODE)] + [(supply, load, MID_CODE) for supply, load in CONDITIONS]
    ends = [POWER_UP + index * CONDITION for index in range(BRANCH)]
    ends += [POWER_UP + index * CONDITION for index in range(1, BRANCH + 1)]
    return [(round(end, 12), *level) for end, level in zip(ends, levels)]


def branch(segments, index):
    """The segments in time order up to the end of the branch that holds segment index, the
    mid code's led by the power-up as it would run on that code."""
    if index < BRANCH:
        return segments[:BRANCH]
    return [(*segments[0][:3], MID_CODE)] + segments[BRANCH:]


def hold_windows(segments):
    """The read windows of the trimmed and of the mid code: the last 4 us of each condition."""
    reads = [(round(end - READ, 12), end) for end, *_ in segments]
    return reads[1:BRANCH], reads[BRANCH + 1:]


def waveforms(levels):
    """PWL corners of the supply and the load reference along segments in time order."""
    supply = [(0.0, 0.05), (SUPPLY_RAMP, levels[0][1])]
    load = [(0.0, levels[0][2])]
    for (start, *before), (_, *after) in zip(levels, levels[1:]):
        for points, index in ((supply, 0), (load, 1)):
            if after[index] != before[index]:
                points += [(start, float(before[index])), (round(start + EDGE, 12), float(after[index]))]
    return supply, load


def shifted(points, offset):
    """PWL corners from offset on, in the time of a piece that starts there."""
    value = points[-1][1]
    for (t0, y0), (t1, y1) in zip(points, points[1:]):
        if t0 <= offset < t1:
            value = y0 + (y1 - y0) * (offset - t0) / (t1 - t0)
            break
    return [(0.0, value)] + [(t - offset, y) for t, y in points if t - offset > 1e-12]


def pwl(name, nodes, points):
    return f"{name} {nodes} pwl(" + " ".join(f"{t:.12g} {y:.12g}" for t, y in points) + ")"


def hold_piece(circuit_text, segments, first, last, start, way, piece):
    """The deck of segments first to last of a hold run, from zero or from the node voltages at
    its start; it stops at each segment's end to print the time and write the node voltages."""
    offset = start[0] if start else 0.0
    ends = [segment[0] - offset for segment in segments]
    supply, load = (shifted(points, offset) for points in waveforms(branch(segments, first)))
    initial, flags, uic = "", [], " uic"
    if start:
        # wrnodev writes no device-internal node, so a restart solves an operating point with
        # every node held at its voltage (no uic), with each bipolar that is off flagged off
        # as in the settled small-signal runs, since from Vcrit such a transistor heats to nan
        voltages = node_voltages(Path(start[1]).read_text())
        initial = "".join(f".ic v({node})={volts:.10g}\n" for node, volts in voltages
                          if "#" not in node and not CODE_NODES.fullmatch(node))
        flags, uic = off_flags(circuit_text, voltages).splitlines(), ""
    method = "trap" if way == "trap" else "gear"
    # KLU refuses .ic on some node of this circuit (no diagonal entry), so restarts use Sparse,
    # named, since the header asks for KLU
    solver = " sparse" if start else " klu"

    control = [".save v(vreg)", ".control", "set wr_singlescale", *flags]
    if first < last:
        control.append(f"stop when time gt {ends[first] - 10e-9:.12g}")
    control.append(f"tran {RERUN_STEPS[way] if way else HOLD_STEP} {ends[last]:.12g}{uic}")
    for index in range(first, last + 1):
        if index > first:
            control += ["delete all"] + ([f"stop when time gt {ends[index] - 10e-9:.12g}"] if index < last else []) + ["resume"]
        # a stalled transient leaves the control block running, so it ends here
        control += ["let segment_end = time[length(time)-1]", f"if segment_end lt {ends[index] - 20e-9:.12g}", "quit", "end",
                    "print segment_end", f"wrdata {piece}.dat v(vreg)", f"wrnodev {segment_file(piece, index)}"]
    control.append(".endc")
    return (f"* drift hold\n{circuit_text}{pwl('vsup', 'vdd0 0', supply)}\n{pwl('vils', 'ilset 0', load)}\n"
            f"vcode codev 0 {segments[first][3]}\n.option reltol=1e-4 method={method}{solver}\n{initial}"
            + "\n".join(control) + "\n.end\n")


def waveform(pieces, folder, wanted):
    """vreg over the wanted segments in order, each from the piece that finished it."""
    spans, data = {}, {}
    for piece, offset, first, done in pieces:
        for index, end in enumerate(done, start=first):
            spans[index] = (piece, offset, done[index - first - 1] if index > first else offset, end)
    times, volts = [], []
    for index in wanted:
        if index not in spans:
            raise SimulationError(f"segment {index} of the hold did not finish")
        piece, offset, begin, end = spans[index]
        if piece not in data:
            path = folder / f"{piece}.dat"
            if not path.is_file():
                raise SimulationError(f"{piece} wrote no waveform")
            data[piece] = []
            for line in path.read_text().splitlines():
                words = line.split()
                if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
                    raise SimulationError(f"{piece}.dat: unread line {line.strip()}")
                data[piece].append((float(words[0]), float(words[1])))
        for time, volt in data[piece]:
            time += offset
            if begin - 1e-12 <= time <= end + 1e-12 and (not times or time > times[-1]):
                times.append(time)
                volts.append(volt)
    return times, volts


def average(times, volts, first, last, tolerance=25e-9):
    """vreg's mean over a window, linear between points; the waveform must cover the window."""
    if not times or times[0] > first + tolerance or times[-1] < last - tolerance:
        raise SimulationError(f"no waveform over {first:.6g} to {last:.6g} s")
    first, last = max(first, times[0]), min(last, times[-1])
    area = 0.0
    for t0, v0, t1, v1 in zip(times, volts, times[1:], volts[1:]):
        left, right = max(t0, first), min(t1, last)
        if right > left:
            slope = (v1 - v0) / (t1 - t0)
            area += (right - left) * (v0 + slope * ((left + right) / 2 - t0))
    return area / (last - first)


def start_up_us(times, volts):
    """From the supply reaching its final value to vreg within 1 % of its own final value;
    a dead output or one still outside the band in the settled window is an error."""
    final = average(times, volts, *SETTLED_WINDOW)
    if abs(final - TARGET) > 0.06:
        raise SimulationError(f"vreg settles at {final:.4f} V, outside 0.900 V +-60 mV")
    band = REGULATED * final
    outside = [index for index, (time, volt) in enumerate(zip(times, volts))
               if time <= SETTLED_WINDOW[1] and abs(volt - final) > band]
    if not outside:
        raise SimulationError("the waveform holds no power-up")
    last = outside[-1]
    if times[last] >= SETTLED_WINDOW[0] or last + 1 == len(times):
        raise SimulationError(f"vreg is not within 1 % of its final value by {SETTLED_WINDOW[0] * 1e6:g} us")
    (t0, v0), (t1, v1) = (times[last], volts[last]), (times[last + 1], volts[last + 1])
    edge = final + (band if v0 > final else -band)
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
    return max(0.0, (crossing - SUPPLY_RAMP) * 1e6)


def hold_codes(circuit_text, code, folder, stem, run=simulate):
    """One power-up at the deck's temperature, then both codes from it; returns vreg over the
    power-up and vreg in the trimmed and in the mid code's read windows."""
    segments = hold_segments(code)
    trimmed_reads, untrimmed_reads = hold_windows(segments)
    # a part trimmed to the mid code has run the mid code's conditions already
    count = BRANCH if code == MID_CODE else len(segments)

    def make(first, last, start, way, piece):
        return hold_piece(circuit_text, segments, first, last, start, way, piece)

    pieces = simulate_segments(make, [segment[0] for segment in segments[:count]], folder, stem, RERUNS, RERUN_LIMIT,
                               origins={BRANCH: 0}, run=run)
    times, volts = waveform(pieces, folder, range(BRANCH))
    trimmed = [average(times, volts, *window) for window in trimmed_reads]
    if code == MID_CODE:
        return (times, volts), trimmed, trimmed
    mid_times, mid_volts = waveform(pieces, folder, range(BRANCH, len(segments)))
    return (times, volts), trimmed, [average(mid_times, mid_volts, *window) for window in untrimmed_reads]


def circuit(header, netlist, code):
    """The hold's circuit: the trim run's regulator and load, in the same order, on a fixed code."""
    hookup = bench_text("hookup.spice")
    return (f"{header}{includes(netlist)}.param iload=0 code={code}\n{hookup}\n"
            f"rsup vdd0 vdd 20\nvclk clk 0 0\nvcode codev 0 {code}\n")


# the model bench's hold, one code a transient from power-up: the trim conditions (1.3 V, 50 uA), then 1.2 V at no
# load and at 100 uA, then 1.45 V at 100 uA and at no load; the load's reference is iload/9.5
HOLD_SUPPLY = "vsup vdd0 0 pwl(0 0.05 20u 1.3 60u 1.3 62u 1.2 84u 1.2 86u 1.45)"
HOLD_LOAD = "vils ilset 0 pwl(0 5.263u 60u 5.263u 62u 0 72u 0 74u 10.5u 96u 10.5u 98u 0)"
CHECK_WINDOW = (55e-6, 60e-6)
HOLD_WINDOWS = ((68e-6, 72e-6), (80e-6, 84e-6), (92e-6, 96e-6), (104e-6, 108e-6))


def hold_deck(header, netlist, codes, check=False):
    """For each code, a transient from a supply ramp through the hold conditions.

    A transient reaches the state that the chip powers up into at every corner and in
    every sample; dc sweeps from nodesets fell into gmin stepping and wrong states
    when the load changed. With check, the first code's run also prints its output at
    the trim conditions."""
    control = []
    for index, code in enumerate(codes):
        control += [f"alter vcode dc = {code}", f"tran {HOLD_STEP} {HOLD_STOP} uic", f"let hold_code = {code}", "print hold_code"]
        if check and index == 0:
            control.append(f"meas tran check_vreg avg v(vreg) from={CHECK_WINDOW[0]:g} to={CHECK_WINDOW[1]:g}")
        control += [f"meas tran hold_vreg avg v(vreg) from={first:g} to={last:g}" for first, last in HOLD_WINDOWS]
    control = "\n".join([".save v(vreg)", ".control", *control, ".endc"])
    return (f"* drift hold\n{circuit(header, netlist, codes[0])}{HOLD_SUPPLY}\n{HOLD_LOAD}\n"
            f".option reltol=1e-4 method=gear\n{control}\n.end\n")


def hold_run(deck, folder, stem):
    """One hold deck; on a stall, once more at the fine step."""
    return simulate_finer(deck, folder, stem, HOLD_STEP, FINE_STEP, run=simulate, second=SECOND_STEP)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # ngspice lowers the case of a d_cosim path, so the logic is linked beside the deck
    logic = folder / "tokar_trim.vvp"
    logic.unlink(missing_ok=True)
    built = ROOT / "build" / "cosim" / "tokar_trim.vvp"
    if not built.is_file():
        raise SimulationError(f"{built} is not built (make logic)")
    logic.symlink_to(built)
    log = simulate(trim_deck(corner_header(header, 27, 1.3), netlist, "./tokar_trim.vvp"), folder, "trim")
    pins = values(log, "trim_pin_v")
    code = code_from_pins(pins, threshold=0.45)
    if values(log, "trim_done_v")[-1] < 0.45:
        raise SimulationError("the trim search did not finish")
    trim_vreg = values(log, "trim_vreg")[-1]

    trimmed, untrimmed, start_up = [], [], []
    for temperature in TEMPERATURES:
        circuit_text = hold_circuit(corner_header(header, temperature, 1.3), netlist)
        (times, volts), trimmed_volts, untrimmed_volts = hold_codes(circuit_text, code, folder, f"hold{temperature}")
        start_up.append(start_up_us(times, volts))
        if temperature == 27:
            same_state(trim_vreg, [average(times, volts, *SETTLED_WINDOW)])
        trimmed += trimmed_volts
        untrimmed += untrimmed_volts

    print(f"code = {code}")
    print(f"error_mv = {worst_error_mv(trimmed):.4f}")
    print(f"untrimmed_mv = {worst_error_mv(untrimmed):.4f}")
    for temperature, time in zip(TEMPERATURES, start_up):
        print(f"* power-up at {temperature} C")
        print(f"startup_us = {time:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError, IndexError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
