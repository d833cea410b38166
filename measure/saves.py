"""The .save lines that the stress measurement needs."""

# An sg13_lv NMOS carries 0.66 mA/um at 1.32 V gate and drain at fast_cold (PMOS 0.37 mA/um), so a
# device narrower than this can't conduct over 1 mA without breaking the gate-stress row first.
SMALL_DEVICE_UM = 1.4


def save_lines(devices, extra_nodes=()):
    nodes = sorted({node for device in devices
                    for node in (device.drain, device.gate, device.source) if node != "0"} | set(extra_nodes))
    lines = [f".save v({node})" for node in nodes]
    lines += [f".save {device.current_vector}" for device in devices if device.width_um >= SMALL_DEVICE_UM]
    return lines
