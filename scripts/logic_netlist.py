#!/usr/bin/env python3
"""Map rtl/ttd_ctrl.sv onto sg13g2 standard cells and write it as a SPICE subcircuit."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

PORTS = ["vdd_logic", "gnd", "coarse0", "coarse1", "coarse2", "upd", "rst_n",
         "thru1", "split1", "thru2", "split2", "en2", "en3", "gm1", "gm2", "gm3", "gm4"]
SUPPLIES = {"VDD": "vdd_logic", "VSS": "gnd"}


def run_yosys(rtl, top, liberty, json_path, log_path):
    # Yosys's own frontend turns the clear into an $adlatch, which maps onto
    # sg13g2_dlhrq_1. read_slang lowers it to a plain latch behind gates on D
    # and GATE, and that version races at the release of rst_n.
    #
    # iopadmap gives each output a buffer of its own. Without it the outputs
    # that decode alike (en2 and gm1, for example) share one net, and a
    # block's kickback on its control would reach the other block's gates.
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {rtl}",
        f"hierarchy -check -top {top}",
        "synth -flatten -top " + top,
        f"dfflibmap -liberty {liberty}",
        "opt",
        f"abc -liberty {liberty}",
        "setundef -zero",
        "splitnets",
        "opt_clean -purge",
        "iopadmap -bits -outpad sg13g2_buf_1 A:X",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "insbuf -buf sg13g2_buf_1 A X",
        f"tee -o {os.path.splitext(json_path)[0]}_stat.txt stat -liberty {liberty}",
        "check -assert -mapped",
        f"write_json {json_path}",
        "",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    with tempfile.NamedTemporaryFile("w", suffix=".ys", dir="/tmp", delete=False) as handle:
        handle.write(script)
        script_path = handle.name
    try:
        result = subprocess.run(["yosys", "-q", "-l", log_path, "-s", script_path],
                                env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=600)
    finally:
        os.unlink(script_path)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        sys.exit(f"yosys failed, see {log_path}")


def kit_subcircuits(path):
    """Return {cell: (pins, text)} for every .subckt of the kit's SPICE file."""
    cells = {}
    name = None
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name, pins, lines = words[1], words[2:], [line]
            elif name is not None:
                lines.append(line)
                if words and words[0].lower() == ".ends":
                    cells[name] = (pins, "".join(lines))
                    name = None
    return cells


def net_names(module):
    """Name every signal bit: port names first, then public nets, then numbered nets."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, int) and bit not in names:
                names[bit] = name
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            base = re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"\1", net))
            name = base if len(bits) == 1 else f"{base}{index}"
            if isinstance(bit, int) and bit not in names:
                names[bit] = name
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    names[bit] = f"net{bit}"
    return names


def check_output_drivers(module, names):
    """Exit unless every output port has a net of its own, driven by one cell and loading none."""
    drivers = {}
    loads = {}
    for cell_name, cell in module["cells"].items():
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if pin not in directions:
                sys.exit(f"{cell_name} ({cell['type']}) pin {pin} has no direction")
            table = drivers if directions[pin] == "output" else loads
            for bit in bits:
                table.setdefault(bit, []).append(cell_name)

    owners = {}
    for port, info in module["ports"].items():
        if info["direction"] != "output":
            continue
        for index, bit in enumerate(info["bits"]):
            name = port if len(info["bits"]) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                sys.exit(f"output {name} is tied to {bit}, not driven by a cell")
            if bit in owners:
                sys.exit(f"outputs {owners[bit]} and {name} share net {names[bit]}")
            owners[bit] = name
            if len(drivers.get(bit, [])) != 1:
                sys.exit(f"output {name} has {len(drivers.get(bit, []))} driving cells")
            if bit in loads:
                sys.exit(f"output {name} also feeds {', '.join(sorted(loads[bit]))} inside the logic")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default="rtl/ttd_ctrl.sv")
    parser.add_argument("--top", default="ttd_ctrl")
    parser.add_argument("--out", default="build/logic/ttd_ctrl.sp")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    stdcell = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    liberty = os.path.join(stdcell, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    kit_spice = os.path.join(stdcell, "spice", "sg13g2_stdcell.spice")

    out_dir = os.path.dirname(args.out) or "."
    os.makedirs(out_dir, exist_ok=True)
    json_path = os.path.join(out_dir, f"{args.top}.json")
    run_yosys(args.rtl, args.top, liberty, json_path, os.path.join(out_dir, f"{args.top}_yosys.log"))

    with open(json_path) as handle:
        module = json.load(handle)["modules"][args.top]
    kit = kit_subcircuits(kit_spice)
    names = net_names(module)

    # port order of the subcircuit
    rtl_ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        rtl_ports += [port] if len(bits) == 1 else [f"{port}{i}" for i in range(len(bits))]
    if rtl_ports != PORTS[2:]:
        sys.exit(f"RTL ports {rtl_ports} differ from {PORTS[2:]}")

    check_output_drivers(module, names)

    # cell instances in the kit's pin order
    instances = []
    used = []
    cells = sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0]))
    for number, (cell_name, cell) in enumerate(cells, start=1):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"{kind} has no subcircuit in {kit_spice}")
        pins, _ = kit[kind]
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"{cell_name} ({kind}) pin {pin} is not connected to one net")
            nodes.append(names[bits[0]])
        extra = set(cell["connections"]) - set(pins)
        if extra:
            sys.exit(f"{cell_name} ({kind}) has pins {sorted(extra)} that the kit lacks")
        instances.append(f"x{number} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)

    script = os.path.relpath(__file__)
    with open(args.out, "w") as handle:
        handle.write(f"* ttd_ctrl, generated by {script} from {args.rtl}: do not edit\n")
        handle.write(f".subckt {args.top} {' '.join(PORTS)}\n")
        for line in instances:
            handle.write(line + "\n")
        handle.write(f".ends {args.top}\n\n")
        handle.write("* sg13g2 standard cells, copied from the kit\n")
        for kind in sorted(used):
            handle.write(kit[kind][1])
            handle.write("\n")

    print(f"{args.out}: {len(instances)} cells ({', '.join(sorted(used))})")


if __name__ == "__main__":
    main()
