"""Write a complex gate Y = !(F) as CDL, with F of &, | and parentheses over named inputs.

The N network puts & in series and | in parallel, the P network the reverse, and both are
written operand by operand from the left: python series_parallel.py NAME 'F' 'NOTE'
"""

import re
import sys

N = "VNB nfet_01v8_lvt W=0.42 L=0.15"
P = "VPB pfet_01v8 W=0.42 L=0.15"


def parse(text: str):
    tokens = re.findall(r"[A-Za-z_]\w*|[&|()]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise SystemExit(f"cannot read {text!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        tree = both()
        while peek() == "|":
            take()
            tree = ("|", tree, both())
        return tree

    def both():
        tree = single()
        while peek() == "&":
            take()
            tree = ("&", tree, single())
        return tree

    def single():
        token = take() if peek() else None
        if token == "(":
            tree = either()
            if take() != ")":
                raise SystemExit("unbalanced parentheses")
            return tree
        if token is None or not re.match(r"\w", token):
            raise SystemExit(f"an input expected, got {token!r}")
        return token

    tree = either()
    if peek() is not None:
        raise SystemExit(f"unexpected {peek()!r}")
    return tree


def network(tree, top: str, bottom: str, kind: str, devices: list, nets: list) -> None:
    if isinstance(tree, str):
        devices.append((top, tree, bottom))
        return
    op, left, right = tree
    if (op == "&") == (kind == "n"):
        nets.append(f"{kind}{len(nets) + 1}")
        middle = nets[-1]
        network(left, top, middle, kind, devices, nets)
        network(right, middle, bottom, kind, devices, nets)
    else:
        network(left, top, bottom, kind, devices, nets)
        network(right, top, bottom, kind, devices, nets)


def inputs(tree) -> list[str]:
    return [tree] if isinstance(tree, str) else inputs(tree[1]) + inputs(tree[2])


def main(name: str, function: str, note: str) -> str:
    tree = parse(function)
    n, p = [], []
    network(tree, "Y", "VGND", "n", n, [])
    network(tree, "Y", "VPWR", "p", p, [])
    lines = [f"* {name}: Y = !({function})",
             f"* {note}",
             f"* written by tests/cases/ordering/series_parallel.py; do not edit",
             f".SUBCKT {name} {' '.join(dict.fromkeys(inputs(tree)))} VGND VNB VPB VPWR Y"]
    lines += [f"MN{i} {d} {g} {s} {N}" for i, (d, g, s) in enumerate(n)]
    lines += [f"MP{i} {d} {g} {s} {P}" for i, (d, g, s) in enumerate(p)]
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    sys.stdout.write(main(*sys.argv[1:]))
