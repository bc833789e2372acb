"""Block runs that give the model its parameters, and their fit."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from spice_run import NUMBER, SimulationError, bench_text, includes, simulate  # noqa: E402

from model import bod, tokar  # noqa: E402

TEMPERATURES = (0.0, 27.0, 70.0)

# resistor units as the core draws them (the schematic's rtop and r2 are chains of these,
# whose heads add some 4 % to each), the voltages across the whole, and their number
RESISTORS = {
    "rt": ("w=1u l=20.38u", 0.85, 0.65, 9),
    "rf": ("w=1u l=1u", 0.66, 0.65, 1),
    "ru": ("w=2u l=4.1u", 0.66, 0.65, 1),
    "r2": ("w=1u l=20.38u", 0.60, 0.0, 62),
    "rp": ("w=1u l=107u", 0.08, 0.0, 1),
}
SWITCH = "w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u"
SWITCH_VOLTS = (0.6502, 0.65)
# mb2 is 1u against mb1's 20u
QC_SHARE = 1 / 20
# a shunt unit near its current at the trim load
SHUNT_UNIT_CURRENT = 2e-6
STOP, STEP = 50e-6, 100e-9
WINDOW = (40e-6, 50e-6)
MEASURES = {
    "ip": "avg i(eip)", "ib1": "avg i(vib1)", "ib2": "avg i(vib2)", "ilim": "avg i(vilim)",
    "vbe2": "avg v(nq2)", "vbec": "avg v(nqc)", "unit_collector": "avg i(vqbs)",
    "ron_current": "avg i(vswd)", **{f"{name}_current": f"avg i(v{name}l)" for name in RESISTORS},
}
FIGURES = ("ip", "ib1", "ib2", "ilim", "vbe2", "vbec", "beta", "ron", *RESISTORS)
NOISE = ("ip_noise", "ib1_noise")


def circuit(header, netlist):
    """The bias cell from a supply ramp with its outputs held where the core holds them,
    q2 and qc as diodes at the currents that the cell gives them, one shunt unit for its
    beta, and the resistor and switch units of r1, r2 and rp alone."""
    lines = [
        header.rstrip("\n"),
        f'.include "{netlist}"',
        "vsup vdd0 0 pwl(0 0.05 10u {vdd})",
        "rsup vdd0 vdd 20",
        "xptat vdd 0 ilim ip ib1 ib2 ibod tokar_ptat",
        "* ibod feeds a copy of the flag's bias diode",
        "xpb ibod ibod vdd vdd sg13_hv_pmos w=5u l=4u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u",
        "* ip ends on q2's base, as in the core",
        "eip ip 0 nq2 0 1",
        "vib1 ib1 0 pwl(0 0 10u 0.8)",
        "vib2 ib2 0 pwl(0 0 10u {vdd-0.8})",
        "vilim ilim 0 pwl(0 0 10u {vdd-0.8})",
        "* current probes for the noise run",
        "hip nip 0 eip 1",
        "hib1 nib1 0 vib1 1",
        "fq2 nq2 0 vib1 1",
        "xq2 nq2 nq2 0 0 npn13G2 Nx=1",
        f"fqc nqc 0 vib2 {QC_SHARE:.6g}",
        "xqc nqc nqc 0 0 npn13G2 Nx=1",
        f"iqb 0 nqb {SHUNT_UNIT_CURRENT:g}",
        "vqbs nqb nqbc 0",
        "xqb nqbc nqb 0 0 npn13G2 Nx=1",
    ]
    for name, (size, high, low, count) in RESISTORS.items():
        unit_high = low + (high - low) / count
        lines += [f"v{name}h {name}h 0 {unit_high:.6g}", f"v{name}l {name}l 0 {low}",
                  f"x{name} {name}h {name}l 0 rppd {size}"]
    lines += [f"vsws sws 0 {SWITCH_VOLTS[0]}", f"vswd swd 0 {SWITCH_VOLTS[1]}",
              f"xsw swd 0 sws sws sg13_lv_pmos {SWITCH}"]
    return "\n".join(lines) + "\n"


def block_deck(header, netlist, nodes=None):
    """The block run; with nodes, it also writes its settled node voltages there."""
    control = [".option reltol=1e-4 method=gear", ".control", f"tran {STEP:g} {STOP:g} uic"]
    control += [f"meas tran {name} {what} from={WINDOW[0]:g} to={WINDOW[1]:g}" for name, what in MEASURES.items()]
    if nodes:
        control.append(f"wrnodev {nodes}")
    control += [".endc", ".end", ""]
    return "* model block run\n" + circuit(header, netlist) + "\n".join(control)


def noise_deck(header, netlist, nodesets):
    """Noise of ip and ib1 over the band, from the settled state of the block run."""
    band = f"dec 10 {tokar.BAND[0]:g} {tokar.BAND[1]:g}"
    # klu breaks .noise
    control = [".option rshunt=1e14 sparse", f".include {nodesets}", ".control",
               f"noise v(nip) vsup {band}", "setplot noise2", "let ip_noise = onoise_total^2", "print ip_noise",
               f"noise v(nib1) vsup {band}", "setplot noise4", "let ib1_noise = onoise_total^2", "print ib1_noise",
               ".endc", ".end", ""]
    body = circuit(header, netlist).replace("vsup vdd0 0 pwl(0 0.05 10u {vdd})", "vsup vdd0 0 dc {vdd} ac 1")
    for ramp in re.findall(r"pwl\(0 0 10u (\S+)\)", body):
        body = body.replace(f"pwl(0 0 10u {ramp})", f"dc {ramp}")
    return "* model noise run\n" + body + "\n".join(control)


def numbers(log, names):
    """'name = number' lines of a log; a missing or garbled one is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise SimulationError(f"garbled figure: {line.strip()}")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return found


def read_figures(log):
    """Block-run figures in SI units; the sources see the currents that the cell sinks as negative."""
    found = numbers(log, MEASURES)
    try:
        figures = {name: -found[name] for name in ("ip", "ib1", "ib2", "ilim")}
        figures["vbe2"] = found["vbe2"]
        figures["vbec"] = found["vbec"]
        collector = found["unit_collector"]
        figures["beta"] = collector / (SHUNT_UNIT_CURRENT - collector)
        figures["ron"] = (SWITCH_VOLTS[0] - SWITCH_VOLTS[1]) / found["ron_current"]
        for name, (_, high, low, _count) in RESISTORS.items():
            figures[name] = (high - low) / found[f"{name}_current"]
    except ZeroDivisionError:
        raise SimulationError("a block run printed a zero current") from None
    bad = [name for name, value in figures.items() if not math.isfinite(value) or value <= 0]
    if bad:
        raise SimulationError(f"block run figures out of range: {', '.join(bad)}")
    return figures


def run_blocks(header_at, netlist, folder, temperatures=TEMPERATURES):
    """{temperature: figures} from one block run at each temperature, and the noise at 27 C."""
    runs = {}
    for t in temperatures:
        nodes = "blocks.ic" if t == 27.0 else None
        runs[t] = read_figures(simulate(block_deck(header_at(t), netlist, nodes), folder, f"blocks{t:g}"))
    if 27.0 in runs:
        settled = folder / "blocks.ic"
        if not settled.is_file():
            raise SimulationError("the 27 C block run wrote no node voltages")
        nodesets = "".join(f".nodeset v({node})={volts}\n"
                           for node, volts in re.findall(rf"\.ic\s+v\(([^()#\s]+)\)\s*=\s*({NUMBER})", settled.read_text()))
        (folder / "blocks.nodeset").write_text(nodesets)
        log = simulate(noise_deck(header_at(27.0), netlist, "blocks.nodeset"), folder, "noise27")
        runs[27.0].update(numbers(log, NOISE))
    return runs


def fit(runs, zout, sline, load=tokar.TRIM_LOAD):
    """Model parameters from the block runs at each temperature, and the loop's zout and sline."""
    for t, figures in runs.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise tokar.ModelError(f"block run at {t:g} C lacks {', '.join(missing)}")
    if 27.0 not in runs or any(name not in runs[27.0] for name in NOISE):
        raise tokar.ModelError("no noise figures from the 27 C block run")
    temps = sorted(runs)

    def series(name):
        return [runs[t][name] for t in temps]

    rp, r2 = tokar.fit_linear(temps, series("rp")), tokar.fit_linear(temps, series("r2"))
    ptat_gain = tokar.fit_ptat_gain(temps, series("ip"), series("rp"))

    # q2 at ib1 and the shunt's base current, where the limit loop holds q3 at the trim load
    vbe2, q2_currents = [], []
    for t in temps:
        figures = runs[t]
        i3 = tokar.sense_current(figures["ilim"], figures["ip"], figures["vbec"] / figures["r2"], load)
        current = tokar.q2_current(figures["ib1"], i3, figures["beta"])
        vbe2.append(figures["vbe2"] + tokar.thermal_voltage(t) * math.log(current / figures["ib1"]))
        q2_currents.append(current)

    return tokar.Parameters(
        ptat_gain=ptat_gain,
        rp=rp,
        r2=r2,
        rt=tokar.fit_linear(temps, series("rt")),
        rf=tokar.fit_linear(temps, series("rf")),
        ru=tokar.fit_linear(temps, series("ru")),
        ron=tokar.fit_linear(temps, series("ron")),
        q2=tokar.fit_junction(temps, vbe2),
        qc=tokar.fit_junction(temps, series("vbec")),
        zout=zout,
        sline=sline,
        ip_noise=runs[27.0]["ip_noise"],
        ib1_noise=runs[27.0]["ib1_noise"],
        q2_current=q2_currents[temps.index(27.0)],
    )


# brown-out flag

FLAG_BENCH = "bod_threshold.spice"
FLAG_VDD, FLAG_VREG = 1.35, 0.9
FLAG_SUPPLY = f"vsupply supply 0 pwl(0 10m 10u {FLAG_VDD})"
# taps read after the filter
RATIO_CODE_VALID = f"vcv cvs 0 pwl(0 {FLAG_VREG} 80u {FLAG_VREG} 81u 0)"
RATIO_WINDOWS = {"set": (70e-6, 80e-6), "clear": (111e-6, 121e-6)}
# vreg 10 mV under the clear tap sets the flag; it then goes slowly up through the set tap
# and, once the flag has fallen, slowly down through the clear tap
OFFSET_SLOPE = 0.05e-3 / 1e-6
OFFSET_SPAN = 20e-3
OFFSET_SET, OFFSET_START = 60e-6, 100e-6
OFFSET_MEASURES = ("fall_tap", "fall_vreg", "rise_tap", "rise_vreg")


def flag_bench():
    """The threshold bench, as its circuit and its control."""
    body = bench_text(FLAG_BENCH)
    control = re.search(r"(?im)^\.option\b", body)
    if not control:
        raise SimulationError(f"{FLAG_BENCH} has no .option line before its control")
    return body[:control.start()], body[control.start():]


def swap(circuit, name, lines):
    """The circuit with the one card of this name replaced by lines."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s.*$", circuit)
    if len(found) != 1:
        raise SimulationError(f"{FLAG_BENCH} has {len(found)} cards named {name}")
    return circuit.replace(found[0], "\n".join(lines))


def flag_vregs():
    """The vreg values that the threshold bench runs at, in its order."""
    _, control = flag_bench()
    found = re.search(r"(?im)^\s*foreach\s+vr\s+(.+)$", control)
    if not found:
        raise SimulationError(f"{FLAG_BENCH} names no vreg values")
    return [float(value) for value in found[1].split()]


def threshold_deck(header, netlist):
    """The threshold bench as it stands, on this run's header and netlist."""
    circuit, control = flag_bench()
    return f"* flag thresholds\n{header}{includes(netlist)}{circuit}{control}.end\n"


def ratio_deck(header, netlist):
    """Tap and vdd at 1.35 V, with the flag set and then cleared from code_valid."""
    circuit, _ = flag_bench()
    circuit = swap(circuit, "vvreg", [f"vvreg vreg0 0 {FLAG_VREG}"])
    circuit = swap(circuit, "vsupply", [FLAG_SUPPLY])
    circuit = swap(circuit, "rcv", ["rcv cvs cv 1k", RATIO_CODE_VALID])
    control = [".option method=gear reltol=1e-4", ".save v(vdd) v(cellok) v(xbod.tap)", ".control",
               f"tran 100n {RATIO_WINDOWS['clear'][1]:g} 0 1u uic"]
    for state, (first, last) in RATIO_WINDOWS.items():
        control += [f"meas tran {state}_tap avg v(xbod.tap) from={first:g} to={last:g}",
                    f"meas tran {state}_vdd avg v(vdd) from={first:g} to={last:g}",
                    f"meas tran {state}_ok find v(cellok) at={last:g}"]
    control += [".endc", ".end", ""]
    return f"* flag ratios\n{header}{includes(netlist)}{circuit}" + "\n".join(control)


def offset_deck(header, netlist):
    """vdd held at 1.35 V and vreg slowly through the tap, up with the flag set and down once it has fallen."""
    circuit, _ = flag_bench()
    set_tap, clear_tap = FLAG_VDD * bod.K_FALL, FLAG_VDD * bod.K_RISE
    half, slow = OFFSET_SPAN / 2, OFFSET_SPAN / OFFSET_SLOPE
    up = OFFSET_START + slow
    down, stop = up + 10e-6, up + 10e-6 + slow
    ramp = " ".join(f"{t:.6g} {v:.6g}" for t, v in (
        (0, clear_tap - half), (OFFSET_SET, clear_tap - half), (OFFSET_START, set_tap - half),
        (up, set_tap + half), (down, clear_tap + half), (stop, clear_tap - half)))
    circuit = swap(circuit, "vvreg", [f"vvreg vreg0 0 pwl({ramp})"])
    circuit = swap(circuit, "vsupply", [FLAG_SUPPLY])
    control = [".option method=gear reltol=1e-4", ".save v(vdd) v(vreg) v(cellok) v(xbod.tap)", ".control",
               f"tran 100n {stop:.6g} 0 1u uic"]
    for edge, first, last in (("fall", OFFSET_START, up), ("rise", down, stop)):
        control += [f"meas tran {edge}_{node} find v({probe}) when v(cellok)=0.45 {edge}=1 from={first:.6g} to={last:.6g}"
                    for node, probe in (("tap", "xbod.tap"), ("vreg", "vreg"))]
    control += [".endc", ".end", ""]
    return f"* flag offset\n{header}{includes(netlist)}{circuit}" + "\n".join(control)


def read_ratios(log):
    """k_fall and k_rise from the tap over vdd, with the flag in the state that each needs."""
    found = numbers(log, [f"{state}_{what}" for state in RATIO_WINDOWS for what in ("tap", "vdd", "ok")])
    if found["set_ok"] < FLAG_VREG / 2:
        raise SimulationError("the flag is not set at 1.35 V with code_valid high")
    if found["clear_ok"] > FLAG_VREG / 2:
        raise SimulationError("the flag is still set with code_valid low")
    try:
        ratios = {"k_fall": found["set_tap"] / found["set_vdd"], "k_rise": found["clear_tap"] / found["clear_vdd"]}
    except ZeroDivisionError:
        raise SimulationError("a flag ratio run printed no supply") from None
    bad = [name for name, value in ratios.items() if not 0 < value < 1]
    if bad:
        raise SimulationError(f"flag ratios out of range: {', '.join(bad)}")
    return ratios


def read_offsets(log):
    """The tap less vreg where the flag falls and where it rises."""
    found = numbers(log, OFFSET_MEASURES)
    return found["fall_tap"] - found["fall_vreg"], found["rise_tap"] - found["rise_vreg"]


def printed(log, name):
    """Every 'name = number' of the log's print lines; meas lines pad the name and are left out."""
    found = []
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*{re.escape(name)} = (\S+)\s*", line)
        if match:
            if not re.fullmatch(NUMBER, match[1]):
                raise SimulationError(f"garbled figure: {line.strip()}")
            found.append(float(match[1]))
    return found


def read_thresholds(log, vregs):
    """{vreg: (fall, rise)} from the threshold bench's prints, one of each for each vreg."""
    falls, rises = printed(log, "fall_v"), printed(log, "rise_v")
    if len(falls) != len(vregs) or len(rises) != len(vregs):
        raise SimulationError(f"the threshold run printed {len(falls)} falls and {len(rises)} rises"
                              f" for {len(vregs)} vreg values")
    return dict(zip(vregs, zip(falls, rises)))


def run_flag_blocks(header_at, netlist, folder, temperatures=TEMPERATURES):
    """{temperature: ratios} from a ratio run at each temperature, and the offsets at 27 C."""
    ratios = {t: read_ratios(simulate(ratio_deck(header_at(t), netlist), folder, f"flag_ratios{t:g}"))
              for t in temperatures}
    offsets = read_offsets(simulate(offset_deck(header_at(27.0), netlist), folder, "flag_offset27"))
    return ratios, offsets


def fit_flag(ratios, offsets):
    """Flag parameters: each ratio linear in temperature, and the mean of the fall and rise offsets."""
    # the flag answers some 10 us late, which on the ramp puts about 0.6 mV on the fall's
    # offset and as much, with the other sign, on the rise's; the mean leaves the comparator
    temps = sorted(ratios)
    return bod.Parameters(
        k_fall=tokar.fit_linear(temps, [ratios[t]["k_fall"] for t in temps]),
        k_rise=tokar.fit_linear(temps, [ratios[t]["k_rise"] for t in temps]),
        offset=sum(offsets) / len(offsets),
    )
