"""Folding: a device wider than its strip becomes fingers that fit it."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .netlist import Device
from .rules import Rules


class FoldError(ValueError):
    """A device that cannot be cut into legal fingers, with its netlist line."""

    def __init__(self, message: str, line: int | None = None):
        super().__init__(message)
        self.line = line


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    index: int


@dataclass(frozen=True)
class Group:
    """The fingers of one device, which the placer keeps side by side."""

    device: Device
    fingers: tuple[Finger, ...]

    @property
    def kind(self) -> str:
        return self.device.kind

    @property
    def gate(self) -> str:
        return self.device.gate

    @property
    def width(self) -> float:
        return sum(finger.w for finger in self.fingers)


def strip_limit(kind: str, rules: Rules) -> float:
    return rules.wn_max if kind == "n" else rules.wp_max


def finger_widths(total: float, count: int, grid: float) -> list[float]:
    """count widths on the grid that differ by at most one step and add up to total on the grid."""
    steps = round(total / grid)
    base, extra = divmod(steps, count)
    return [round((base + (1 if k < extra else 0)) * grid, 6) for k in range(count)]


def fold(device: Device, rules: Rules) -> Group:
    limit = strip_limit(device.kind, rules)
    floor = rules.nfet_w_min if device.kind == "n" else rules.pfet_w_min
    total = device.w * device.m
    count = max(device.m * device.nf, math.ceil(total / limit - 1e-9))
    widths = finger_widths(total, count, rules.grid)

    # equal fingers where rounding each keeps the sum within 0.5%
    equal = rules.snap(total / count)
    if abs(equal * count - total) <= 0.005 * total + 1e-9:
        widths = [equal] * count
    if abs(sum(widths) - total) > 0.005 * total + 1e-9:
        raise FoldError(f"{device.name}: {count} fingers on the {rules.grid:g} um grid add up to "
                        f"{sum(widths):g}, more than 0.5% from W={total:g}", device.line)
    if max(widths) > limit + 1e-9 or min(widths) < floor - 1e-9:
        raise FoldError(f"{device.name}: W={total:g} cannot be cut into fingers between {floor:g} "
                        f"and {limit:g} um (the {device.kind.upper()} strip)", device.line)

    fingers = tuple(
        Finger(device.name, device.kind, device.drain, device.gate, device.source, width, device.l, index)
        for index, width in enumerate(widths)
    )
    return Group(device, fingers)


def fold_all(devices, rules: Rules) -> list[Group]:
    return [fold(device, rules) for device in devices]
