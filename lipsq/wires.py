"""Wire-load check of the block netlists."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

UNIT_LOAD_FF = 0.15
GROUND = {"0", "gnd"}
LOAD_TARGETS = GROUND | {"vss"}
WIRE_VALUE = re.compile(r"^\{([0-9]*\.?[0-9]+)f\*wire\}$", re.IGNORECASE)
WIRE_PARAMETER = re.compile(r"^\.param\s+wire\s*=\s*[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$", re.IGNORECASE)
DIRECTIVES = {".subckt", ".ends", ".param", ".global", ".model"}
ELEMENTS = "nrcxv"


class NetlistError(ValueError):
    pass


@dataclass
class Statement:
    path: str
    line: int
    text: str
    comments: list


@dataclass
class Device:
    name: str
    nodes: list
    value: str
    extra: list
    statement: Statement


@dataclass
class Subcircuit:
    name: str
    ports: list
    path: str
    line: int
    devices: list = field(default_factory=list)
    spelling: dict = field(default_factory=dict)

    def port_keys(self):
        return [port.lower() for port in self.ports]


@dataclass
class NetlistFile:
    path: str
    subcircuits: list
    parameters: bool
    globals: set = field(default_factory=set)


def tokens(text):
    """Split a statement on blanks, keeping braces, parentheses and quotes whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    found = []
    current = ""
    depth = 0
    quote = False
    for char in text:
        if char == "'":
            quote = not quote
        elif not quote and char in "({":
            depth += 1
        elif not quote and char in ")}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced '{char}'")
        if char.isspace() and depth == 0 and not quote:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise NetlistError("unbalanced brace, parenthesis or quote")
    if current:
        found.append(current)
    return found


def statements(path, text):
    """Join continuation lines and keep the comment block above each statement."""
    found = []
    comments = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line:
            comments = []
        elif line.startswith("*"):
            comments.append(line[1:].strip())
        elif line.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            found[-1].text += " " + line[1:].strip()
        else:
            found.append(Statement(path, number, line, comments))
            comments = []
    return found


def split_positional(statement, parts):
    """Positional tokens, then key=value tokens; a positional after a parameter is garbled."""
    positional = []
    extra = []
    for part in parts:
        if "=" in part or part.lower() == "params:":
            extra.append(part)
        elif extra:
            raise NetlistError(f"{where(statement)}: '{part}' follows the parameters")
        else:
            positional.append(part)
    return positional, extra


def where(statement):
    return f"{statement.path}:{statement.line}"


def device(statement, parts):
    name = parts[0]
    kind = name[0].lower()
    if kind not in ELEMENTS:
        raise NetlistError(f"{where(statement)}: unsupported element {name}")
    positional, extra = split_positional(statement, parts[1:])

    # nodes come first, then the model, value or subcircuit
    if kind in "rc":
        if len(positional) != 3:
            raise NetlistError(f"{where(statement)}: {name} needs two nodes and a value")
        return Device(name, positional[:2], positional[2], extra, statement)
    if kind == "v":
        if len(positional) < 3:
            raise NetlistError(f"{where(statement)}: {name} needs two nodes and a value")
        return Device(name, positional[:2], " ".join(positional[2:]), extra, statement)
    if kind == "n" and len(positional) < 3:
        raise NetlistError(f"{where(statement)}: {name} needs two or more nodes and a model")
    if kind == "x" and len(positional) < 2:
        raise NetlistError(f"{where(statement)}: {name} needs nodes and a subcircuit name")
    return Device(name, positional[:-1], positional[-1], extra, statement)


def parse(path):
    """Read one file into its subcircuits, or raise NetlistError."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    if not text.strip():
        raise NetlistError(f"{path}: empty file")

    subcircuits = []
    current = None
    other = []
    globals = set()
    for statement in statements(path, text):
        parts = tokens_at(statement)
        keyword = parts[0].lower()

        # directives
        if keyword.startswith("."):
            if keyword not in DIRECTIVES:
                raise NetlistError(f"{where(statement)}: unsupported statement {parts[0]}")
            if keyword == ".subckt":
                if current:
                    raise NetlistError(f"{where(statement)}: .subckt inside {current.name}")
                positional, _ = split_positional(statement, parts[1:])
                if not positional:
                    raise NetlistError(f"{where(statement)}: .subckt without a name")
                current = Subcircuit(positional[0], positional[1:], path, statement.line)
                for port in current.ports:
                    current.spelling.setdefault(port.lower(), port)
            elif keyword == ".global":
                globals.update(part.lower() for part in parts[1:])
                other.append(statement)
            elif keyword == ".ends":
                if not current:
                    raise NetlistError(f"{where(statement)}: .ends without .subckt")
                if len(parts) > 1 and parts[1].lower() != current.name.lower():
                    raise NetlistError(f"{where(statement)}: .ends {parts[1]} closes {current.name}")
                subcircuits.append(current)
                current = None
            elif not current:
                other.append(statement)
            continue

        # devices
        if not current:
            raise NetlistError(f"{where(statement)}: {parts[0]} outside a subcircuit")
        found = device(statement, parts)
        if any(known.name.lower() == found.name.lower() for known in current.devices):
            raise NetlistError(f"{where(statement)}: {found.name} is defined twice in {current.name}")
        current.devices.append(found)
        for node in found.nodes:
            current.spelling.setdefault(node.lower(), node)

    if current:
        raise NetlistError(f"{path}:{current.line}: .subckt {current.name} is never closed")
    if subcircuits:
        return NetlistFile(path, subcircuits, False, globals)

    # a wire parameter include sets nothing but the wire parameter
    # Its title must name the wire loads, so a stray file of comments still fails.
    title = text.lstrip().splitlines()[0].lower()
    if "wire load" in title and all(WIRE_PARAMETER.match(item.text) for item in other):
        return NetlistFile(path, [], True)
    raise NetlistError(f"{path}: no subcircuit")


def tokens_at(statement):
    try:
        return tokens(statement.text)
    except NetlistError as error:
        raise NetlistError(f"{where(statement)}: {error}") from error


def wire_multiple(capacitor):
    """Multiple of the unit load that a capacitor is, 0 for none, or raise on a malformed one."""
    if "wire" not in capacitor.value.lower():
        return 0
    statement = capacitor.statement
    found = WIRE_VALUE.match(capacitor.value.replace(" ", ""))
    if not found or capacitor.extra:
        raise NetlistError(f"{where(statement)}: {capacitor.name} value {capacitor.value} "
                           f"is not a wire load of the form {{0.15f*wire}}")
    multiple = float(found.group(1)) / UNIT_LOAD_FF
    if multiple < 0.5 or abs(multiple - round(multiple)) > 1e-6:
        raise NetlistError(f"{where(statement)}: {capacitor.name} value {capacitor.value} "
                           f"is not a whole multiple of 0.15 fF")

    # a larger load needs its reason in a sentence directly above it
    if round(multiple) > 1 and not any(line.endswith(".") for line in statement.comments):
        raise NetlistError(f"{where(statement)}: {capacitor.name} is {round(multiple)} wire loads "
                           f"with no sentence above it that gives the reason")
    return round(multiple)


class Design:
    def __init__(self, files):
        self.files = files
        self.subcircuits = {}
        self.errors = []
        self.loads = {}
        self.globals = set().union(*(netlist.globals for netlist in files))
        for netlist in files:
            for subcircuit in netlist.subcircuits:
                key = subcircuit.name.lower()
                if key in self.subcircuits:
                    first = self.subcircuits[key]
                    self.errors.append(f"{subcircuit.path}:{subcircuit.line}: subcircuit "
                                       f"{subcircuit.name} is also defined in {first.path}")
                    continue
                self.subcircuits[key] = subcircuit

    def local_nets(self, subcircuit):
        ports = set(subcircuit.port_keys())
        supplies = GROUND | self.globals
        nets = [net for net in subcircuit.spelling if net not in ports and net not in supplies]
        return sorted(nets)

    def loaded(self, subcircuit, stack=()):
        """Nets of a subcircuit that carry a wire load, in it or in a block below."""
        key = subcircuit.name.lower()
        if key in self.loads:
            return self.loads[key]
        if key in stack:
            raise NetlistError(f"{subcircuit.path}:{subcircuit.line}: {subcircuit.name} "
                               f"instantiates itself")
        loads = {}
        for item in subcircuit.devices:
            kind = item.name[0].lower()
            nodes = [node.lower() for node in item.nodes]

            # capacitor from the net to VSS or 0
            if kind == "c" and wire_multiple(item):
                first, second = nodes
                if second in LOAD_TARGETS:
                    loads.setdefault(first, set()).add(second)
                elif first in LOAD_TARGETS:
                    loads.setdefault(second, set()).add(first)
                else:
                    raise NetlistError(f"{where(item.statement)}: wire load {item.name} "
                                       f"goes to {item.nodes[1]}, not to VSS or 0")

            # loads that a block below puts on its ports
            if kind == "x":
                child = self.child(item)
                ports = child.port_keys()
                mapping = dict(zip(ports, nodes))
                for net, targets in self.loaded(child, stack + (key,)).items():
                    if net not in mapping:
                        continue
                    for target in targets:
                        outer = mapping.get(target, target)
                        if outer in LOAD_TARGETS:
                            loads.setdefault(mapping[net], set()).add(outer)
        self.loads[key] = loads
        return loads

    def child(self, instance):
        name = instance.value.lower()
        if name not in self.subcircuits:
            raise NetlistError(f"{where(instance.statement)}: {instance.name} uses {instance.value}, "
                               f"which no given file defines")
        child = self.subcircuits[name]
        if len(child.ports) != len(instance.nodes):
            raise NetlistError(f"{where(instance.statement)}: {instance.name} has "
                               f"{len(instance.nodes)} nodes for the {len(child.ports)} ports "
                               f"of {child.name}")
        return child

    def reaches(self, subcircuit, net):
        """Ports of blocks below that a net of a subcircuit connects to."""
        found = []
        for item in subcircuit.devices:
            if item.name[0].lower() != "x" or item.value.lower() not in self.subcircuits:
                continue
            child = self.subcircuits[item.value.lower()]
            for port, node in zip(child.ports, item.nodes):
                if node.lower() == net:
                    found.append(f"{child.name} {port}")
        return found

    def check(self, subcircuit):
        """Count of local nets and one message for each net with no load."""
        loads = self.loaded(subcircuit)
        missing = []
        nets = self.local_nets(subcircuit)
        for net in nets:
            if net in loads:
                continue
            message = f"{subcircuit.name} net {subcircuit.spelling[net]} has no wire load"
            reached = self.reaches(subcircuit, net)
            if reached:
                message += f" (reaches {', '.join(reached)})"
            missing.append(message)
        return len(nets), missing


def check_files(paths, report=print):
    """Check the given files together and return the exit status."""
    files = []
    errors = []
    for path in paths:
        try:
            files.append(parse(path))
        except NetlistError as error:
            errors.append(str(error))
            report(str(error))
    design = Design(files)
    for error in design.errors:
        report(error)
    errors += design.errors

    # judge each file on its own line
    total = 0
    missing_count = 0
    for netlist in files:
        if netlist.parameters:
            report(f"{netlist.path}: wire parameter include, no subcircuit")
            continue
        nets = 0
        unloaded = 0
        names = []
        for subcircuit in netlist.subcircuits:
            try:
                count, missing = design.check(subcircuit)
            except NetlistError as error:
                # a fault in a block below stops every level above it, so say it once
                if str(error) not in errors:
                    errors.append(str(error))
                    report(str(error))
                continue
            nets += count
            unloaded += len(missing)
            names.append(subcircuit.name)
            for message in missing:
                report(f"{netlist.path}: {message}")
        if names:
            report(f"{netlist.path}: {nets - unloaded} of {nets} local nets loaded ({', '.join(names)})")
        total += nets
        missing_count += unloaded

    # sum up
    if not errors and not missing_count:
        report(f"wire loads: {total} nets, all loaded")
        return 0
    problems = []
    if errors:
        problems.append(f"{len(errors)} netlist error{'s' if len(errors) != 1 else ''}")
    if missing_count:
        problems.append(f"{missing_count} net{'s' if missing_count != 1 else ''} with no load")
    report(f"wire loads failed: {', '.join(problems)}")
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the wire load on every local net.")
    parser.add_argument("netlists", nargs="+", help="block netlists, checked together")
    arguments = parser.parse_args(argv)
    return check_files(arguments.netlists, report=lambda line: print(line, flush=True))


if __name__ == "__main__":
    sys.exit(main())
