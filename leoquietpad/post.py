"""Figures of the leoquietpad benches from their wrdata: python3 -m leoquietpad.post BENCH"""

import os
import sys

import numpy as np

from leoquietpad import measure, prbs
from leoquietpad.measure import MeasureError

NS = 1e-9
UA = 1e-6
MA = 1e-3
BIT = 20 * NS                   # 50 Mb/s
EDGE_MIN, EDGE_MAX = 3 * NS, 7 * NS
SETTLE_HOLD = 1 * NS            # least time inside the band before the next edge
BIAS_BAND = 0.02                # bias current within 2 %


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def load(run_dir, file_name, names):
    """Read a deck's wrdata, accepting the names ngspice writes for v() and i()."""
    path = os.path.join(run_dir, file_name)
    try:
        with open(path) as handle:
            header = [field.lower() for field in handle.readline().split()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    wanted = {}
    for name in names:
        aliases = [name, name[2:-1], name[2:-1] + "#branch"]
        match = [alias for alias in aliases if alias.lower() in header]
        if not match:
            raise MeasureError(f"{path}: no column {name}")
        wanted[name] = match[0]
    data = measure.read_wrdata(path, list(wanted.values()))
    return {"time": data["time"], **{name: data[alias] for name, alias in wanted.items()}}


def source_edges(t, v, vccd):
    """Edges of a buffered 1.8 V input: (time, kind)."""
    found = [(time, "rise") for time in measure.crossings(t, v, vccd / 2, +1)]
    found += [(time, "fall") for time in measure.crossings(t, v, vccd / 2, -1)]
    return sorted(found)


def matching_edge(found, t_source, kind):
    for edge in found:
        if edge["kind"] == kind and t_source <= edge["t50"] <= t_source + BIT:
            return edge
    raise MeasureError(f"no {kind} edge within a bit after {t_source / NS:.1f} ns")


# SWITCHING

def switching(run_dir, vdd, vccd):
    pads = []
    for n in (0, 1):
        pads += [f"v(d{n})", f"v(load{n})", f"v(xdut.xdq{n}.pg)", f"v(xdut.xdq{n}.pgl)",
                 f"v(xdut.xdq{n}.xpd.ng)", f"v(xdut.xdq{n}.xpd.ngm)", f"i(vi_vddio{n})", f"i(vi_vssio{n})"]
    names = pads + ["v(vss_die)", "v(vdd_die)", "v(vddio_q)", "v(vssio_q)", "v(xdut.vbn)", "v(xdut.vbp)"]
    data = load(run_dir, "switching.txt", names)
    t = data["time"]

    first_data = None
    all_sources = []
    falls = []
    for n in (0, 1):
        sources = source_edges(t, data[f"v(d{n})"], vccd)
        all_sources += sources
        if not sources:
            raise MeasureError(f"input d{n} never switches")
        first_data = sources[0][0] if first_data is None else min(first_data, sources[0][0])
        found = measure.edges(t, data[f"v(load{n})"], 0.0, vdd)
        window = measure.conduction_window(data["v(vdd_die)"], data[f"v(xdut.xdq{n}.pg)"],
                                           data[f"v(xdut.xdq{n}.pgl)"], data["v(vss_die)"],
                                           data[f"v(xdut.xdq{n}.xpd.ng)"], data[f"v(xdut.xdq{n}.xpd.ngm)"])
        pad = data[f"v(load{n})"]
        matched = [matching_edge(found, t_source, kind) for t_source, kind in sources]
        for index, ((t_source, kind), edge) in enumerate(zip(sources, matched)):
            figure("fall_ns" if kind == "fall" else "rise_ns", edge["duration"] / NS)
            if kind == "fall":
                falls.append(edge["duration"])
            # the final level of an unloaded CMOS pad is its rail; the interval ends where
            # the next edge leaves the band
            final, leave = (vdd, -1) if kind == "rise" else (0.0, +1)
            stop = t[-1]
            if index + 1 < len(matched):
                departures = measure.crossings(t, pad, final + leave * 0.1 * vdd, leave)
                departures = departures[(departures > edge["t50"]) & (departures < matched[index + 1]["t50"])]
                stop = departures[-1] if len(departures) else matched[index + 1]["t50"]
            settle = measure.settle_to(t, pad, edge["t50"], final, 0.1 * vdd, hold=SETTLE_HOLD, stop=stop)
            figure("settle_ns", settle / NS)
            # the load's extreme from its source edge to the next one (R21)
            following = sources[index + 1][0] if index + 1 < len(sources) else t[-1]
            if kind == "fall":
                figure("undershoot_v", measure.extreme(t, pad, t_source, following, highest=False))
                # the stack's own pin current: its ramp up to the peak, its landing from there to
                # the next source edge. The load enters the 10 % band before the current descends
                # fastest, so the settling time would cut the landing short (R28).
                ramp, landing, _ = measure.stack_slopes(t, data[f"i(vi_vssio{n})"], t_source, following)
                figure("didt_ramp", ramp / (MA / NS))
                figure("didt_land", landing / (MA / NS))
            else:
                figure("overshoot_v", measure.extreme(t, pad, t_source, following, highest=True))
            interval = [max(t[0], t_source - 2 * NS), min(t[-1], t_source + BIT - 2 * NS)]
            charge = measure.crowbar_charges(t, data[f"i(vi_vddio{n})"], data[f"i(vi_vssio{n})"],
                                             window, interval)[0]
            figure("crowbar_pc", charge / 1e-12)

    # one value a run, for statistics over mismatch samples: the mean of every fall of both pads
    if not falls:
        raise MeasureError("no falling edge in the record")
    figure("fall_mean_ns", np.mean(falls) / NS)

    active = t >= first_data - 2 * NS
    positive, negative, peak = measure.bounce(t[active], data["v(vss_die)"][active], np.zeros(np.count_nonzero(active)))
    figure("bounce_mv", peak * 1e3)
    figure("bounce_pos_mv", positive * 1e3)
    figure("bounce_neg_mv", negative * 1e3)
    # R1: the bits where every switching pad rises must not set the peak
    for kind in ("fall", "rise"):
        peaks = []
        for t_source, _ in all_sources:
            together = {other for time, other in all_sources if abs(time - t_source) < 1 * NS}
            if together == {kind}:
                window = (t >= t_source - 2 * NS) & (t <= t_source + BIT - 2 * NS)
                peaks.append(measure.bounce(t[window], data["v(vss_die)"][window], np.zeros(np.count_nonzero(window)))[2])
        if peaks:
            figure(f"bounce_{kind}_mv", max(peaks) * 1e3)
    figure("quiet_mv", measure.excursion(t[active], data["v(vddio_q)"][active], vdd) * 1e3)
    figure("quiet_mv", measure.excursion(t[active], data["v(vssio_q)"][active], 0.0) * 1e3)
    # the mirrors see each bias line against its own quiet rail
    for line in (data["v(xdut.vbn)"] - data["v(vssio_q)"], data["v(vddio_q)"] - data["v(xdut.vbp)"]):
        start = float(np.interp(first_data - 2 * NS, t, line))
        figure("kick_mv", measure.excursion(t[active], line[active], start) * 1e3)


# PRBS

def prbs_bench(run_dir, vdd, vccd):
    data = load(run_dir, "prbs.txt", ["v(load0)", "v(load1)", "v(vss_die)"])
    t = data["time"]
    figure("bounce_mv", measure.bounce(t, data["v(vss_die)"], np.zeros_like(t))[2] * 1e3)
    for n, bits in enumerate(prbs.streams()):
        errors, latency, skew = measure.bit_errors(t, data[f"v(load{n})"], bits, prbs.LEAD_NS * NS,
                                                   prbs.BIT_NS * NS, vdd / 2, len(prbs.PREAMBLE))
        figure("bit_errors", errors)
        if errors < len(bits):
            figure("latency_ns", latency / NS)
            figure("skew_ns", skew / NS)


# SUPPLY

def supply(run_dir, vdd, vccd):
    data = load(run_dir, "supply.txt", ["i(vboard)", "v(pd)", "v(d0)"])
    t = data["time"]
    current = -data["i(vboard)"]
    pd_fall = measure.crossings(t, data["v(pd)"], vccd / 2, -1)
    d_rise = measure.crossings(t, data["v(d0)"], vccd / 2, +1)
    if len(pd_fall) != 1 or len(d_rise) != 1:
        raise MeasureError("supply record lacks its PD release or its data step")
    # each figure is the mean over the last 100 ns of its state
    figure("leak_ua", measure.mean(t, current, pd_fall[0] - 100 * NS, pd_fall[0] - 1 * NS) / UA)
    figure("idle_ua", measure.mean(t, current, d_rise[0] - 100 * NS, d_rise[0] - 1 * NS) / UA)
    figure("idle_ua", measure.mean(t, current, t[-1] - 100 * NS, t[-1]) / UA)


# WAKE

# the unit currents that the macro's lines set (benches/line_probe.spice: XPRD), and the reference's (XPRR)
BIAS_PROBE = "i(v.xprd.vpn)"                    # VBN's unit sink
BIAS_PROBES = [BIAS_PROBE, "i(v.xprd.vpp)"]     # and VBP's unit source


def reference_of(probe):
    return probe.replace("xprd", "xprr")


BIAS_COLUMNS = BIAS_PROBES + [reference_of(probe) for probe in BIAS_PROBES]


def bias_lines(data, t, reference_span):
    """(current, started reference) that each bias line sets in a unit, the reference averaged over the
    last reference_span of the record."""
    lines = []
    for probe in BIAS_PROBES:
        reference = measure.mean(t, np.abs(data[reference_of(probe)]), t[-1] - reference_span, t[-1])
        lines.append((np.abs(data[probe]), reference))
    return lines


def release_intervals(t, pd, vccd):
    """(release, next assertion or end of record) for each PD release."""
    falls = measure.crossings(t, pd, vccd / 2, -1)
    rises = measure.crossings(t, pd, vccd / 2, +1)
    intervals = []
    for release in falls:
        later = rises[rises > release]
        intervals.append((float(release), float(later[0]) if len(later) else float(t[-1])))
    if not intervals:
        raise MeasureError("PD is never released")
    return intervals


def bias_settled(t, current, start, stop, reference, late_until=None):
    """Time from which the bias current stays within 2 % of reference until stop.

    A current still outside the band at stop has not settled in its window;
    with late_until, its first entry into the band after stop and before
    late_until is returned instead, so a late bias reads as late. Otherwise,
    or with no such entry, MeasureError.
    """
    band = BIAS_BAND * reference
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"settling window at {start / NS:.1f} ns holds no samples")
    outside = np.nonzero(np.abs(current[inside] - reference) > band)[0]
    if len(outside) == 0:
        return start
    if outside[-1] < np.count_nonzero(inside) - 1:
        return float(t[inside][outside[-1] + 1])
    if late_until is not None:
        later = np.nonzero((t > stop) & (t <= late_until) & (np.abs(current - reference) <= band))[0]
        if len(later):
            return float(t[later[0]])
    raise MeasureError(f"bias not within 2 % of the started current after {start / NS:.1f} ns")


def overshoot_pct(t, current, start, stop, reference):
    """Peak of the bias current between start and stop above reference, in per cent (0 if none)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"overshoot window at {start / NS:.1f} ns holds no samples")
    return max(0.0, 100 * (float(current[inside].max()) - reference) / reference)


RDY_WINDOW = 100 * NS          # a release shorter than this does not judge RDY's delay
WAKE_LIMIT = 500 * NS          # the specification's wake-up: a longer release must enable


def rdy_delay(t, rdy, vccd, release, stop):
    """Time from release until RDY rises through VCCD/2 and stays above it until stop.

    RDY already high at the release and staying high reads 0; RDY not high at stop raises
    MeasureError.
    """
    inside = (t >= release) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"RDY window at {release / NS:.1f} ns holds no samples")
    low = np.nonzero(rdy[inside] <= vccd / 2)[0]
    if len(low) == 0:
        return 0.0
    if low[-1] == np.count_nonzero(inside) - 1:
        raise MeasureError(f"RDY not high after the release at {release / NS:.1f} ns")
    rises = measure.crossings(t[inside], rdy[inside], vccd / 2, +1)
    return float(rises[-1] - release)


def wake(run_dir, vdd, vccd):
    data = load(run_dir, "wake.txt", ["v(pd)", "v(rdy)", "v(xdut.enh)", "v(load0)", "v(load1)"]
                + BIAS_COLUMNS)
    t = data["time"]
    # the pads' edges pull the running bias by a few per cent: settling is judged against a
    # started copy on a quiet load, and only until the pads are enabled
    lines = bias_lines(data, t, 50 * NS)
    found = [measure.edges(t, data[f"v(load{n})"], 0.0, vdd) for n in (0, 1)]
    for release, stop in release_intervals(t, data["v(pd)"], vccd):
        # PD low for less than RDY_WINDOW (the short pulses of R8) leaves RDY no time to rise
        if stop - release >= RDY_WINDOW:
            figure("rdy_ns", rdy_delay(t, data["v(rdy)"], vccd, release, stop) / NS)
        else:
            print(f"release at {release / NS:.1f} ns: PD low for {(stop - release) / NS:.1f} ns, RDY not judged")
        # the enable's own edge starts the pre-drivers, which pull the bias: the margin runs to
        # where ENH starts to rise (10 % of VDDIO) on an edge that reaches mid-rail; a few
        # hundred mV of glitch at PD release enables nothing
        enables = measure.rising_starts(t, data["v(xdut.enh)"], 0.1 * vdd, 0.5 * vdd)
        enables = enables[(enables > release) & (enables < stop)]
        if len(enables) == 0:
            if stop < t[-1] and stop - release < WAKE_LIMIT:
                # power-down again before the count ran out: the pads rightly stayed off
                continue
            raise MeasureError(f"pads not enabled after the release at {release / NS:.1f} ns")
        # the later of the two lines sets the margin
        settled = max(bias_settled(t, current, release, enables[0], reference, late_until=stop)
                      for current, reference in lines)
        figure("hold_margin_ns", measure.hold_margin(enables[0], settled) / NS)
        for current, reference in lines:
            figure("overshoot_pct", overshoot_pct(t, current, release, enables[0], reference))
        for edges_of_pad in found:
            first = measure.first_good_edge([edge for edge in edges_of_pad if edge["t50"] < stop],
                                            release, EDGE_MIN, EDGE_MAX)
            figure("wake_ns", (first - release) / NS)


# BIAS START-UP

EVENTS = ("power_up_fast", "pd_release", "power_up_slow", "core_up")


def bias_start(run_dir, vdd, vccd):
    data = load(run_dir, "bias_start.txt", BIAS_COLUMNS + ["v(event)"])
    t = data["time"]
    lines = bias_lines(data, t, 100 * NS)
    for _, reference in lines:
        figure("i_ref_ua", reference / UA)
    # v(event) is high from each event's start (a supply ramp's end or the PD release) to the next change
    starts = [float(time) for time in measure.crossings(t, data["v(event)"], 0.5, +1)]
    ends = [float(time) for time in measure.crossings(t, data["v(event)"], 0.5, -1)] + [float(t[-1])]
    if len(starts) != len(EVENTS) or len(ends) < len(EVENTS):
        raise MeasureError(f"{len(starts)} event windows in the record, {len(EVENTS)} expected")
    for name, start, stop in zip(EVENTS, starts, ends):
        for line, (current, reference) in zip(("VBN", "VBP"), lines):
            final = measure.mean(t, current, stop - 100 * NS, stop)
            print(f"event {name}, {line}: final current {final / UA:.4g} uA against {reference / UA:.4g} uA started")
            figure("final_error_pct", 100 * (final - reference) / reference)
            figure("overshoot_pct", overshoot_pct(t, current, start, stop, reference))
            try:
                settle = bias_settled(t, current, start, stop, reference) - start
            except MeasureError:
                # never within 2 % of the started current: the whole window is unsettled
                print(f"event {name}, {line}: not within 2 % of the started current by the end of its window")
                settle = stop - start
            figure("settle_ns", settle / NS)


# POWER EVENTS

RDY_ALLOWANCE = 15 * NS         # down-shifter delay after RDYH falls
CORE_ABSENT = 1.0               # V of VCCD below which the core is absent (R10)
CORE_FLOOR = 0.5                # V of VCCD below which no core gate or flop switches: RDY not judged
PAD_SETTLE = 30 * NS            # pads' turn-off before their current is read


def time_since(t, condition):
    """For each sample, the time since condition was last false (inf if never)."""
    last_false = np.maximum.accumulate(np.where(~condition, t, -np.inf))
    return np.where(np.isfinite(last_false), t - last_false, np.inf)


def rdy_stuck(t, rdyh, rdy, vccd_t, vdd, inside):
    """Time within inside that RDY stays above VCCD/2 while RDYH is low, beyond the
    down-shifter's allowance.

    RDYH is low below half the nominal VDDIO; RDY is judged against the instantaneous VCCD/2
    wherever VCCD is above CORE_FLOOR.
    """
    t = measure.check_record(t, rdyh, rdy, vccd_t, inside)
    low = rdyh < 0.5 * vdd
    stuck = low & (time_since(t, low) > RDY_ALLOWANCE) & (vccd_t > CORE_FLOOR) & (rdy > 0.5 * vccd_t)
    return measure.integrate(t[inside], stuck[inside].astype(float))


def power_events(run_dir, vdd, vccd):
    pins = [f"i(vi_vddio{n})" for n in (0, 1)] + [f"i(vi_vssio{n})" for n in (0, 1)]
    data = load(run_dir, "power_events.txt", ["v(event)", "v(vccd)", "v(vddio_q)", "v(pd)", "v(rdy)",
                                              "v(xdut.rdyh)", "v(xdut.enh)", "v(load0)", "v(load1)"]
                + pins + BIAS_COLUMNS)
    t = data["time"]
    lines = bias_lines(data, t, 50 * NS)
    starts = [float(time) for time in measure.crossings(t, data["v(event)"], 0.5, +1)]
    if not starts:
        raise MeasureError("no event window in the record")
    stops = starts[1:] + [float(t[-1])]
    enables = measure.rising_starts(t, data["v(xdut.enh)"], 0.1 * vdd, 0.5 * vdd)
    for number, (start, stop) in enumerate(zip(starts, stops)):
        inside = (t >= start) & (t <= stop)

        # pads enabled only once the bias has settled
        enabled = enables[(enables > start) & (enables < stop)]
        if len(enabled):
            settled = max(bias_settled(t, current, start, enabled[0], reference, late_until=stop)
                          for current, reference in lines)
            figure("hold_margin_ns", measure.hold_margin(enabled[0], settled) / NS)
        elif np.all(data["v(xdut.enh)"][inside] > 0.5 * vdd):
            print(f"event {number}: pads stayed enabled")
        else:
            print(f"event {number}: pads stayed in high impedance")
        for current, reference in lines:
            final = measure.mean(t, current, stop - 50 * NS, stop)
            figure("final_error_pct", 100 * (final - reference) / reference)

        # once the pads are enabled, RDY must hold (R19: the quiet rails' ring under the edges)
        if len(enabled):
            falls = measure.crossings(t[inside], data["v(rdy)"][inside] - 0.5 * data["v(vccd)"][inside], 0.0, -1)
            figure("rdy_drops", int(np.count_nonzero(falls > enabled[0])))

        # RDY low whenever RDYH is low
        figure("rdy_stuck_ns", rdy_stuck(t, data["v(xdut.rdyh)"], data["v(rdy)"], data["v(vccd)"], vdd,
                                         inside) / NS)

        # pads while the core is absent (R10)
        absent = inside & (data["v(vccd)"] < CORE_ABSENT)
        settled_off = absent & (time_since(t, data["v(vccd)"] < CORE_ABSENT) > PAD_SETTLE)
        if np.count_nonzero(settled_off) > 1:
            for n in (0, 1):
                pin = np.maximum(np.abs(data[f"i(vi_vddio{n})"]), np.abs(data[f"i(vi_vssio{n})"]))
                load_v = data[f"v(load{n})"][settled_off]
                print(f"event {number}: pad {n}, core absent: load {load_v.min():.3f}-{load_v.max():.3f} V, "
                      f"pin current at most {pin[settled_off].max() / UA:.4g} uA")
                # the static current: the time average over the absence of the larger pin's current
                span = t[settled_off][-1] - t[settled_off][0]
                figure("absent_pad_ua", measure.integrate(t[settled_off], pin[settled_off]) / span / UA)
            figure("absent_enh_v", float(data["v(xdut.enh)"][settled_off].max()))


BENCHES = {"switching": switching, "prbs": prbs_bench, "supply": supply, "wake": wake,
           "bias_start": bias_start, "power_events": power_events}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m leoquietpad.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vccd = float(os.environ["SIGNOFF_VCCD"])
        BENCHES[argv[1]](run_dir, vdd, vccd)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
