"""SPICE subcircuit writer"""

from dataclasses import dataclass

from vestile.tech.sky130 import MIN_FINGER_W, MIN_L, NFET, PFET, on_grid


@dataclass(frozen=True)
class Device:
    """One kit MOSFET; w is the total width over nf fingers."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    nf: int = 1

    def line(self) -> str:
        check(self)
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"{self.model} w={fmt(self.w)} l={fmt(self.l)} nf={self.nf}")


def fmt(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def check(device: Device):
    if device.model not in (NFET, PFET):
        raise ValueError(f"{device.name}: model {device.model} is not a 1.8 V kit device")
    if device.nf < 1:
        raise ValueError(f"{device.name}: nf={device.nf} must be at least 1")
    finger = device.w / device.nf
    if finger < MIN_FINGER_W - 1e-9:
        raise ValueError(f"{device.name}: finger width {finger:.3f} um is under {MIN_FINGER_W} um, "
                         "which the kit does not model")
    if device.l < MIN_L - 1e-9:
        raise ValueError(f"{device.name}: length {device.l} um is under {MIN_L} um (poly.1a)")
    if not (on_grid(device.w) and on_grid(device.l) and on_grid(finger)):
        raise ValueError(f"{device.name}: w={device.w} l={device.l} nf={device.nf} is off the 5 nm grid")


def subckt(name: str, ports: list[str], devices: list[Device], instances: list[str] = ()) -> str:
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device.line() for device in devices]
    lines += list(instances)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
