#!/usr/bin/env python3
"""Zero-delay Verilog models of the standard cells of a netlist, from their Liberty functions."""
import argparse
import gzip
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(", re.MULTILINE)
ATTRIBUTE = re.compile(r'(?<![\w.])([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^;"\s]+)\s*;')
GROUP = re.compile(r'([A-Za-z_]\w*)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{')
TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01]|[!*+^()])")
KEYWORDS = {"module", "endmodule", "input", "output", "wire", "reg", "assign", "always"}


class CellError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as handle:
                return handle.read()
        return path.read_text()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error.strerror or error}") from error


def closing(text, start):
    """Index just past the brace that closes the one opened before start."""
    depth = 1
    for match in re.finditer(r"[{}]", text[start:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return start + match.end()
    raise CellError("unbalanced braces in Liberty")


def split_group(body):
    """Attributes and groups at the top level of one group's body."""
    groups = []
    flat = []
    position = 0
    while True:
        match = GROUP.search(body, position)
        if not match:
            flat.append(body[position:])
            break
        flat.append(body[position:match.start()])
        end = closing(body, match.end())
        groups.append((match.group(1), match.group(2).strip(), body[match.end():end - 1]))
        position = end
    attributes = {}
    for name, value in ATTRIBUTE.findall("".join(flat)):
        attributes[name] = value.strip('"').strip()
    return attributes, groups


def cells_of(liberty_text, wanted):
    """{cell name: body} for the wanted cells found in one Liberty file."""
    found = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)\s*\{", liberty_text):
        name = match.group(1)
        if name in wanted:
            found[name] = liberty_text[match.end():closing(liberty_text, match.end()) - 1]
    return found


def expression(function, names):
    """A Liberty boolean function as a Verilog expression over the given names."""
    tokens = []
    position = 0
    function = function.strip()
    while position < len(function):
        match = TOKEN.match(function, position)
        if not match:
            raise CellError(f"cannot read function {function!r}")
        tokens.append(match.group(1))
        position = match.end()
    out = []
    previous = None
    for token in tokens:
        operand = token not in "!*+^()" or token in "01"
        # Liberty's implicit AND by juxtaposition is not used by this kit, so it is refused.
        if (operand or token in "!(") and previous is not None and (previous not in "!*+^(" or previous in "01"):
            raise CellError(f"implicit AND in function {function!r}")
        if token in "01":
            out.append(f"1'b{token}")
        elif operand:
            if token not in names:
                raise CellError(f"function {function!r} names unknown pin {token}")
            out.append(token)
        else:
            out.append({"!": "~", "*": " & ", "+": " | ", "^": " ^ "}.get(token, token))
        previous = token
    if not out:
        raise CellError("empty function")
    return "".join(out)


def model(name, body):
    """Verilog module of one cell."""
    attributes, groups = split_group(body)
    pins = {}
    for kind, argument, pin_body in groups:
        if kind == "pin":
            pin_attributes, _ = split_group(pin_body)
            pins[argument] = pin_attributes
    inputs = [pin for pin, a in pins.items() if a.get("direction") == "input"]
    outputs = [pin for pin, a in pins.items() if a.get("direction") == "output"]
    if not outputs:
        raise CellError(f"{name} has no output pin")
    lines = [f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {pin};" for pin in inputs]
    lines += [f"  output {pin};" for pin in outputs]
    names = set(inputs)

    gating = attributes.get("clock_gating_integrated_cell")
    sequential = [(kind, argument, b) for kind, argument, b in groups if kind in ("ff", "latch")]
    if gating:
        if gating not in ("latch_posedge", "latch_posedge_precontrol"):
            raise CellError(f"{name}: clock gate style {gating} has no model")
        clock = [p for p, a in pins.items() if a.get("clock_gate_clock_pin") == "true"]
        enable = [p for p, a in pins.items() if a.get("clock_gate_enable_pin") == "true"]
        test = [p for p, a in pins.items() if a.get("clock_gate_test_pin") == "true"]
        gated = [p for p, a in pins.items() if a.get("clock_gate_out_pin") == "true"]
        if len(clock) != 1 or len(enable) != 1 or len(gated) != 1 or len(test) > 1:
            raise CellError(f"{name}: clock gate pins not found")
        enabled = enable[0] + (f" | {test[0]}" if test else "")
        lines += ["  reg open_q;",
                  f"  always_latch if (!{clock[0]}) open_q <= {enabled};",
                  f"  assign {gated[0]} = {clock[0]} & open_q;",
                  "endmodule"]
        return "\n".join(lines)

    if len(sequential) > 1:
        raise CellError(f"{name} has more than one ff or latch")
    for kind, argument, group_body in sequential:
        state, inverse = [s.strip() for s in argument.split(",")]
        group_attributes, _ = split_group(group_body)
        names |= {state, inverse}
        lines += [f"  reg {state};", f"  wire {inverse} = ~{state};"]
        if kind == "latch":
            enable = expression(group_attributes["enable"], set(inputs))
            data = expression(group_attributes["data_in"], set(inputs))
            if "clear" in group_attributes or "preset" in group_attributes:
                raise CellError(f"{name}: latch with clear or preset has no model")
            lines.append(f"  always_latch if ({enable}) {state} <= {data};")
            continue
        clocked = expression(group_attributes["clocked_on"], set(inputs))
        following = expression(group_attributes["next_state"], set(inputs))
        lines.append(f"  wire clock_w = {clocked};")
        events = ["posedge clock_w"]
        branches = []
        clear = group_attributes.get("clear")
        preset = group_attributes.get("preset")
        if clear:
            lines.append(f"  wire clear_w = {expression(clear, set(inputs))};")
            events.append("posedge clear_w")
        if preset:
            lines.append(f"  wire preset_w = {expression(preset, set(inputs))};")
            events.append("posedge preset_w")
        if clear and preset:
            both = {"L": "1'b0", "H": "1'b1"}.get(group_attributes.get("clear_preset_var1"))
            if both is None:
                raise CellError(f"{name}: clear and preset together have no defined state")
            branches.append(f"if (clear_w && preset_w) {state} <= {both};")
        if clear:
            branches.append(f"if (clear_w) {state} <= 1'b0;")
        if preset:
            branches.append(f"if (preset_w) {state} <= 1'b1;")
        branches.append(f"{state} <= {following};")
        lines.append(f"  always @({' or '.join(events)})")
        lines.append("    " + "\n    else ".join(branches))

    for pin in outputs:
        function = pins[pin].get("function") or pins[pin].get("state_function")
        if not function:
            raise CellError(f"{name}: output {pin} has no function")
        lines.append(f"  assign {pin} = {expression(function, names)};")
    lines.append("endmodule")
    return "\n".join(lines)


def used_cells(netlist_text):
    """Cell names instantiated in a flat netlist, with those that have no connection apart."""
    used = set()
    for match in INSTANCE.finditer(netlist_text):
        kind = match.group(1)
        if kind not in KEYWORDS:
            used.add(kind)
    empty = set(re.findall(r"^\s*([A-Za-z_]\w*)\s+\S+\s*\(\s*\)\s*;", netlist_text, re.MULTILINE))
    return used, empty


def models(netlist_text, liberty_texts, top):
    used, empty = used_cells(netlist_text)
    used.discard(top)
    bodies = {}
    for text in liberty_texts:
        bodies.update(cells_of(text, used))
    out = ["// Generated by scripts/cell_models.py from the kit's Liberty; zero delay, for activity only"]
    for name in sorted(used):
        if name in bodies:
            out.append(model(name, bodies[name]))
        elif name in empty:
            out.append(f"module {name};\nendmodule")
        else:
            raise CellError(f"no Liberty cell {name}")
    return "\n\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--top", default="rx_digital")
    args = parser.parse_args()
    try:
        text = models(read_text(args.netlist), [read_text(path) for path in args.liberty], args.top)
    except CellError as error:
        print(f"cell_models: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
