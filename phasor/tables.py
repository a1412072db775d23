"""Phase tables of the channel, as decks and logic read them."""

import re
import sys

from .measure import MeasureError, exit_status

DIRECTIONS = ("tx", "rx")
COLUMNS = ("inv_i", "inv_q", "code_i", "code_q")
LIMITS = {"inv_i": 1, "inv_q": 1, "code_i": 15, "code_q": 15}
STATES = 16

COMPOSE = re.compile(r"^compose\s+(tx|rx)_(inv_i|inv_q|code_i|code_q)\s+values\s+(.*)$")
MAX_STATE = re.compile(r"^let\s+(tx|rx)_max_state\s*=\s*(\S+)$")


def read(path):
    """Read tables/phase_table.ngs into {direction: [(inv_i, inv_q, code_i, code_q)] * 16}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    columns, max_states = {}, {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        compose, max_state = COMPOSE.match(line), MAX_STATE.match(line)
        try:
            if compose:
                direction, name, values = compose.groups()
                columns[(direction, name)] = [int(value) for value in values.split()]
            elif max_state:
                max_states[max_state.group(1)] = int(max_state.group(2))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a table line: {line}") from None

    tables = {}
    for direction in DIRECTIONS:
        for name in COLUMNS:
            values = columns.get((direction, name))
            if values is None:
                raise MeasureError(f"{path}: no {direction}_{name} row")
            if len(values) != STATES:
                raise MeasureError(f"{path}: {direction}_{name} has {len(values)} entries, not {STATES}")
            if any(value < 0 or value > LIMITS[name] for value in values):
                raise MeasureError(f"{path}: {direction}_{name} holds a value out of range")
        if not 0 <= max_states.get(direction, -1) < STATES:
            raise MeasureError(f"{path}: {direction}_max_state is missing or out of range")
        tables[direction] = list(zip(*(columns[(direction, name)] for name in COLUMNS)))
    return tables


def systemverilog(tables, source):
    """The tables as a SystemVerilog include of two lookup functions."""
    lines = ["// Phase tables of jerboa-phasor for phase_ctrl.",
             f"// Generated from {source} by phasor/tables.py through 'make tables'; do not edit.",
             "// Each entry is {inv_i, inv_q, code_i[3:0], code_q[3:0]}."]
    for direction in DIRECTIONS:
        lines += ["", f"function automatic logic [9:0] {direction}_entry(input logic [3:0] state);",
                  "  case (state)"]
        for state, (inv_i, inv_q, code_i, code_q) in enumerate(tables[direction]):
            lines.append(f"    4'd{state}: {direction}_entry = {{1'b{inv_i}, 1'b{inv_q}, "
                         f"4'd{code_i}, 4'd{code_q}}};")
        lines += [f"    default: {direction}_entry = 10'd0;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m phasor.tables TABLE.ngs OUTPUT.svh", file=sys.stderr)
        return 2
    source, output = argv

    def write():
        text = systemverilog(read(source), source)
        with open(output, "w") as handle:
            handle.write(text)
        print(f"tables: {output} written from {source}")

    return exit_status(write)


if __name__ == "__main__":
    sys.exit(main())
