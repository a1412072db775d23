"""RF model check of a simulated netlist."""

import argparse
import os
import sys

from .measure import MeasureError, exit_status

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(lines, cell):
    """Lines between .subckt CELL and its .ends."""
    body, inside = None, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            if body is not None:
                raise MeasureError(f"subcircuit {cell} is defined twice")
            body, inside = [], True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if body is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return body


def number(text, name, device):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{device}: {name}={text} is not a number") from error
    return value


def transistors(body):
    """(name, drain, gate, source, fingers, rfmode) of each MOS in a subcircuit."""
    devices = []
    for line in body:
        words = line.split()
        if words[0][0] not in "xXmM":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if not nodes or nodes[-1].lower() not in MOS_MODELS:
            continue
        if len(nodes) != 5:
            raise MeasureError(f"{words[0]}: a transistor needs four nets, found {len(nodes) - 1}")
        drain, gate, source = (node.lower() for node in nodes[:3])
        fingers = number(params.get("ng", "1"), "ng", words[0]) * number(params.get("m", "1"), "m", words[0])
        rfmode = number(params.get("rfmode", "0"), "rfmode", words[0]) == 1
        devices.append((words[0], drain, gate, source, int(round(fingers)), rfmode))
    return devices


def on_net(node, nets):
    """True where node is one of nets or a piece of one (NET__n from an rc extraction)."""
    return node in nets or node.split("__")[0] in nets


def rf_fingers(netlist_text, cell, nets):
    """Fingers of the RF transistors of a cell, and those among them without rfmode=1.

    A transistor is an RF one when its drain or source lies on one of nets.
    """
    nets = {net.lower() for net in nets}
    devices = transistors(subckt_body(logical_lines(netlist_text), cell))
    if not devices:
        raise MeasureError(f"subcircuit {cell} holds no transistor")
    rf = [device for device in devices if on_net(device[1], nets) or on_net(device[3], nets)]
    missing = [device for device in rf if not device[5]]
    return sum(device[4] for device in rf), sum(device[4] for device in missing), missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasor.rfmode")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--nets", required=True, help="comma-separated RF nets of the cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)

    def check():
        if not args.netlist:
            raise MeasureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"cannot read {args.netlist}: {error.strerror}") from error
        except UnicodeDecodeError as error:
            raise MeasureError(f"{args.netlist} is not a text netlist") from error
        print(f"reading {args.cell} from {args.netlist}")
        total, without, missing = rf_fingers(text, args.cell, args.nets.split(","))
        for name, drain, gate, source, fingers, _ in missing:
            print(f"no rfmode=1: {name} ({drain} {gate} {source}, {fingers} fingers)")
        print(f"{args.cell}_rf_fingers = {total}")
        print(f"{args.cell}_rf_fingers_without_rfmode = {without}")

    return exit_status(check)


if __name__ == "__main__":
    sys.exit(main())
