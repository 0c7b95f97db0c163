#!/usr/bin/env python3
"""Check that the loop bench's opened copy of Goalder matches the top and core levels."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OPENED = (("gx", "gy"), ("vx", "vy"))
CHECKED = ("goalder", "goalder_core", "goalder_open")


class CopyError(Exception):
    pass


def read_subckts(text, source):
    """Return {name: (ports, [(instance, cell, nets, params)])} from SPICE text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CopyError(f"{source}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    others = {}
    current = None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise CopyError(f"{source}: .subckt {tokens[1]} inside .subckt {current}")
            current = tokens[1]
            subckts[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = tuple(sorted(t for t in tokens[1:] if "=" in t))
            if len(words) < 2:
                raise CopyError(f"{source}: instance without nets or cell: {line.strip()}")
            subckts[current][1].append((tokens[0], words[-1], tuple(words[:-1]), params))
        elif current is not None:
            others.setdefault(current, []).append(line.strip())
    for name in CHECKED:
        if name in others:
            raise CopyError(f"{source}: a line other than an instance in .subckt {name}: {others[name][0]}")
    return subckts


def flatten(subckts, top, expand):
    """Instances of top with each instance of a cell in expand replaced by its own instances."""
    ports, instances = subckts[top]
    flat = {}
    for name, cell, nets, params in instances:
        if cell in expand:
            if cell not in subckts:
                raise CopyError(f"no .subckt {cell}")
            inner_ports, inner = subckts[cell]
            if len(inner_ports) != len(nets):
                raise CopyError(f"{name} gives {len(nets)} nets to {cell}, which has {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, nets))
            for inner_name, inner_cell, inner_nets, inner_params in inner:
                if inner_name in flat:
                    raise CopyError(f"instance {inner_name} of {cell} clashes with one of {top}")
                flat[inner_name] = (inner_cell, tuple(mapping.get(n, n) for n in inner_nets), inner_params)
        else:
            if name in flat:
                raise CopyError(f"instance {name} appears twice in {top}")
            flat[name] = (cell, nets, params)
    return ports, flat


def compare(top_text, core_text, loop_text):
    """Return a list of differences between goalder_open and goalder with goalder_core inlined."""
    subckts = read_subckts(core_text, "core")
    subckts.update(read_subckts(top_text, "top"))
    loop = read_subckts(loop_text, "loop")
    for name, where in (("goalder", subckts), ("goalder_core", subckts), ("goalder_open", loop)):
        if name not in where:
            raise CopyError(f"no .subckt {name}")

    top_ports, top = flatten(subckts, "goalder", {"goalder_core"})
    open_ports, opened = loop["goalder_open"]
    opened_names = {net for pair in OPENED for net in pair}
    if open_ports[:len(top_ports)] != top_ports or set(open_ports[len(top_ports):]) != opened_names:
        return [f"goalder_open ports {' '.join(open_ports)} are not those of goalder plus GX GY VX VY"]

    differences = []
    mapping = {}
    open_instances = {}
    for name, cell, nets, params in opened:
        if name in open_instances:
            differences.append(f"instance {name} appears twice in goalder_open")
        open_instances[name] = (cell, nets, params)

    for name in sorted(set(top) | set(open_instances)):
        if name not in open_instances:
            differences.append(f"{name} is in goalder but not in goalder_open")
            continue
        if name not in top:
            differences.append(f"{name} is in goalder_open but not in goalder")
            continue
        cell, nets, params = top[name]
        open_cell, open_nets, open_params = open_instances[name]
        if open_cell != cell or open_params != params or len(open_nets) != len(nets):
            differences.append(f"{name}: {open_cell} {' '.join(open_params)} against {cell} {' '.join(params)}")
            continue
        for position, (net, open_net) in enumerate(zip(nets, open_nets)):
            if open_net in opened_names:
                mapping.setdefault(open_net, set()).add(net)
            elif open_net != net:
                differences.append(f"{name} pin {position + 1}: {open_net} in goalder_open, {net} in goalder")

    for pair in OPENED:
        joined = set()
        for net in pair:
            if net not in mapping:
                differences.append(f"{net.upper()} reaches no instance of goalder_open")
            joined |= mapping.get(net, set())
        if len(joined) > 1:
            differences.append(f"{' and '.join(n.upper() for n in pair)} stand for {', '.join(sorted(joined))} in goalder, not one net")
    return differences


def main(argv):
    paths = [Path(p) for p in argv[1:]] or [ROOT / "spice/goalder.spice", ROOT / "spice/goalder_core.spice",
                                            ROOT / "benches/loop.cir"]
    if len(paths) != 3:
        print("usage: loop_copy.py [TOP CORE LOOP]", file=sys.stderr)
        return 2
    try:
        differences = compare(*(p.read_text() for p in paths))
    except (OSError, CopyError) as error:
        print(f"loop copy: {error}", file=sys.stderr)
        return 1
    for line in differences:
        print(line)
    print(f"loop copy differences = {len(differences)}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
