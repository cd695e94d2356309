import re

import numpy as np

from . import MeasureError

# Each device is judged by the rating of its own model, across any pair of its terminals.
# The 5 V devices and the MIM capacitors (between vddh and vss at most) take the
# specification's 5.5 V, and the 1.8 V devices the 1.95 V to which the kit's models are valid.
RATINGS = (
    ("device_v_max", "device", re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5|sky130_fd_pr__cap_mim_m[34]_[12]")),
    ("thin_v_max", "1.8 V device", re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")),
)
FIGURES = tuple(figure for figure, _, _ in RATINGS)
LABELS = {figure: label for figure, label, _ in RATINGS}


def rating(model):
    for figure, _, pattern in RATINGS:
        if pattern.fullmatch(model):
            return figure
    return None


def device_voltages(run, instance, required=FIGURES):
    """{figure: (value, note)}: for each rating that has devices under the instance, the largest voltage
    across any two terminals of one of them, and a note naming it. A device whose model has no rating,
    or a required rating with no device, is an error."""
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

    # Devices of one rating on the same set of nets see the same voltages, so each set is checked once.
    groups = {figure: {} for figure in FIGURES}
    for device in devices:
        figure = rating(device.model)
        if figure is None:
            raise MeasureError(f"device {device.name} is a {device.model}, which has no rating here")
        nets = tuple(sorted({net for _, net in device.terminals}))
        groups[figure].setdefault(nets, device)

    for figure in required:
        if not groups[figure]:
            raise MeasureError(f"no device under {instance} is rated for {figure}")

    results = {}
    for figure in FIGURES:
        if not groups[figure]:
            continue
        worst = None
        for nets, device in groups[figure].items():
            stack = np.vstack([vector(net) for net in nets])
            spread = stack.max(axis=0) - stack.min(axis=0)
            moment = int(np.argmax(spread))
            if worst is None or spread[moment] > worst[0]:
                high = nets[int(np.argmax(stack[:, moment]))]
                low = nets[int(np.argmin(stack[:, moment]))]
                worst = (float(spread[moment]), device, high, low, moment)

        value, device, high, low, moment = worst
        label = {net: label for label, net in reversed(device.terminals)}
        note = (f"worst {LABELS[figure]} {device.name} ({device.model}) {value:.6g} V from {label[high]} ({high}) "
                f"to {label[low]} ({low}) at {run.time[moment] * 1e9:.6g} ns")
        results[figure] = (value, note)
    return results
