#!/usr/bin/env python3
"""Block simulations at the corner, then the model of errors and noise on their figures."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.charge import Network, steady_flip  # noqa: E402
from model.comparator import input_slope  # noqa: E402
from model.figures import FigureError, read_figures  # noqa: E402
from model.flip import both_flips  # noqa: E402
from model.netlist import BOOT, NetlistError, read_array, subcircuits  # noqa: E402
from model.phases import ON_UNITS, UNIT_S, flip_steps, read_phase_table  # noqa: E402
from model.power import BlockPair, Blocks, Model, blocks_to_dict  # noqa: E402
from model.transducer import CP, peak_current  # noqa: E402
from model.rebuilt import rebuilt_ratio  # noqa: E402
from model.start import start_state  # noqa: E402
from spiceinit import write_spiceinit  # noqa: E402

FREQ = 110e3
# The switch decks run at two VHV levels that bracket VRECT from 80 to 130 kHz, and the model
# interpolates between them. The comparator runs once, between them.
LEVELS = (1.9, 2.6)
COMPARATOR_VHV = 2.25
PROBE_DV = 10e-3
# Levels of one switch closer than this share one probe instance.
LEVEL_STEP = 0.02
# The first gated clock edge after a request loads the start flop and the next one the first phase
# (rtl/mf_seq.sv), so phase 1 follows the request by one to two units, 1.5 on average.
SEQUENCER_UNITS = 1.5
# Noise band of the comparator estimate: below 1 kHz the noise acts as offset, and above 5 MHz it is
# averaged out within the comparator's own decision time of about 100 ns.
NOISE_BAND = (1e3, 5e6)
# MOPIR is taken over +-3 sigma of the offset at the specification's limit of 4 mV sigma.
SIGMA_V = 4e-3
# The edge run starts with pass device A conducting, a little before the crossing.
EDGE_LEAD = 0.6e-6
EDGE_AFTER = 0.4e-6


class RunError(RuntimeError):
    pass


def run_ngspice(text, folder, name):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=900)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    # An operating point that ngspice reaches only through its transient fallback is accepted: every
    # figure here is read well after the start, once the drivers and bootstraps have switched.
    if result.returncode != 0 or re.search(r"^\s*Error|timestep too small|aborted", output, re.M | re.I):
        raise RunError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return output


def figures_of(output, names, deck):
    try:
        return read_figures(output, names)
    except FigureError as error:
        raise RunError(f"{deck}: {error}") from None


def corner_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if not match:
        raise RunError("the corner header sets no .param vdd")
    return float(match.group(1))


# MIM capacitance at the corner

def caps_deck(header, netlist, shapes):
    lines = ["model: cap_cmim units of the array at the corner", header, f".include {netlist}"]
    for k, (w_um, l_um) in enumerate(shapes):
        lines += [f"Vcap{k} cap{k} 0 dc 0 ac 1", f"XC{k} cap{k} 0 cap_cmim w={w_um:g}u l={l_um:g}u"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for k in range(len(shapes)):
        lines += [f"let c{k}_f = mag(i(vcap{k}))/(2*pi*1e6)", f"print c{k}_f"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def typical_caps(header):
    """The corner header with the kit's typical MIM section, for the capacitors as drawn."""
    text, count = re.subn(r"^(\.lib\s+\S*cornerCAP\.lib\s+)\S+\s*$", r"\1cap_typ", header, flags=re.M | re.I)
    if count != 1:
        raise RunError("the corner header has no single cornerCAP.lib section")
    return text


def measure_caps(header, netlist, folder, array, name):
    shapes = sorted({cap.area_um for cap in array.capacitors if cap.area_um})
    output = run_ngspice(caps_deck(header, netlist, shapes), folder, name)
    values = figures_of(output, [f"c{k}_f" for k in range(len(shapes))], name)
    unit = {shape: values[f"c{k}_f"] for k, shape in enumerate(shapes)}
    return array.sized(lambda w_um, l_um: unit[(w_um, l_um)])


# switches and their lines

def probe_plan(array, network, levels, table, speed):
    """Probe instances: {(switch, rounded level fraction): [phases]} and each line's first level.

    Each switch is probed at its settled node voltage in every phase in which it is closed, as a
    fraction of VRECT from the ideal flip with bottom plates.
    """
    steps = flip_steps(table, speed, "a")
    plan, first = {}, {}
    for index, step in enumerate(steps):
        if step.gap:
            continue
        volts = levels[index + 1]
        for switch in array.switches:
            if switch.line not in step.lines:
                continue
            level = max(network.node(volts, switch.a), network.node(volts, switch.b), 0.0)
            key = (switch.name, round(level / LEVEL_STEP) * LEVEL_STEP)
            first.setdefault(switch.line, {}).setdefault(switch.name, key)
            plan.setdefault(key, []).append(step.phase)
    return plan, first


def instance(switch, tag, node_a, node_b, line, vhv):
    words = switch.text.split()
    if switch.kind == "boot":
        rest = words[words.index(BOOT) + 1:]
        return f"X{tag} {node_a} {node_b} {line} {line}b {vhv} 0 {BOOT} " + " ".join(rest)
    # plain NMOS: drain, gate, source, bulk; node a is the netlist's source side
    rest = words[6:]
    return f"X{tag} {node_b} {line} {node_a} 0 sg13_hv_nmos " + " ".join(rest)


def switch_deck(header, netlist, array, plan, first, vhv, speed, vdd):
    on = ON_UNITS[speed] * UNIT_S
    lines = [f"model: switch on-resistance and line charge at VHV = {vhv:g} V", header, f".include {netlist}",
             "Vddd vddd 0 {vdd}", f"Vhvp vhvp 0 {vhv}"]
    by_name = {switch.name: switch for switch in array.switches}
    probes = {}
    used_lines = sorted({by_name[name].line for name, _ in plan})
    extra_lines = sorted({by_name[name].line for name, fraction in plan
                          if first[by_name[name].line][name] != (name, fraction)})
    for line in used_lines:
        # each line's own driver carries exactly its switches, each at its first level, and a probe
        # driver carries the same switches at their other levels
        channels = [("l", f"vhv{line}")] + ([("p", "vhvp")] if line in extra_lines else [])
        for prefix, supply in channels:
            lines += [f"Vin{prefix}{line} in{prefix}{line}_src 0 pulse(0 {{vdd}} 20n 0.5n 0.5n {on:.4g} 1)",
                      f"Rin{prefix}{line} in{prefix}{line}_src in{prefix}{line} 1k",
                      f"Xdrv{prefix}{line} in{prefix}{line} vddd {supply} 0 {prefix}{line} {prefix}{line}b mf_lsdrv"]
        lines.append(f"Vhv{line} vhv{line} 0 {vhv}")
    for k, (key, phases) in enumerate(sorted(plan.items())):
        name, fraction = key
        switch = by_name[name]
        level = fraction * vhv
        own = first[switch.line][name] == key
        prefix, supply = ("l", f"vhv{switch.line}") if own else ("p", "vhvp")
        lines += [f"Vlev{k} a{k} 0 {level:.5f}", f"Vdv{k} b{k} 0 {level + PROBE_DV:.5f}",
                  instance(switch, f"S{k}", f"a{k}", f"b{k}", f"{prefix}{switch.line}", supply)]
        probes[k] = (key, phases)
    read_at = 20e-9 + on - 8e-9
    stop = 20e-9 + on + 130e-9
    # Without the 1 TOhm shunts the operating point of the floating bootstrap nodes takes ngspice's
    # transient fallback, which cost three quarters of the deck's time at slow_cold.
    lines += [".options method=gear rshunt=1e12", ".control", f"tran 0.1n {stop:.4g} 0 1n"]
    for k in probes:
        lines.append(f"meas tran i{k} avg i(vdv{k}) from={read_at - 4e-9:.4g} to={read_at:.4g}")
    for line in used_lines:
        lines += [f"meas tran q{line} integ i(vhv{line}) from=0 to={stop:.4g}",
                  f"meas tran s{line} avg i(vhv{line}) from=1n to=15n",
                  f"meas tran d{line} trig v(inl{line}) val={vdd / 2:.4f} rise=1 targ v(l{line}) val={vhv / 2:.4f} rise=1"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes, used_lines, stop


def measure_switches(header, netlist, folder, array, table, vhv, speed, name):
    network = Network.from_array(array, parasitics=True)
    flips, _ = both_flips(table, speed)
    levels = steady_flip(network, flips, 1.0).levels
    plan, first = probe_plan(array, network, levels, table, speed)
    text, probes, used_lines, stop = switch_deck(header, netlist, array, plan, first, vhv, speed,
                                                 corner_vdd(header))
    output = run_ngspice(text, folder, name)
    names = [f"i{k}" for k in probes] + [f"{kind}{line}" for line in used_lines for kind in "qsd"]
    values = figures_of(output, names, name)
    ohms = {}
    for k, ((switch, _), phases) in probes.items():
        current = -values[f"i{k}"]
        if not current > 0:
            raise RunError(f"{name}: {switch} carries no current from its probe ({current:g} A)")
        for phase in phases:
            ohms[(switch, phase)] = PROBE_DV / current
    static, charge, delay = line_figures(values, table, speed, used_lines, stop, name)
    return ohms, static, charge, delay


def line_figures(values, table, speed, used_lines, stop, name):
    """Static current, charge per flip and slowest driver delay of the lines, from their own supplies.

    A line that closes twice in a flip (L8, L9, L10) counts its charge twice.
    """
    states = [frozenset()] + [step.lines for step in flip_steps(table, speed)]
    closures = {line: sum(1 for before, now in zip(states, states[1:]) if line in now and line not in before)
                for line in used_lines}
    static = -sum(values[f"s{line}"] for line in used_lines)
    charge = sum(closures[line] * (-values[f"q{line}"] + values[f"s{line}"] * stop) for line in used_lines)
    delay = max(values[f"d{line}"] for line in used_lines)
    if not (charge > 0 and delay > 0):
        raise RunError(f"{name}: line charge {charge:g} C and driver delay {delay:g} s must be positive")
    return static, charge, delay


# comparator and rectifier

def comparator_dut(vhv):
    return f"""Vhv vhv 0 {vhv}
Vrect vrect 0 {vhv}
Vdda vdda 0 {{vdd}}
Xbias vdda 0 ib1 ib2 mf_bias
Vhi hi 0 {{vdd}}
Rta3 hi ta3 1k
Rtb3 hi tb3 1k
Rrst hi rstn 1k
Rfe hi flipen 1k
Rdone done 0 1k
Xcmp va vb vhv vdda 0 ib1 0 0 0 ta3 0 0 0 tb3 outa outb mf_cmp
Xrect va vb vrect vhv vdda 0 ib2 outa outb done rstn flipen reqa reqb mf_rect
.ic v(xrect.arma)={{vdd}} v(xrect.armab)=0 v(xrect.qa)=0 v(xrect.qab)={{vdd}} v(xrect.armb)=0 v(xrect.armbb)={{vdd}} v(xrect.qb)=0 v(xrect.qbb)={{vdd}}
.options method=gear chgtol=1e-16
"""


def trip_deck(header, netlist, vhv, node):
    """Noise of comparator A 10 mV above VRECT, then its turn-off trip on a slow fall of VA. The pass
    device is off in this sweep, so its resistance comes from the edge run."""
    return f"""model: comparator A noise and trip at code 8 at VHV = {vhv:g} V
{header}
.include {netlist}
Vas vas 0 dc {vhv + 0.01:.5f} ac 1
Ras vas va 100
Vbs vbs 0 0
Rbs vbs vb 10k
{comparator_dut(vhv)}
.control
noise v({node}) vas dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise2
let noise_v = inoise_total
print noise_v
dc vas {vhv + 0.02:.5f} {vhv - 0.005:.5f} -0.5m
meas dc m_trip find v(va) when v(outa)={vhv / 2:.4f} fall=1
let trip_v = m_trip - {vhv}
print trip_v
.endc
.end
"""


def noise_node(netlist_text):
    """Comparator A's first-stage output: a net of the extracted cell, or a node of the schematic."""
    cells = subcircuits(netlist_text)
    if "mf_cmp" not in cells:
        raise RunError("the netlist has no mf_cmp")
    body = " ".join(cells["mf_cmp"][2]).lower().split()
    if "xca_x" in body:
        return "xcmp.xca_x"
    if any(line.split()[0].upper() == "XCA" for line in cells["mf_cmp"][2]):
        return "xcmp.xca.x"
    raise RunError("mf_cmp has neither a net xca_x nor an instance XCA")


def edge_deck(header, netlist, vhv):
    """The end of an A conduction at 110 kHz: the transducer current falls through zero EDGE_LEAD
    after the start, with pass device A conducting into VRECT."""
    vdd = corner_vdd(header)
    peak = peak_current(FREQ)
    phase = 180 - 360 * FREQ * EDGE_LEAD
    stop = EDGE_LEAD + EDGE_AFTER
    early = (EDGE_LEAD - 0.35e-6, EDGE_LEAD - 0.25e-6)
    return f"""model: comparator A turn-off at the 110 kHz crossing at VHV = {vhv:g} V
{header}
.include {netlist}
Ipiezo vb va sin(0 {peak:.6e} {FREQ:g} 0 0 {phase:.4f})
Cpiezo va vb {CP:g}
{comparator_dut(vhv)}
.ic v(va)={vhv + 0.03:.4f} v(vb)=0
.control
tran 1n {stop:.4e} 0 5n
let vin = v(va) - v(vrect)
meas tran m_va avg vin from={early[0]:.4e} to={early[1]:.4e}
meas tran m_pass avg i(vrect) from={early[0]:.4e} to={early[1]:.4e}
meas tran m_out when v(outa)={vhv / 2:.4f} fall=1 from=0.1u
meas tran m_req when v(reqa)={vdd / 2:.4f} rise=1 from=0.1u
meas tran m_on avg i(vhv) from=0.1u to={EDGE_LEAD - 0.1e-6:.4e}
meas tran m_off avg i(vhv) from={stop - 0.15e-6:.4e} to={stop:.4e}
meas tran m_charge integ i(vhv) from={EDGE_LEAD - 0.1e-6:.4e} to={stop - 0.15e-6:.4e}
let pass_ohm = m_va / m_pass
let stop_s = m_out - {EDGE_LEAD:.4e}
let request_s = m_req - m_out
let i_on = m_on
let i_off = m_off
let q_event = m_charge
print pass_ohm stop_s request_s i_on i_off q_event
.endc
.end
"""


def measure_comparator(header, netlist, netlist_text, folder, vhv, name):
    output = run_ngspice(trip_deck(header, netlist, vhv, noise_node(netlist_text)), folder, f"{name}_trip")
    trip = figures_of(output, ["trip_v", "noise_v"], f"{name}_trip")
    output = run_ngspice(edge_deck(header, netlist, vhv), folder, f"{name}_edge")
    edge = figures_of(output, ["pass_ohm", "stop_s", "request_s", "i_on", "i_off", "q_event"], f"{name}_edge")
    static = -(edge["i_on"] + edge["i_off"]) / 2
    # the pass gate's turn-off charge, the rest of the window being static
    gate_charge = -edge["q_event"] + edge["i_off"] * (EDGE_AFTER - 0.15e-6 + 0.1e-6)
    if not (edge["pass_ohm"] > 0 and edge["request_s"] > 0 and static > 0):
        raise RunError(f"{name}_edge: pass device {edge['pass_ohm']:g} ohm, request {edge['request_s']:g} s and "
                       f"static current {static:g} A must be positive")
    slope = input_slope(FREQ, edge["pass_ohm"])
    # the turn-off at the crossing, split into the DC trip and a delay after it
    return {"trip_v": trip["trip_v"], "pass_ohms": edge["pass_ohm"], "noise_v": trip["noise_v"],
            "delay_s": edge["stop_s"] + trip["trip_v"] / slope, "stop_s": edge["stop_s"],
            "request_s": edge["request_s"], "static_a": static, "gate_charge_c": max(gate_charge, 0.0)}


# the model at the corner

def blocks_at(header, netlist, netlist_text, folder, array, table, vhv, tag, comparator=None):
    ohms, line_static, line_charge, driver = measure_switches(header, netlist, folder, array, table, vhv,
                                                              "fast", f"switches_{tag}")
    if comparator is None:
        comparator = measure_comparator(header, netlist, netlist_text, folder, COMPARATOR_VHV, "comparator")
    return Blocks(ohms=ohms, trip_v=comparator["trip_v"], delay_s=comparator["delay_s"],
                  request_s=comparator["request_s"], sequencer_s=SEQUENCER_UNITS * UNIT_S, driver_s=driver,
                  noise_v=comparator["noise_v"], pass_ohms=comparator["pass_ohms"],
                  static_a=comparator["static_a"] + line_static,
                  flip_charge_c=line_charge + comparator["gate_charge_c"], charge_vrect=vhv, sigma_v=SIGMA_V,
                  extra={"line_charge_c": line_charge, "gate_charge_c": comparator["gate_charge_c"],
                         "line_static_a": line_static, "comparator_static_a": comparator["static_a"],
                         "stop_s": comparator["stop_s"], "comparator": comparator})


def evaluate(array, typical, table, low, high):
    """Figures at the corner. eta_ideal and x_ratio take the capacitors as drawn, at the kit's
    typical MIM density, and everything else takes them at the corner."""
    model = Model(array, table, BlockPair(low, high))
    drawn = Model(typical, table)
    point = model.operating_point(FREQ, "fast")
    blocks = model.blocks
    noisy = model.with_noise(FREQ, "fast")
    slow = model.operating_point(80e3, "slow")
    eta_model = model.eta_settled("fast", point["vrect"])
    rows = model.sweep()
    mopir, worst = min((row["mopir"], row["freq"]) for row in rows)
    nominal = min(row["spread"][0.0]["mopir"] for row in rows)
    flying = {cap.name: cap.farads for cap in array.flying()}
    ratio = sum(cap.farads for cap in typical.flying()) / CP
    resistances = {}
    for (switch, _), value in blocks.ohms.items():
        resistances[switch] = max(resistances.get(switch, 0.0), value)
    figures = {"pout_uw": point["pout"] * 1e6, "mopir_min": mopir, "mopir_worst_khz": worst / 1e3,
               "mopir_nominal_min": nominal,
               "eta_ideal": drawn.eta_ideal(), "eta_equation": rebuilt_ratio(ratio, 7), "x_ratio": ratio,
               "eta_ideal_corner": model.eta_ideal(), "x_ratio_corner": sum(flying.values()) / CP,
               "eta_bottom": model.eta_bottom(), "eta_model": eta_model, "eta_done": point["eta_done"],
               "eta_eff": point["eta_eff"], "dq_flip_pc": point["dq_flip"] * 1e12, "vrect_v": point["vrect"],
               "pout_noise_uw": noisy["pout"] * 1e6, "pout_80k_uw": slow["pout"] * 1e6,
               "vrect_80k_v": slow["vrect"], "stop_ns": point["stop_s"] * 1e9, "lag_ns": point["start_s"] * 1e9,
               "overhead_ua": point["overhead_a"] * 1e6, "overhead_uw": point["overhead_a"] * point["vrect"] * 1e6,
               "static_ua": blocks.static_a * 1e6, "flip_charge_pc": blocks.flip_charge_c * 1e12,
               "offset_mv": blocks.trip_v * 1e3, "noise_mv": blocks.noise_v * 1e3,
               "jitter_ns": noisy["jitter_s"] * 1e9, "cmp_delay_ns": blocks.delay_s * 1e9,
               "request_ns": blocks.request_s * 1e9, "driver_ns": blocks.driver_s * 1e9,
               "r_pass_ohm": blocks.pass_ohms}
    for name, value in flying.items():
        figures[f"{name[1:].lower()}_pf"] = value * 1e12
    for name, volts in start_state(point["vrect"], array, table).items():
        figures[f"{name[1:].lower()}_start_v"] = volts
    figures["cbottom_pf"] = sum(cap.farads for cap in array.capacitors if cap.name.startswith("CM")) * 1e12
    for switch in sorted(resistances):
        figures[f"r_{switch[1:].lower()}_ohm"] = resistances[switch]
    return figures


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"model_run: {error.args[0]} is not set", file=sys.stderr)
        return 1
    write_spiceinit(folder)
    try:
        netlist_text = Path(netlist).read_text()
        table = read_phase_table(ROOT / "rtl/mf_seq.sv")
        drawn = read_array(netlist_text)
        array = measure_caps(header, netlist, folder, drawn, "caps")
        typical = measure_caps(typical_caps(header), netlist, folder, drawn, "caps_typ")
        low = blocks_at(header, netlist, netlist_text, folder, array, table, LEVELS[0], "0")
        high = blocks_at(header, netlist, netlist_text, folder, array, table, LEVELS[1], "1",
                         low.extra["comparator"])
        (folder / "model_blocks.json").write_text(json.dumps(
            {"levels": [blocks_to_dict(low), blocks_to_dict(high)]}, indent=1) + "\n")
        figures = evaluate(array, typical, table, low, high)
    except (RunError, NetlistError, FigureError, ValueError, KeyError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_run: noise_mv and jitter_ns are estimates from a .noise run at the trip, integrated over "
          f"{NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz, because ngspice has no periodic noise analysis",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
