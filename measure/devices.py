import numpy as np

from . import MeasureError


def device_voltage(run, instance):
    """Largest voltage across any two terminals of any leaf device, and a note naming it."""
    devices = run.deck.devices(instance)
    waves = run.waves
    ground = np.zeros_like(run.time)

    def vector(net):
        if net == "0":
            return ground
        if not waves.has(net):
            users = [device.name for device in devices if any(node == net for _, node in device.terminals)]
            raise MeasureError(f"{waves.source}: no vector for net '{net}' of device {users[0]}")
        return waves.vector(net)

    # Devices on the same set of nets see the same voltages, so each set is checked once.
    groups = {}
    for device in devices:
        nets = tuple(sorted({net for _, net in device.terminals}))
        groups.setdefault(nets, device)

    worst = None
    for nets, device in groups.items():
        stack = np.vstack([vector(net) for net in nets])
        spread = stack.max(axis=0) - stack.min(axis=0)
        moment = int(np.argmax(spread))
        if worst is None or spread[moment] > worst[0]:
            high = nets[int(np.argmax(stack[:, moment]))]
            low = nets[int(np.argmin(stack[:, moment]))]
            worst = (float(spread[moment]), device, high, low, moment)

    value, device, high, low, moment = worst
    label = {net: label for label, net in reversed(device.terminals)}
    note = (f"worst device {device.name} ({device.model}) {value:.6g} V from {label[high]} ({high}) "
            f"to {label[low]} ({low}) at {run.time[moment] * 1e9:.6g} ns")
    return value, note
