# ------------------------------------------------------------------
#  walk56.py : full-adder energy over all 56 input changes
# ------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from totalizer_gen.template import LENGTH, POLY_PITCH

HERE = Path(__file__).resolve().parent
PDK = Path(os.environ["PDK_ROOT"])
MODELS = PDK / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPICE = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Operating point
SUPPLY = 1.8
TEMPERATURE = 25
LOAD = 5e-15
RAMP = 50e-12
INPUTS = ("a", "b", "cin")

# Cells under test
CELLS = {
    "kit": ("sky130_fd_sc_hd__fa_1", None),
    "mirror": ("totalizer_mirror_fa", HERE / "mirror_fa.spice"),
    "mirror_rail": ("totalizer_mirror_fa_rail", HERE / "mirror_fa_rail.spice"),
}

# Layout estimate, in microns
CONTACTED = 0.27
UNCONTACTED = (POLY_PITCH - LENGTH) / 1000
WIRE_NODE = 0.2
WIRE_CARRY = 0.5
CARRY_NODE = "coutb"

# Settle check
# Outputs must sit within SETTLE_VOLTS of their rails at the end of every
# window. The supply current is only reported, because floating stack nodes
# charge by subthreshold conduction with a tail near 1/t that never reaches
# leakage within a window. It is averaged over the window's last 200 ps,
# because the trapezoidal rule rings point to point on capacitive currents.
SETTLE_VOLTS = 0.01
SETTLE_TAIL = 200e-12


def eulerian_walk(count=8):
    remaining = {v: [w for w in range(count) if w != v] for v in range(count)}
    stack, path = [0], []
    while stack:
        vertex = stack[-1]
        if remaining[vertex]:
            stack.append(remaining[vertex].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    pairs = list(zip(path, path[1:]))
    if len(set(pairs)) != count * (count - 1) or len(pairs) != len(set(pairs)):
        raise RuntimeError("walk misses an ordered pair")
    return path


def bits(vector):
    return {"a": (vector >> 2) & 1, "b": (vector >> 1) & 1, "cin": vector & 1}


def expected(vector):
    total = sum(bits(vector).values())
    return {"cout": int(total >= 2), "sum": total & 1}


# Schematic with estimated parasitics

def parse_subckt(text, name):
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and fields[1].lower() == name:
            ports, inside = [f.lower() for f in fields[2:]], True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x"):
            params = dict(f.lower().split("=") for f in fields[6:])
            devices.append({
                "name": fields[0],
                "nodes": [f.lower() for f in fields[1:5]],
                "model": fields[5],
                "width": float(params["w"]),
                "length": float(params["l"]),
            })
    if ports is None:
        raise RuntimeError(f"subckt {name} not found")
    return ports, devices


def diffusion(devices, ports):
    terminals, gates = {}, set()
    for device in devices:
        drain, gate, source, _ = device["nodes"]
        gates.add(gate)
        for node in (drain, source):
            terminals.setdefault(node, []).append(device)

    def region(node, device):
        users = terminals[node]
        shared = (
            node not in ports
            and node not in gates
            and len(users) == 2
            and users[0]["model"] == users[1]["model"]
        )
        width = device["width"]
        if shared:
            return width * UNCONTACTED / 2, width + UNCONTACTED
        return width * CONTACTED, 2 * (width + CONTACTED)

    geometry = {}
    for device in devices:
        drain, _, source, _ = device["nodes"]
        drain_area, drain_perimeter = region(drain, device)
        source_area, source_perimeter = region(source, device)
        geometry[device["name"]] = (drain_area, source_area, drain_perimeter, source_perimeter)
    return geometry


def mirror_subckt(name, path, parasitics):
    ports, devices = parse_subckt(path.read_text(), name)
    geometry = diffusion(devices, ports) if parasitics in ("diffusion", "wiring") else {}
    lines = [f".subckt {name} " + " ".join(ports)]
    for device in devices:
        line = "{} {} {} W={:g} L={:g}".format(
            device["name"], " ".join(device["nodes"]), device["model"],
            device["width"], device["length"])
        if device["name"] in geometry:
            line += " ad={:.5f} as={:.5f} pd={:.4f} ps={:.4f}".format(*geometry[device["name"]])
        lines.append(line)
    if parasitics == "wiring":
        internal = sorted({n for d in devices for n in d["nodes"]} - set(ports))
        for node in internal:
            value = WIRE_CARRY if node == CARRY_NODE else WIRE_NODE
            lines.append(f"Cwire_{node} {node} vgnd {value:g}f")
    lines.append(".ends")
    return "\n".join(lines)


def wrapper(cell, pin_cap):
    lines = [".subckt dut a b cin vgnd vnb vpb vpwr cout sum",
             f"Xcell a b cin vgnd vnb vpb vpwr cout sum {cell}"]
    if pin_cap:
        for pin in INPUTS:
            lines.append(f"Cpin_{pin} {pin} vgnd {pin_cap:g}f")
    lines.append(".ends")
    return "\n".join(lines)


# Testbench

def pwl(path, settle):
    points = {pin: [(0.0, bits(path[0])[pin] * SUPPLY)] for pin in INPUTS}
    for step, (first, second) in enumerate(zip(path, path[1:])):
        start = settle * (step + 1)
        for pin in INPUTS:
            old, new = bits(first)[pin], bits(second)[pin]
            if old != new:
                points[pin] += [(start, old * SUPPLY), (start + RAMP, new * SUPPLY)]
    return {pin: " ".join(f"{t:.6e} {v:g}" for t, v in pts) for pin, pts in points.items()}


def deck(args, path):
    cell, schematic = CELLS[args.cell]
    label = f"{args.cell}, parasitics {args.parasitics}, pin cap {args.pin_cap:g} fF, settle {args.settle:g} s"
    lines = [f"walk56.py deck: {label}",
             f"* rebuilt by: walk56.py {' '.join(sys.argv[1:])}",
             f".lib {MODELS} tt"]
    if schematic is None:
        lines.append(f".include {KIT_SPICE}")
    else:
        lines.append(mirror_subckt(cell, schematic, args.parasitics))
    lines.append(wrapper(cell, args.pin_cap))
    lines += [
        f".temp {TEMPERATURE}",
        f".option reltol={args.reltol:g}",
        f"Vvpwr vpwr 0 {SUPPLY}",
        "Vvgnd vgnd 0 0",
    ]
    for pin, wave in pwl(path, args.settle).items():
        lines.append(f"V{pin} {pin} 0 pwl({wave})")
    lines += [
        "Xdut a b cin vgnd vgnd vpwr vpwr cout sum dut",
        f"Cload_cout cout 0 {LOAD:g}",
        f"Cload_sum sum 0 {LOAD:g}",
        "Bpower_vpwr power_vpwr 0 v=-v(vpwr)*i(vvpwr)",
    ]
    lines += [f"Bpower_{pin} power_{pin} 0 v=-v({pin})*i(v{pin})" for pin in INPUTS]
    lines.append(f".tran 1p {args.settle * len(path):.6e} 0 {args.max_step:g}")

    # Window measures
    for step in range(len(path) - 1):
        start = args.settle * (step + 1)
        end = start + args.settle
        window = f"from={start:.6e} to={end:.6e}"
        probe = f"at={end - 1e-12:.6e}"
        tail = f"from={end - SETTLE_TAIL:.6e} to={end:.6e}"
        lines.append(f".meas tran ev{step} integ v(power_vpwr) {window}")
        for pin in INPUTS:
            lines.append(f".meas tran e{pin}{step} integ v(power_{pin}) {window}")
            lines.append(f".meas tran q{pin}{step} integ i(v{pin}) {window}")
        lines.append(f".meas tran ocout{step} find v(cout) {probe}")
        lines.append(f".meas tran osum{step} find v(sum) {probe}")
        lines.append(f".meas tran iv{step} avg i(vvpwr) {tail}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)
TROUBLE = re.compile(r"^\s*error\b|failed!|singular matrix|ignored!|could not find|fatal", re.IGNORECASE)


def run(deck_path, log_path):
    """{measure: value} of one batch run. An ngspice error, or a measure missing, failed or garbled, raises."""
    if not deck_path.exists():
        raise RuntimeError(f"no deck at {deck_path}")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    (deck_path.parent / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=deck_path.parent, env=env, capture_output=True, text=True)
    log = log_path.read_text() if log_path.exists() else ""
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exit {result.returncode}\n{result.stderr}\n{log[-3000:]}")
    if trouble := [line.strip() for line in log.splitlines() if TROUBLE.search(line)]:
        raise RuntimeError("ngspice reported: " + "; ".join(trouble[:5]))
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE))
    measures, failed = {}, []
    for name in (name.lower() for name in MEASURE.findall(deck_path.read_text())):
        try:
            measures[name] = float(printed[name])
        except (KeyError, ValueError):
            failed.append(f"{name} ({printed.get(name, 'not printed')})")
    if failed:
        raise RuntimeError("failed measures: " + ", ".join(failed))
    return measures


def summarise(measures, path):
    windows, problems = [], []
    for step, (first, second) in enumerate(zip(path, path[1:])):
        names = [f"ev{step}", f"ocout{step}", f"osum{step}", f"iv{step}"]
        names += [f"{kind}{pin}{step}" for pin in INPUTS for kind in ("e", "q")]
        missing = [n for n in names if n not in measures]
        if missing:
            raise RuntimeError("missing measures: " + ", ".join(missing))
        want = expected(second)
        for output in ("cout", "sum"):
            if abs(measures[f"o{output}{step}"] - want[output] * SUPPLY) > SETTLE_VOLTS:
                problems.append(f"change {step} {first}->{second}: {output} "
                                f"{measures[f'o{output}{step}']:.4f} V")

        rising = [p for p in INPUTS if bits(first)[p] < bits(second)[p]]
        held_high = [p for p in INPUTS if bits(first)[p] == bits(second)[p] == 1]
        charge = {p: -measures[f"q{p}{step}"] for p in INPUTS}
        windows.append({
            "from": first, "to": second,
            "vpwr": measures[f"ev{step}"],
            "inputs_net": sum(measures[f"e{p}{step}"] for p in INPUTS),
            "inputs_rising": sum(SUPPLY * charge[p] for p in rising),
            "held_high": sum(SUPPLY * charge[p] for p in held_high),
            "charge": charge, "rising": rising,
            "tail": -measures[f"iv{step}"],
        })

    count = len(windows)
    mean = lambda key: sum(w[key] for w in windows) / count
    pin_cap = {}
    for pin in INPUTS:
        caps = [w["charge"][pin] / SUPPLY for w in windows if pin in w["rising"]]
        pin_cap[pin] = {"mean": sum(caps) / len(caps), "min": min(caps),
                        "max": max(caps), "edges": len(caps)}
    return {
        "changes": count,
        "vpwr": mean("vpwr"),
        "vpwr_plus_inputs_net": mean("vpwr") + mean("inputs_net"),
        "vpwr_plus_inputs_rising": mean("vpwr") + mean("inputs_rising"),
        "inputs_net": mean("inputs_net"),
        "inputs_rising": mean("inputs_rising"),
        "held_high": mean("held_high"),
        "tail_max": max(w["tail"] for w in windows),
        "tail_min": min(w["tail"] for w in windows),
        "pin_cap": pin_cap,
        "settle_problems": problems,
        "windows": windows,
    }


def main():
    parser = argparse.ArgumentParser(description="Full-adder energy over all 56 input changes")
    parser.add_argument("--cell", choices=sorted(CELLS), default="kit")
    parser.add_argument("--parasitics", choices=("none", "diffusion", "wiring"), default="none")
    parser.add_argument("--pin-cap", type=float, default=0.0, help="fF from each input to VGND")
    parser.add_argument("--settle", type=float, default=2e-9, help="seconds per vector")
    parser.add_argument("--max-step", type=float, default=2e-12)
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--run-dir", type=Path, required=True)
    args = parser.parse_args()
    if args.cell == "kit" and args.parasitics != "none":
        parser.error("the kit cell takes no estimated parasitics")

    args.run_dir = args.run_dir.resolve()
    args.run_dir.mkdir(parents=True, exist_ok=True)
    path = eulerian_walk()
    deck_path = args.run_dir / "walk.cir"
    deck_path.write_text(deck(args, path))
    summary = summarise(run(deck_path, args.run_dir / "walk.log"), path)
    (args.run_dir / "summary.json").write_text(json.dumps(summary, indent=1))

    femto = 1e15
    print(f"deck                    {deck_path}")
    print(f"changes                 {summary['changes']}")
    print(f"(a) VPWR                {summary['vpwr'] * femto:8.3f} fJ")
    print(f"(b) VPWR + inputs net   {summary['vpwr_plus_inputs_net'] * femto:8.3f} fJ")
    print(f"(c) VPWR + rising VDD Q {summary['vpwr_plus_inputs_rising'] * femto:8.3f} fJ")
    print(f"inputs net              {summary['inputs_net'] * femto:8.4f} fJ")
    print(f"inputs rising VDD Q     {summary['inputs_rising'] * femto:8.4f} fJ")
    print(f"held-high VDD Q         {summary['held_high'] * femto:8.4f} fJ")
    print(f"VPWR tail current       {summary['tail_min'] * 1e9:.2f} to {summary['tail_max'] * 1e9:.2f} nA")
    for pin, cap in summary["pin_cap"].items():
        print(f"pin cap {pin:<4}            {cap['mean'] * femto:8.4f} fF "
              f"(min {cap['min'] * femto:.4f}, max {cap['max'] * femto:.4f}, {cap['edges']} rises)")
    if summary["settle_problems"]:
        print("NOT SETTLED:")
        for problem in summary["settle_problems"]:
            print("  " + problem)
        return 1
    print("outputs settled         every change")
    return 0


if __name__ == "__main__":
    sys.exit(main())
