#!/usr/bin/env python3
# Inner loop margins

"""Phase margin of a loop inside a block, by Tian's method at one device terminal.

Each case names a loop, the block's subcircuit and its instance in vga_core, a device and
the terminal where the loop is broken, the mode, the gain and the input current:

    dac_loop:trim_dac:xdac:XMbuffer:g:run:8:1e-6

The netlist of the blocks is copied with the break inserted, the deck benches/margins.sp is
run twice (voltage, then current injection) and the worst margin of each loop is printed.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TERMINALS = {"d": 1, "g": 2, "s": 3, "b": 4}
DRIVING = ("d", "s")
MODES = {"run": 0, "cal": 1}
FALLBACK = re.compile(r"transient op", re.IGNORECASE)


class Case:
    def __init__(self, text):
        words = text.split(":")
        if len(words) != 8:
            raise measure.MeasureError(f"{text}: expected loop:subckt:instance:device:terminal:mode:gain:input")
        self.loop, self.subckt, self.instance, self.device, self.terminal, mode, gain, level = words
        if mode not in MODES:
            raise measure.MeasureError(f"{text}: mode must be run or cal")
        self.mode = MODES[mode]
        try:
            self.gain = int(gain)
            self.input = float(level)
        except ValueError:
            raise measure.MeasureError(f"{text}: gain and input must be numbers") from None
        self.name = f"{self.loop}_{mode}_g{self.gain}_{self.input:g}".replace("-", "m")


# Netlist

def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def insert_break(text, subckt, device, terminal):
    """Copy of the netlist with the device's terminal moved to tian_side and the probe added.

    A gate, bulk or numbered terminal is driven by its node; a drain or source drives it.
    Returns the new text and the driver and load nodes of the break, as named inside the
    subcircuit.
    """
    lines = logical_lines(text)
    inside = False
    ports = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if inside and keyword.startswith(".ends"):
            break
        if inside and keyword == device.lower():
            position = TERMINALS.get(terminal.lower())
            if position is None:
                if not terminal.isdigit():
                    raise measure.MeasureError(f"{terminal}: terminal must be d, g, s, b or a number")
                position = int(terminal)
            if position >= len(words) - 1:
                raise measure.MeasureError(f"{device} has no terminal {terminal}")
            node = words[position]
            if node == "0":
                raise measure.MeasureError(f"{device} {terminal} is on ground")
            words[position] = "tian_side"
            if terminal.lower() in DRIVING:
                # the device drives the node: the series source runs from the device to the node
                probe = [f"Vtian {node} tian_side dc 0 ac {{tian_v}}",
                         f"Itian 0 {node} dc 0 ac {{tian_i}}"]
                driver, load = "tian_side", node
            else:
                probe = [f"Vtian tian_side {node} dc 0 ac {{tian_v}}",
                         f"Itian 0 tian_side dc 0 ac {{tian_i}}"]
                driver, load = node, "tian_side"
            lines[index:index + 1] = [" ".join(words)] + probe
            return "\n".join(lines) + "\n", driver, load
    raise measure.MeasureError(f"no device {device} in subcircuit {subckt}")


def read_ports(text):
    """Ports of every subcircuit in a netlist."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def top_vector(node, block_ports, instance, core_text, deck_text):
    """The name, seen from the deck, of a node of a block instance inside vga_core.

    An inner node is named through the hierarchy. A port is followed to the net that
    vga_core gives it and, where that net is a port of vga_core, to the deck's net.
    """
    if node.lower() not in block_ports:
        return f"xcore.{instance}.{node}".lower()
    core_ports = read_ports(core_text).get("vga_core")
    instance_nodes = None
    for line in logical_lines(core_text):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            instance_nodes = [word.lower() for word in words[1:-1]]
    if core_ports is None or instance_nodes is None:
        raise measure.MeasureError(f"no instance {instance} in vga_core")
    if len(instance_nodes) != len(block_ports):
        raise measure.MeasureError(f"{instance} has {len(instance_nodes)} nodes for {len(block_ports)} ports")
    net = instance_nodes[block_ports.index(node.lower())]
    if net not in core_ports:
        return f"xcore.{net}"
    for line in logical_lines(deck_text):
        words = line.split()
        if words and words[0].lower() == "xcore":
            return words[1 + core_ports.index(net)].lower()
    raise measure.MeasureError("the deck has no Xcore instance")


# Runs

def run_deck(template, header, netlist, case, injection, folder):
    """Run one injection of one case; return the rows that the deck wrote."""
    output = os.path.join(folder, f"margins_{case.name}_{injection}.txt")
    if injection == "v":
        vectors = f"v({case.driver_vector}) v({case.load_vector})"
        tian = "tian_v=1 tian_i=0"
    else:
        vectors = f"i(v.xcore.{case.instance}.vtian)"
        tian = "tian_v=0 tian_i=1"
    parameters = f"mode={case.mode} gsel={case.gain} ipd={case.input:g} code=32 {tian}"
    deck = (template.replace("__HEADER__", header).replace("__NETLIST__", netlist)
            .replace("__PARAMETERS__", parameters).replace("__OUTPUT__", output)
            .replace("__VECTORS__", vectors))
    path = os.path.join(folder, f"margins_{case.name}_{injection}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise measure.MeasureError(f"{case.name}: ngspice exited with {result.returncode}")
    if FALLBACK.search(log):
        raise measure.MeasureError(f"{case.name}: the operating point fell back to a transient one")
    return measure.read_table(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default="benches/margins.sp")
    parser.add_argument("--core", default="spice/vga_core.spice")
    parser.add_argument("cases", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR", ".")
        if not header or not netlist:
            raise measure.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        with open(netlist) as handle:
            netlist_text = handle.read()
        with open(arguments.deck) as handle:
            template = handle.read()
        with open(arguments.core) as handle:
            core_text = handle.read()

        worst = {}
        for text in arguments.cases:
            case = Case(text)
            print(f"margins: {case.name}, break at {case.device} {case.terminal} in {case.subckt}",
                  file=sys.stderr)
            broken, driver, load = insert_break(netlist_text, case.subckt, case.device, case.terminal)
            block_ports = read_ports(netlist_text).get(case.subckt.lower(), [])
            case.driver_vector = top_vector(driver, block_ports, case.instance, core_text, template)
            case.load_vector = top_vector(load, block_ports, case.instance, core_text, template)
            broken_path = os.path.join(folder, f"margins_{case.name}.spice")
            with open(broken_path, "w") as handle:
                handle.write(broken)
            voltage_rows = run_deck(template, header, broken_path, case, "v", folder)
            current_rows = run_deck(template, header, broken_path, case, "i", folder)
            result = measure.margins(measure.tian_loop_gain(voltage_rows, current_rows))
            print(f"margins: {case.name}: crossover {result['crossover_hz'] / 1e6:.4f} MHz, "
                  f"phase margin {result['phase_margin_deg']:.1f} deg, "
                  f"gain margin {result['gain_margin_db']:.1f} dB", file=sys.stderr)
            margin = result["phase_margin_deg"]
            if case.loop not in worst or margin < worst[case.loop]:
                worst[case.loop] = margin
    except (measure.MeasureError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for loop, margin in worst.items():
        print(f"{loop}_margin_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
