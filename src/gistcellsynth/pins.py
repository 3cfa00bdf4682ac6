"""Pin directions: from the cell list, from *.PININFO, or read off the transistors."""

from __future__ import annotations

from collections import defaultdict

from .netlist import BODIES, SUPPLIES, Cell, Device


class PinError(ValueError):
    """A port whose direction cannot be settled, named with the cell's file."""


def declared(entry: dict | None) -> dict[str, str]:
    """Directions a cell list entry gives (inputs and outputs), empty where it has none."""
    if not entry:
        return {}
    found = {}
    for key, direction in (("inputs", "INPUT"), ("outputs", "OUTPUT")):
        for port in entry.get(key, []):
            if port in found:
                raise PinError(f"port {port} is listed both as an input and as an output")
            found[port] = direction
    return found


def directions(cell: Cell, listed: dict[str, str] | None = None) -> dict[str, str]:
    """The direction of every signal port of the cell.

    A cell list entry comes first, then the netlist's *.PININFO line, and a port that neither
    names is read off the transistors. Where two sources name a port they must agree.
    """
    listed = listed or {}
    pininfo = dict(cell.pininfo)
    found = {}
    for port in cell.signal_ports:
        sources = [(name, given[port]) for name, given in (("the cell list", listed), ("*.PININFO", pininfo))
                   if port in given]
        if len({direction for _, direction in sources}) > 1:
            said = " and ".join(f"{name} says {direction}" for name, direction in sources)
            raise PinError(f"{cell.path}: {cell.name}: port {port}: {said}")
        found[port] = sources[0][1] if sources else infer(cell, port)
    extra = sorted(set(listed) - set(cell.signal_ports))
    if extra:
        raise PinError(f"{cell.path}: {cell.name}: the cell list names {', '.join(extra)}, "
                       f"which are no signal ports of the subcircuit")
    return found


def infer(cell: Cell, port: str) -> str:
    """INPUT for a port that only drives gates or passes through transmission gates into
    storage nodes, OUTPUT for one pulled up through P devices and down through N devices."""
    on_diffusion = [d for d in cell.devices if port in (d.drain, d.source)]
    if not on_diffusion:
        return "INPUT"
    if all(_into_storage(cell, device, port) for device in on_diffusion):
        return "INPUT"
    if _reaches(cell, port, "p", "VPWR") and _reaches(cell, port, "n", "VGND"):
        return "OUTPUT"
    raise PinError(f"{cell.path}: {cell.name}: cannot tell the direction of port {port}; "
                   f"give it in a *.PININFO line")


def _other(device: Device, net: str) -> str:
    return device.source if device.drain == net else device.drain


def _into_storage(cell: Cell, device: Device, port: str) -> bool:
    """Whether the device is half of a transmission gate from the port to an internal net
    that drives a gate."""
    inside = _other(device, port)
    if inside in cell.ports or inside == port:
        return False
    partner = any(other.kind != device.kind and {other.drain, other.source} == {port, inside}
                  for other in cell.devices)
    drives_gate = any(other.gate == inside for other in cell.devices)
    return partner and drives_gate


def _reaches(cell: Cell, port: str, kind: str, supply: str) -> bool:
    """Whether a chain of channels of one kind joins the port to the supply without passing
    another port."""
    channels = defaultdict(list)
    for device in cell.devices:
        if device.kind == kind:
            channels[device.drain].append(device.source)
            channels[device.source].append(device.drain)
    seen, frontier = {port}, [port]
    while frontier:
        net = frontier.pop()
        for nxt in channels[net]:
            if nxt == supply:
                return True
            if nxt in seen or nxt in cell.ports or nxt in SUPPLIES | BODIES:
                continue
            seen.add(nxt)
            frontier.append(nxt)
    return False
