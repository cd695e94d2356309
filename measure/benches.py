import numpy as np

from . import MeasureError, signals
from .signals import FALL, RISE

SENSE = {RISE: "rising", FALL: "falling"}


def ns(seconds):
    return seconds * 1e9


def swing(run, name, direction, start, stop):
    """Times at which a signal crosses 10 % then 90 % of VDDH (reversed for falling) in [start, stop)."""
    low, high = 0.1 * run.vddh, 0.9 * run.vddh
    first, second = (low, high) if direction == RISE else (high, low)
    entered = run.find_edge(name, first, direction, start, stop=stop)
    if entered is None:
        return None
    completed = run.find_edge(name, second, direction, entered, stop=stop)
    if completed is None:
        return None
    return entered, completed


def input_edges(run, name, start, count, param):
    times, directions = run.edges(name, run.vdd / 2)
    keep = times >= start
    times, directions = times[keep], directions[keep]
    if times.size < count:
        raise MeasureError(
            f"{times.size} crossings of {name} after {ns(start):.6g} ns, {param} needs {count}")
    return times, directions


def propagation(run, source, target, level_in, level_out, start, prefix):
    figures = []
    for direction, label in ((RISE, "rise"), (FALL, "fall")):
        cause = run.edge(source, level_in, direction, start)
        effect = run.edge(target, level_out, direction, cause, inclusive=False)
        run.note(f"{SENSE[direction]} {source} at {ns(cause):.6g} ns, {target} at {ns(effect):.6g} ns")
        figures.append((f"{prefix}_{label}_ns", ns(effect - cause)))
    return figures


# BENCHES
def delay(run):
    return propagation(run, "in", "out", run.vdd / 2, run.vddh / 2, run.param("t_measure"), "tpd")


def toggle(run):
    start = run.param("t_start")
    periods = run.count("half_periods")
    times, directions = input_edges(run, "in", start, periods + 1, "half_periods")

    missed = 0
    for k in range(periods):
        if swing(run, "out", directions[k], times[k], times[k + 1]) is None:
            missed += 1
            if missed <= run.note_limit:
                run.note(f"missed {SENSE[directions[k]]} half period {k} from {ns(times[k]):.6g} ns")

    figures = [("missed_half_periods", missed)]
    # t_d is read where out follows in. Where out has already missed half periods, a b that never
    # follows a is part of that failure: it is noted, and the row reads the missed half periods.
    try:
        figures += propagation(run, "xdut.a", "xdut.b", run.vdd / 2, run.vdd / 2, start, "td")
    except MeasureError as error:
        if not missed:
            raise
        run.note(f"t_d not read, as out missed {missed} half periods: {error}")
    figures.append(("high_step_v", high_step(run, start)))
    return figures


def high_step(run, start):
    """Largest amount by which cell A's high node sits below VDDH, t_step_read after each input edge
    that is followed by no other input or pd edge for that long."""
    wait = run.positive("t_step_read")
    level = run.vdd / 2
    times, directions = run.edges("in", level)
    pd_times, _ = run.edges("pd", level)
    steps = []
    for k, (moment, direction) in enumerate(zip(times, directions)):
        if moment < start:
            continue
        read = moment + wait
        following = times[k + 1] if k + 1 < times.size else run.end
        if following <= read or read > run.end or np.any((pd_times > moment) & (pd_times <= read)):
            continue
        node = "xdut.oa" if direction == RISE else "xdut.oab"
        step = run.vddh - run.at(node, read)
        run.note(f"{node} {step:.4g} V below VDDH {ns(wait):.6g} ns after the {SENSE[direction]} edge at {ns(moment):.6g} ns")
        steps.append(step)
    if not steps:
        raise MeasureError(f"no input edge after {ns(start):.6g} ns is left alone for {ns(wait):.6g} ns")
    return max(steps)


def energy(run):
    start, stop = run.param("t_energy_start"), run.param("t_energy_stop")
    cycles = run.positive("cycles")
    current = -run.vector("vhc#branch")
    if run.has("vddhc"):
        supply = run.vector("vddhc")
    else:
        supply = np.full_like(run.time, run.vddh)
        run.note("no vddhc vector, cell supply taken as the vddh param")
    joules = run.integral(supply * current, start, stop)
    return [("e_cells_pj", joules / cycles * 1e12)]


def idle(run):
    """Droop from t_droop_settle after the input edge that starts each phase, currents from the end of its first
    rch pulse."""
    level = run.vdd / 2
    vddh = run.vddh
    settle = run.positive("t_droop_settle")
    windows, droops = [], []
    for phase, node, direction in (("high", "xdut.oa", RISE), ("low", "xdut.oab", FALL)):
        start, stop = run.param(f"t_{phase}_start"), run.param(f"t_{phase}_stop")
        times, directions = run.edges("in", level)
        before = times[(directions == direction) & (times < stop)]
        if before.size == 0:
            raise MeasureError(f"no {SENSE[direction]} input edge before the end of the {phase} phase "
                               f"at {ns(stop):.6g} ns")
        edge = float(before[-1])
        settled = edge + settle
        if settled >= stop:
            raise MeasureError(f"the {phase} phase ends before its droop window opens at {ns(settled):.6g} ns")
        opening = run.find_edge("rch", level, FALL, start, inclusive=False, stop=stop)
        if opening is None:
            raise MeasureError(f"no rch pulse in the {phase} phase ({ns(start):.6g} ns to {ns(stop):.6g} ns)")
        droop = vddh - run.minimum(node, settled, stop)
        run.note(f"{phase} phase droop window from {ns(settled):.6g} ns, current window from {ns(opening):.6g} ns, "
                 f"to {ns(stop):.6g} ns, {node} droop {droop:.6g} V")
        windows.append((opening, stop))
        droops.append(droop)

    span = sum(stop - start for start, stop in windows)

    def average(values):
        return sum(run.integral(values, start, stop) for start, stop in windows) / span

    vddh_current = -(run.vector("vh#branch") + run.vector("vhc#branch"))
    return [
        ("droop_v", max(droops)),
        ("ivddh_avg_ua", average(vddh_current) * 1e6),
        ("ivddl_avg_ua", average(-run.vector("vl#branch")) * 1e6),
    ]


def mismatch(run):
    start = run.param("t_measure")
    count = run.count("edges")
    limit = run.positive("window")
    times, directions = input_edges(run, "in", start, count, "edges")

    failed, worst = 0, 0.0
    for k in range(count):
        moment, direction = times[k], directions[k]
        following = times[k + 1] if k + 1 < times.size else np.inf
        passed = swing(run, "out", direction, moment, min(moment + limit, following))
        if passed is None:
            failed += 1
            elapsed = limit
            if failed <= run.note_limit:
                run.note(f"failed {SENSE[direction]} transition {k} at {ns(moment):.6g} ns")
        else:
            middle = run.edge("out", run.vddh / 2, direction, passed[0])
            elapsed = middle - moment
        worst = max(worst, elapsed)
    return [("failed_transitions", failed), ("tpd_max_ns", ns(worst))]


def windows(run, prefix):
    """Windows from .param PREFIX_start_N and PREFIX_stop_N, numbered from 1."""
    found = []
    while (start := run.optional_param(f"{prefix}_start_{len(found) + 1}")) is not None:
        stop = run.param(f"{prefix}_stop_{len(found) + 1}")
        if not start < stop:
            raise MeasureError(f"{prefix} window {len(found) + 1} ends before it starts")
        found.append((start, stop))
    if not found:
        raise MeasureError(f"no .param {prefix}_start_1, at least one {prefix} window is needed")
    return found


def last_settling(run, name, threshold, direction, start, stop):
    """Moment in [start, stop] after which the signal stays on the far side of the threshold from the
    given crossing direction (RISE: above), or None if it is not there at stop."""
    at_stop = run.at(name, stop)
    if (at_stop < threshold) if direction == RISE else (at_stop > threshold):
        return None
    times, directions = run.edges(name, threshold)
    entries = times[(directions == direction) & (times > start) & (times <= stop)]
    return float(entries[-1]) if entries.size else start


def wakes(run, level):
    """Time from each release of pd, with VDDL up, until out has followed in for good, up to the next
    edge of in or pd or the next loss of VDDL."""
    limit = run.positive("t_wake_limit")
    pd_times, pd_directions = run.edges("pd", level)
    in_times, _ = run.edges("in", level)
    supply_times, supply_directions = run.edges("vddl", 0.9 * run.vdd)
    losses = supply_times[supply_directions == FALL]

    found = []
    for release in pd_times[pd_directions == FALL]:
        if run.at("vddl", release) < 0.9 * run.vdd:
            continue
        later = [moment for moment in np.concatenate((pd_times, in_times, losses)) if moment > release]
        stop = min(later, default=run.end)
        high = run.at("in", release) > level
        threshold, direction = (0.9 * run.vddh, RISE) if high else (0.1 * run.vddh, FALL)
        settled = last_settling(run, "out", threshold, direction, release, stop)
        if settled is None:
            if stop - release <= limit:
                raise MeasureError(f"the release at {ns(release):.6g} ns leaves out only "
                                   f"{ns(stop - release):.6g} ns to follow in, less than t_wake_limit")
            run.note(f"out does not follow in {'high' if high else 'low'} after the release at {ns(release):.6g} ns")
            settled = run.end
        run.note(f"release at {ns(release):.6g} ns with in {'high' if high else 'low'}, "
                 f"out follows {ns(settled - release):.6g} ns later")
        found.append(settled - release)
    if not found:
        raise MeasureError("no fall of pd with vddl up, wake_ns cannot be measured")
    return max(found)


def collapses(run):
    """For each loss of VDDL, the highest out from the clamp's set until VDDL returns, and the time from the
    start of the fall to out below 0.5 V where out was high."""
    supply_times, supply_directions = run.edges("vddl", 0.99 * run.vdd)
    starts = supply_times[supply_directions == FALL]
    if not starts.size:
        raise MeasureError("vddl never falls, out_collapse_max_v cannot be measured")

    held, falls = [], []
    for start in starts:
        back = run.find_edge("vddl", 0.1 * run.vdd, RISE, start)
        stop = run.end if back is None else back
        clamped = run.find_edge("xdut.clamp", run.vddh / 2, RISE, start, stop=stop)
        if clamped is None:
            clamped = run.edge("vddl", 0.1 * run.vdd, FALL, start, stop=stop)
            run.note(f"the clamp does not set after the fall of vddl at {ns(start):.6g} ns, out judged from vddl at 10 %")
        held.append(run.maximum("out", clamped, stop))
        run.note(f"vddl falls at {ns(start):.6g} ns, clamp set {ns(clamped - start):.6g} ns later, "
                 f"vddl back at {ns(stop):.6g} ns")

        if run.at("out", start) >= 0.9 * run.vddh:
            low = run.find_edge("out", 0.5, FALL, start, stop=stop)
            if low is None:
                run.note(f"out stays above 0.5 V through the loss of vddl at {ns(start):.6g} ns")
                low = stop
            falls.append(low - start)
    if not falls:
        raise MeasureError("out is never high when vddl falls, collapse_out_low_ns cannot be measured")
    return max(held), max(falls)


def powerdown(run):
    level = run.vdd / 2
    settle = run.param("t_pd_settle")
    ramps = windows(run, "ramp")

    # PD ASSERTED
    times, directions = run.edges("pd", level)
    rises = list(times[directions == RISE])
    if run.vector("pd")[0] >= level:
        rises.insert(0, float(run.time[0]))
    held = []
    for rise in rises:
        fall = run.find_edge("pd", level, FALL, rise, inclusive=False)
        start, stop = rise + settle, run.end if fall is None else fall
        if start >= stop:
            continue
        if run.minimum("vddl", start, stop) < 0.9 * run.vdd:
            run.note(f"pd interval from {ns(start):.6g} ns left to the ramp figure, vddl is low")
            continue
        held.append(run.maximum("out", start, stop))
    if not held:
        raise MeasureError("no pd-high interval with vddl up, out_pd_max_v cannot be measured")

    # VDDL RAMPS AND LOSSES
    ramp_max = max(run.maximum("out", start, stop) for start, stop in ramps)
    collapse_max, collapse_fall = collapses(run)

    return [("out_pd_max_v", max(held)), ("out_ramp_max_v", ramp_max), ("wake_ns", ns(wakes(run, level))),
            ("out_collapse_max_v", collapse_max), ("collapse_out_low_ns", ns(collapse_fall))]


def vddh_ramp(run):
    limit = run.positive("t_follow_limit")
    ready_level = min(4.5, run.vddh) - 1e-3

    low_max = max(run.maximum("out", start, stop) for start, stop in windows(run, "low"))

    # Following is judged against VDDH of the moment, since a slow ramp is still rising when it passes 4.5 V.
    vddh = run.vector("vddh")
    above = signals.crossings(run.time, run.vector("out") - 0.9 * vddh, 0.0)
    below = signals.crossings(run.time, run.vector("out") - 0.1 * vddh, 0.0)
    follows = []
    for start, stop in windows(run, "high"):
        ready = run.find_edge("vddh", ready_level, RISE, start, stop=stop)
        if ready is None:
            raise MeasureError(f"vddh never reaches {ready_level:.4g} V between {ns(start):.6g} and {ns(stop):.6g} ns")
        if run.at("out", ready) >= 0.9 * run.at("vddh", ready):
            woken = ready
        else:
            woken = signals.first(*above, RISE, ready, True, stop)
        if woken is None:
            run.note(f"out never follows in after vddh is ready at {ns(ready):.6g} ns")
            woken = stop
        elif signals.first(*below, FALL, woken, True, stop) is not None:
            run.note(f"out falls back after following in at {ns(woken):.6g} ns")
            woken = stop
        run.note(f"vddh ready at {ns(ready):.6g} ns, out follows in {ns(woken - ready):.6g} ns later, "
                 f"limit {ns(limit):.6g} ns")
        follows.append(woken - ready)
    return [("out_low_max_v", low_max), ("follow_ns", ns(max(follows)))]


def startup(run):
    return [("out_max_v", float(run.vector("out").max()))]


def macro(run):
    level = run.vdd / 2
    start = run.param("t_start")
    delay_limit, wake_limit = run.positive("t_delay_limit"), run.positive("t_wake_limit")
    min_pulse = run.positive("t_min_pulse")
    margin = 1e-9  # gap samples are placed this far ahead of the next event

    events = []
    for name in ("in", "pd"):
        times, directions = run.edges(name, level)
        events += [(float(t), name, int(d)) for t, d in zip(times, directions) if t >= start]
    events.sort()
    pd_times, pd_directions = run.edges("pd", level)
    releases = pd_times[pd_directions == FALL]

    def waking(moment):
        return bool(np.any((releases <= moment) & (moment < releases + wake_limit)))

    # The trailing edge of a pulse shorter than t_min_pulse is stretched by the front end, so it has
    # no delay sample. The sample just before the next event still checks that the cells ended right.
    in_times = [moment for moment, name, _ in events if name == "in"]

    def short_pulse_end(moment):
        earlier = [t for t in in_times if t < moment]
        return bool(earlier) and moment - earlier[-1] < min_pulse

    samples = []
    for k, (moment, name, direction) in enumerate(events):
        limit = wake_limit if (name, direction) == ("pd", FALL) else delay_limit
        following = events[k + 1][0] if k + 1 < len(events) else run.end
        settled = moment + limit
        if settled < following or (k + 1 == len(events) and settled <= run.end):
            if not (name == "in" and (waking(settled) or short_pulse_end(moment))):
                samples.append(settled)
        late = following - margin
        if following - moment > limit and late > settled and not waking(late):
            samples.append(late)
    if not samples:
        raise MeasureError(f"no samples after {ns(start):.6g} ns, the macro bench checks nothing")

    # EDGE DELAYS
    # Every edge of in that is sampled alone, pd low, and not while waking
    delays = {RISE: [], FALL: []}
    for k, (moment, name, direction) in enumerate(events):
        if name != "in" or waking(moment) or short_pulse_end(moment) or run.at("pd", moment) >= level:
            continue
        following = events[k + 1][0] if k + 1 < len(events) else run.end
        effect = run.find_edge("out", run.vddh / 2, direction, moment, inclusive=False, stop=following)
        if effect is None:
            run.note(f"out does not follow the {SENSE[direction]} edge of in at {ns(moment):.6g} ns before the next event")
        else:
            delays[direction].append(effect - moment)
    for direction in (RISE, FALL):
        if not delays[direction]:
            raise MeasureError(f"no {SENSE[direction]} edge of in that out follows, tpd cannot be measured")

    errors = 0
    for moment in samples:
        expected = run.at("in", moment) >= level and run.at("pd", moment) < level
        out = run.at("out", moment)
        if (expected and out < 0.9 * run.vddh) or (not expected and out > 0.1 * run.vddh):
            errors += 1
            if errors <= run.note_limit:
                run.note(f"error at {ns(moment):.6g} ns, expected {int(expected)}, out {out:.4g} V")
    return [("errors", errors), ("samples", len(samples)),
            ("tpd_rise_max_ns", ns(max(delays[RISE]))), ("tpd_fall_max_ns", ns(max(delays[FALL])))]


BENCHES = {
    "delay": delay,
    "toggle": toggle,
    "energy": energy,
    "idle": idle,
    "mismatch": mismatch,
    "powerdown": powerdown,
    "startup": startup,
    "vddh_ramp": vddh_ramp,
    "macro": macro,
}
