"""Resistance from a port to each device terminal on one net of Magic's rc
extraction, core I against core Q.

Magic splits mirrored nets into differently shaped networks, so resistor sums
say nothing: the net's conductance matrix is solved with the port grounded,
and the diagonal of its inverse is each node's resistance to the port. A
device is on core I or Q by the names of its other terminals; devices of one
model, size and terminal on the net are compared as sorted lists.
"""

import argparse
import re
import sys
from collections import defaultdict

import numpy as np

from merge_fingers import logical_lines

SIDE_PATTERNS = {
    "i": re.compile(r"^(cti|ip|in|tap_ip|tap_in|well_ip|well_in|drive_ip|drive_in|xbank_i_.*|net_n.*)$"),
    "q": re.compile(r"^(ctq|qp|qn|tap_qp|tap_qn|well_qp|well_qn|drive_qp|drive_qn|xbank_q_.*|net_[0-9].*)$"),
}


# terminal names; a MOS's source and drain, and a resistor's ends, are one
# terminal, since a mirrored device may list them the other way round
TERMINALS = {"mos": ("source or drain", "gate", "source or drain", "bulk"),
             "cap_cmim": ("top plate", "bottom plate"),
             "rppd": ("end", "end", "substrate"), "rhigh": ("end", "end", "substrate")}


def terminal(model, position):
    names = next((v for k, v in TERMINALS.items() if k in model), ())
    return names[position] if position < len(names) else f"terminal {position + 1}"


def base(node):
    return node.split("__")[0]


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def read(path):
    with open(path) as netlist:
        lines = [line.strip() for line in logical_lines(netlist.read())]
    resistors, devices = [], []
    for line in filter(None, lines):
        if line.startswith("*"):
            continue
        words = line.split()
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise ValueError(f"resistor without a value: {line}")
            resistors.append((words[1], words[2], float(words[3])))
        elif kind == "X":
            model = next((k for k, w in enumerate(words) if "=" in w), len(words)) - 1
            if model < 2:
                raise ValueError(f"device without terminals: {line}")
            params = dict(w.split("=", 1) for w in words[model + 1:] if "=" in w)
            devices.append((words[0], words[1:model], words[model], params))
    return resistors, devices


def resistance_to_port(resistors, net, port):
    nodes = sorted({n for a, b, _ in resistors for n in (a, b) if on_net(n, net)} | {port})
    index = {n: k for k, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, r in resistors:
        if on_net(a, net) != on_net(b, net):
            raise ValueError(f"a wire resistor joins {a} to {b}, off the net")
        if not on_net(a, net):
            continue
        if r <= 0:
            raise ValueError(f"wire resistor {a} {b} of {r} ohm")
        i, j = index[a], index[b]
        matrix[i, i] += 1 / r
        matrix[j, j] += 1 / r
        matrix[i, j] -= 1 / r
        matrix[j, i] -= 1 / r
    keep = [k for k, n in enumerate(nodes) if n != port]
    reduced = matrix[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        raise ValueError(f"part of {net} is not joined to {port} by wire resistors")
    diagonal = np.diag(np.linalg.inv(reduced))
    result = {nodes[k]: float(r) for k, r in zip(keep, diagonal)}
    result[port] = 0.0
    return result


def side(terminals, net):
    found = {name for name, pattern in SIDE_PATTERNS.items()
             for t in terminals if not on_net(t, net) and pattern.match(base(t))}
    return found.pop() if len(found) == 1 else None


def returns(path, net, port):
    resistors, devices = read(path)
    to_port = resistance_to_port(resistors, net, port)
    groups = defaultdict(lambda: {"i": [], "q": [], None: []})
    for name, terminals, model, params in devices:
        for position, node in enumerate(terminals):
            if not on_net(node, net):
                continue
            if node not in to_port:
                raise ValueError(f"{name}'s terminal {node} has no wire resistor to {port}")
            key = (model, params.get("w", ""), params.get("l", ""), terminal(model, position))
            groups[key][side(terminals, net)].append(to_port[node])
    if not groups:
        raise ValueError(f"no device terminal on {net}")
    return groups


def table(groups):
    rows = ["| device (w, l), terminal | I, ohm | Q, ohm | largest I-Q difference |", "|---|---|---|---|"]
    worst = 0.0
    for (model, w, l, name), by_side in sorted(groups.items()):
        i, q = sorted(by_side["i"]), sorted(by_side["q"])
        label = f"{model} ({w}, {l}), {name}"
        if i or q:
            span = lambda values: f"{min(values):.3f} to {max(values):.3f} ({len(values)})" if values else "none"
            if len(i) == len(q):
                difference = max(abs(a - b) / max(a, b, 1e-9) for a, b in zip(i, q))
                worst = max(worst, difference)
                text = f"{100 * difference:.1f} %"
            else:
                text = "unpaired"
            rows.append(f"| {label} | {span(i)} | {span(q)} | {text} |")
        if by_side[None]:
            values = ", ".join(f"{v:.3f}" for v in sorted(by_side[None]))
            rows.append(f"| {label}, neither side | {values} | | |")
    return "\n".join(rows), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--net", default="vss")
    parser.add_argument("--port", help="the port's node (default: the net's name)")
    args = parser.parse_args(argv)
    try:
        groups = returns(args.netlist, args.net, args.port or args.net)
    except (OSError, ValueError) as error:
        print(f"returns: {error}", file=sys.stderr)
        return 1
    text, worst = table(groups)
    print(text)
    print(f"worst_iq_difference_pct = {100 * worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
