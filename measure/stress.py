"""Device voltage stress from saved waveforms."""
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .rawfile import vector

CONDUCTING_AMPS = 1e-3


@dataclass
class Worst:
    value: float = -1.0
    device: str = ""
    terminal: str = ""
    time: float = float("nan")

    def offer(self, value, device, terminal, time):
        if value > self.value:
            self.value, self.device, self.terminal, self.time = value, device, terminal, time


def saved_current(waves, vector_name):
    """A saved device current, or None; raw files name it i(@n...[ids])."""
    key = vector_name.lower()
    for name in (key, f"i({key})"):
        if name in waves:
            return waves[name]
    return None


def current(waves, device):
    return saved_current(waves, device.current_vector)


def node_voltage(waves, node):
    if node == "0":
        return np.zeros_like(waves["time"])
    return vector(waves, f"v({node})")


def device_stress(waves, devices, start=None, stop=None):
    """Worst gate-source or gate-drain, drain-source over 1 mA, and drain-source at or under 1 mA.

    A device whose current vector was not saved counts as never over 1 mA, so only devices too small
    to carry 1 mA may be left without one.
    """
    if "time" not in waves:
        raise MeasurementError("the waveforms have no time axis")
    if not devices:
        raise MeasurementError("no devices to judge")
    time = waves["time"]
    window = np.ones(time.shape, dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    if not np.any(window):
        raise MeasurementError("the stress window holds no points")

    if not any(current(waves, device) is not None for device in devices):
        raise MeasurementError("no device current was saved")
    gate, drain, off = Worst(), Worst(), Worst()
    for device in devices:
        vd = node_voltage(waves, device.drain)[window]
        vg = node_voltage(waves, device.gate)[window]
        vs = node_voltage(waves, device.source)[window]
        times = time[window]
        for terminal, across in (("gs", np.abs(vg - vs)), ("gd", np.abs(vg - vd))):
            index = int(np.argmax(across))
            gate.offer(float(across[index]), device.path, terminal, float(times[index]))

        vds = np.abs(vd - vs)
        drain_current = current(waves, device)
        if drain_current is not None:
            conducting = np.abs(drain_current[window]) > CONDUCTING_AMPS
        else:
            conducting = np.zeros(vds.shape, dtype=bool)
        for worst, mask in ((drain, conducting), (off, ~conducting)):
            if np.any(mask):
                values = np.where(mask, vds, -1.0)
                index = int(np.argmax(values))
                worst.offer(float(values[index]), device.path, "ds", float(times[index]))
    if drain.value < 0:
        drain.value = 0.0
    return gate, drain, off


@dataclass
class Excursion:
    node: str
    above: float
    above_time: float
    below: float
    below_time: float

    @property
    def worst(self):
        return max(self.above, self.below)


def rail_excursions(waves, domains):
    """How far each node goes above its upper rail and below its lower rail, against the rails' own waveforms.

    domains maps a node to its (lower, upper) rail nodes; a negative figure is the closest approach.
    """
    if "time" not in waves:
        raise MeasurementError("the waveforms have no time axis")
    if not domains:
        raise MeasurementError("no nodes to judge")
    time = waves["time"]
    results = []
    for node, (lower, upper) in domains.items():
        value = node_voltage(waves, node)
        above = value - node_voltage(waves, upper)
        below = node_voltage(waves, lower) - value
        high, low = int(np.argmax(above)), int(np.argmax(below))
        results.append(Excursion(node, float(above[high]), float(time[high]), float(below[low]), float(time[low])))
    return results


def worst_excursion(excursions):
    if not excursions:
        raise MeasurementError("no excursions to compare")
    return max(excursions, key=lambda excursion: excursion.worst)
