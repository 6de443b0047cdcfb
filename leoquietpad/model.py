import math
from dataclasses import dataclass, replace

import numpy as np

from leoquietpad import measure, prbs
from leoquietpad.measure import MeasureError

NS = 1e-9
MA = 1e-3

# PACKAGE
L_PAD = 10e-9                   # each pad's bond to its load
L_GROUND = 10e-9                # VSSIO0 and VSSIO1 share it
L_SUPPLY = 10e-9                # VDDIO0 and VDDIO1 share it
C_LOAD = 50e-12

BIT = prbs.BIT_NS * NS
STEP_BOUNCE = 5e-12
STEP_RECORD = 20e-12
PRBS_PERIODS = 4
LANDING_STEP = 0.05 * NS        # spacing of a stack's landing resistances
SHAPE_STEP = 0.02 * NS          # spacing of a stack's ramp samples
L_BARE = 0.1e-9                 # the bare single-pad runs' stack bonds
TOGETHER_SPAN = 1 * NS          # source edges this close make one edge together; the bias lines'
                                # kick lasts tens of ns, against a ramp of about 3 ns


# DRIVER

@dataclass(frozen=True)
class Stack:
    """One output stack of a pad, as the model sees it."""
    slope: float                # intrinsic dI/dt of the gate-ramped current, A/s
    peak: float                 # current it ramps to, A
    degeneration: float         # transconductance against its own stack rail, S
    r_on: float                 # final resistance, once the current has reversed, ohm
    delay: float = 0.0          # data edge to the start of the ramp, s
    landing: tuple = ()         # resistance from the release on, one a LANDING_STEP; none: r_on
    shape: tuple = ()           # ramp as a fraction of the peak, one a SHAPE_STEP; none: raised cosine


@dataclass(frozen=True)
class Driver:
    """A pad's two stacks, and each as it ramps while another pad makes the same edge with it:
    the pads share the bias lines, and each slice's edge kicks them (VBP on a fall, VBN on a
    rise), which speeds every slice's gate ramp. None: as alone."""
    down: Stack                 # pull-down, returns through the shared ground bond
    up: Stack                   # pull-up, fed through the shared supply bond
    down_together: Stack = None
    up_together: Stack = None

    def stack(self, level, together=False):
        """The stack driving level, alone or with another pad making the same edge."""
        if level:
            return self.up_together if together and self.up_together is not None else self.up
        return self.down_together if together and self.down_together is not None else self.down


def resistance(stack, since_release, reversed_):
    """The released stack: its landing's resistance at that time after the release, held at the
    last value, and its final resistance once its current has reversed."""
    if reversed_ or not stack.landing:
        return stack.r_on
    return float(np.interp(since_release / LANDING_STEP, np.arange(len(stack.landing)), stack.landing))


def ramp(stack, elapsed, start):
    """Gate-ramped current before degeneration, from the current at the edge to the stack's peak:
    the single pad's own ramp where the stack has one, else a raised cosine whose steepest point
    is the stack's slope."""
    rise = max(stack.peak - start, 0.0)
    if stack.shape:
        if elapsed <= 0.0:
            return start
        return start + rise * float(np.interp(elapsed / SHAPE_STEP, np.arange(len(stack.shape)), stack.shape))
    duration = math.pi * rise / (2 * stack.slope)
    if elapsed <= 0.0:
        return start
    if elapsed >= duration:
        return start + rise
    return start + rise * (1 - math.cos(math.pi * elapsed / duration)) / 2


def shape_slope(stack):
    """Steepest dI/dt of a stack's ramp from zero, A/s."""
    if not stack.shape:
        return stack.slope
    return float(np.max(np.diff(stack.shape))) * stack.peak / SHAPE_STEP


# TWO-PAD LOOP

class Loop:
    """Pads sharing one ground bond and one supply bond, each with its own bond and load.

    State of pad k: load voltage v[k] and bond current i[k] (positive while the pad pulls
    the load down); the die's ground and supply nodes move by g = L_GROUND d(sum of
    pull-down currents)/dt and s = L_SUPPLY d(sum of pull-up currents)/dt. A stack ramps as
    a current, I = ramp(t) - G * (its rail's excursion), ramp(t) the bare single pad's own,
    until the pad reaches the line V = R(0) * I, and from then on is a resistor R(t) that
    follows the single pad's landing with the time since that release, until its current
    reverses, and r_on after that.
    Integrated by backward Euler: the ramping stacks are algebraic, and it stays stable for
    any degeneration.
    """

    def __init__(self, drivers, vdd, levels=None, l_ground=L_GROUND, l_supply=L_SUPPLY, l_pad=L_PAD,
                 c_load=C_LOAD):
        self.drivers = list(drivers)
        self.vdd = vdd
        self.l_ground, self.l_supply, self.l_pad, self.c_load = l_ground, l_supply, l_pad, c_load
        pads = len(self.drivers)
        # pads start settled, each stack fully on at its rail
        self.level = list(levels) if levels is not None else [0] * pads
        self.v = [vdd if level else 0.0 for level in self.level]
        self.i = [0.0] * pads
        self.g = 0.0
        self.s = 0.0
        self.mode = ["on"] * pads
        self.edge_time = [-1.0] * pads          # start of the ramp of the active stack
        self.edge_current = [0.0] * pads        # its current when it took over
        self.release_time = [-1.0] * pads       # where the active stack became a resistor
        self.reversed = [True] * pads           # its current has reversed since: r_on
        self.together = [False] * pads          # its edge was made with another pad's

    def stack(self, k):
        return self.drivers[k].stack(self.level[k], self.together[k])

    def start_edge(self, k, level, t, together=False):
        """Pad k's active stack changes to the one driving level, alone or with another pad making
        the same edge; it ramps from t."""
        self.level[k] = level
        self.together[k] = together
        self.mode[k] = "ramp"
        self.edge_time[k] = t
        # the bond current carries over: the new stack takes it up as its own
        self.edge_current[k] = -self.i[k] if level else self.i[k]

    def step(self, t, dt):
        """Advance from t to t + dt."""
        pads = len(self.drivers)
        # unknowns: v[0..n-1], i[0..n-1], g, s
        size = 2 * pads + 2
        G, S = 2 * pads, 2 * pads + 1
        a = np.zeros((size, size))
        b = np.zeros(size)
        row = 0

        # loads: C dv/dt = -i
        for k in range(pads):
            a[row, k] = self.c_load / dt
            a[row, pads + k] = 1.0
            b[row] = self.c_load / dt * self.v[k]
            row += 1

        # shared bonds: g = L_GROUND d(sum of pull-down currents)/dt, the same for the supply with -i
        a[row, G] = 1.0
        for k in range(pads):
            if not self.level[k]:
                a[row, pads + k] = -self.l_ground / dt
                b[row] -= self.l_ground / dt * self.i[k]
        row += 1
        a[row, S] = 1.0
        for k in range(pads):
            if self.level[k]:
                a[row, pads + k] = self.l_supply / dt
                b[row] += self.l_supply / dt * self.i[k]
        row += 1

        # stacks
        for k in range(pads):
            stack = self.stack(k)
            sign = -1.0 if self.level[k] else 1.0           # stack current = sign * i
            if self.mode[k] == "ramp":
                # sign * i = ramp - G * rail excursion
                a[row, pads + k] = sign
                a[row, S if self.level[k] else G] = stack.degeneration
                b[row] = ramp(stack, t + dt - self.edge_time[k], self.edge_current[k])
            else:
                r = resistance(stack, t + dt - self.release_time[k], self.reversed[k])
                if sign > 0:
                    # L_PAD di/dt = v - g - R * i
                    a[row, pads + k] = self.l_pad / dt + r
                    a[row, k] = -1.0
                    a[row, G] = 1.0
                    b[row] = self.l_pad / dt * self.i[k]
                else:
                    # L_PAD dj/dt = vdd - s - v - R * j, with j = -i
                    a[row, pads + k] = -(self.l_pad / dt + r)
                    a[row, k] = 1.0
                    a[row, S] = 1.0
                    b[row] = self.vdd - self.l_pad / dt * self.i[k]
            row += 1

        x = np.linalg.solve(a, b)
        di = [(x[pads + k] - self.i[k]) / dt for k in range(pads)]
        self.v = [float(x[k]) for k in range(pads)]
        self.i = [float(x[pads + k]) for k in range(pads)]
        self.g = float(x[G])
        self.s = float(x[S])

        # release: a ramping stack becomes a resistor once its pad reaches the line V = R(0) * I;
        # a released one takes its final resistance once its current reverses
        for k in range(pads):
            stack = self.stack(k)
            current = -self.i[k] if self.level[k] else self.i[k]
            if self.mode[k] != "ramp":
                if current < 0:
                    self.reversed[k] = True
                continue
            pad = self.v[k] - self.l_pad * di[k]
            across = self.vdd - self.s - pad if self.level[k] else pad - self.g
            if across <= resistance(stack, 0.0, False) * current:
                self.mode[k] = "on"
                self.release_time[k] = t + dt
                self.reversed[k] = False


def source_edges(bits, t_first=0.0):
    """(time, pad, new bit) of every change of the bit streams, bit n sent from t_first + n * BIT.

    Each stream starts from the level of its first bit.
    """
    found = []
    for k, stream in enumerate(bits):
        for n in range(1, len(stream)):
            if stream[n] != stream[n - 1]:
                found.append((t_first + n * BIT, k, int(stream[n])))
    return sorted(found)


@dataclass
class Record:
    time: np.ndarray
    loads: np.ndarray           # pads x samples, V
    currents: np.ndarray        # bond currents, pads x samples, A, positive pulling the load down
    levels: np.ndarray          # the bit each pad drives, pads x samples
    ground: np.ndarray          # die ground above the board's, V
    supply: np.ndarray          # die supply below the board's, V


def made_together(edges, n):
    """Whether edge n of the source edges (time, pad, new bit) has another pad's edge to the same
    bit within TOGETHER_SPAN."""
    time, pad, bit = edges[n]
    return any(k != pad and b == bit and abs(t - time) < TOGETHER_SPAN for t, k, b in edges)


def simulate(drivers, edges, vdd, stop, step, levels=None, **package):
    """Pads driven by source edges (time, pad, new bit), each stack starting its delay later;
    an edge made together with another pad's takes the stack's together form."""
    loop = Loop(drivers, vdd, levels, **package)
    pads = len(drivers)
    edges = sorted(edges)
    events = []
    for n, (t_source, k, bit) in enumerate(edges):
        together = made_together(edges, n)
        events.append((t_source + drivers[k].stack(bit, together).delay, k, bit, together))
    events.sort()
    count = int(math.ceil(stop / step))
    time = np.arange(count + 1) * step
    loads = np.zeros((pads, count + 1))
    currents = np.zeros((pads, count + 1))
    driven = np.zeros((pads, count + 1), dtype=int)
    ground = np.zeros(count + 1)
    supply = np.zeros(count + 1)
    loads[:, 0] = loop.v
    driven[:, 0] = loop.level
    next_event = 0
    for n in range(count):
        t = time[n]
        while next_event < len(events) and events[next_event][0] <= t + 0.5 * step:
            _, k, bit, together = events[next_event]
            loop.start_edge(k, bit, t, together)
            next_event += 1
        loop.step(t, step)
        loads[:, n + 1] = loop.v
        currents[:, n + 1] = loop.i
        driven[:, n + 1] = loop.level
        ground[n + 1] = loop.g
        supply[n + 1] = loop.s
    return Record(time, loads, currents, driven, ground, supply)


# SINGLE-PAD RECORDS

SINGLE_COLUMNS = ["v(d)", "v(load)", "v(dq)", "v(vss_die)", "v(vdd_die)", "i(vi_vssio)", "i(vi_vddio)", "v(load1)"]
PAIR_COLUMNS = ["v(d0)", "v(d1)", "v(load0)", "v(load1)", "v(vss_die)"]
SLOPE_SPAN = 0.05 * NS          # dI/dt of the pin current over this span, against sampling noise
LANDING_FLOOR = 0.1             # the landing's V/I is read down to this fraction of the peak current


def read_record(path, names):
    """A wrdata record of the model's decks; v(x) and i(x) may be written as x or x#branch."""
    try:
        with open(path) as handle:
            header = [field.lower() for field in handle.readline().split()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    aliases = {}
    for name in names:
        match = [alias for alias in (name, name[2:-1], name[2:-1] + "#branch") if alias.lower() in header]
        if not match:
            raise MeasureError(f"{path}: no column {name}")
        aliases[name] = match[0]
    data = measure.read_wrdata(path, list(aliases.values()))
    return {"time": data["time"], **{name: data[alias] for name, alias in aliases.items()}}


def last_edge(t, v, level, direction):
    found = measure.crossings(t, v, level, direction)
    if len(found) == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} V")
    return float(found[-1])


def window(t, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start / NS:.1f}-{stop / NS:.1f} ns holds no samples")
    return inside


def slope(t, current, inside):
    """Peak dI/dt of a sampled current, as a difference over SLOPE_SPAN."""
    later = np.interp(t[inside] + SLOPE_SPAN / 2, t, current)
    earlier = np.interp(t[inside] - SLOPE_SPAN / 2, t, current)
    return float(np.max((later - earlier) / SLOPE_SPAN))


def landing_resistance(t, across, current, start, stop):
    """The stack's V/I from its current's peak on, and its final resistance.

    across and current are the stack's voltage and pin current, both smoothed over
    measure.SLOPE_WINDOW. The landing is V/I every LANDING_STEP from the peak until the
    current reverses or falls below LANDING_FLOOR of its peak (or stop, for a slow landing);
    the final resistance is the
    median V/I over the reversed half-cycle where the current is beyond half its extreme, or the
    landing's last value if the current does not reverse before stop.
    """
    grid, i_mean, _ = measure.smoothed(t, current)
    _, v_mean, _ = measure.smoothed(t, across)
    inside = (grid >= start) & (grid <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"landing window {start / NS:.1f}-{stop / NS:.1f} ns holds no samples")
    grid, i_mean, v_mean = grid[inside], i_mean[inside], v_mean[inside]
    top = int(np.argmax(i_mean))
    peak = i_mean[top]
    if peak <= 0:
        raise MeasureError("landing: the stack never conducts")
    if top == len(grid) - 1 or i_mean[-1] > (1 - LANDING_FLOOR) * peak:
        raise MeasureError("landing: the current never falls from its peak")
    after = np.arange(len(grid)) >= top
    low = np.nonzero(after & (i_mean < LANDING_FLOOR * peak))[0]
    end = grid[low[0]] if len(low) else grid[-1]
    times = np.arange(grid[top], end, LANDING_STEP)
    if len(times) < 2:
        raise MeasureError("landing: the current falls within one step")
    landing = np.interp(times, grid, v_mean) / np.interp(times, grid, i_mean)
    reversal = np.nonzero(after & (i_mean < 0))[0]
    final = float(landing[-1])
    if len(reversal):
        lobe = np.arange(len(grid)) >= reversal[0]
        back = np.nonzero(lobe & (i_mean >= 0))[0]
        if len(back):
            lobe &= np.arange(len(grid)) < back[0]
        strong = lobe & (i_mean < 0.5 * i_mean[lobe].min())
        if np.count_nonzero(strong) >= 2:
            final = float(np.median(v_mean[strong] / i_mean[strong]))
    if not (np.all(np.isfinite(landing)) and np.all(landing > 0) and final > 0):
        raise MeasureError("landing: the stack's V/I is not a positive resistance")
    return tuple(float(r) for r in landing), final


def ramp_shape(t, current, start, stop):
    """The stack's ramp, a fraction of its peak every SHAPE_STEP, from where its current last
    leaves zero to its peak; current smoothed over measure.SLOPE_WINDOW.

    A kick at the start of conduction and a plateau before the peak are kept as they are. The
    damped pull-down's steepest point is such a kick, about 0.2 ns long at ff_cold, and the body
    of its ramp is a fifth slower: a raised cosine of the kick's slope overstates the body and
    the degeneration fitted to it.
    """
    grid, mean, _ = measure.smoothed(t, current)
    inside = (grid >= start) & (grid <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"ramp window {start / NS:.1f}-{stop / NS:.1f} ns holds no samples")
    grid, mean = grid[inside], mean[inside]
    top = int(np.argmax(mean))
    if mean[top] <= 0:
        raise MeasureError("ramp: the stack never conducts")
    idle = np.nonzero(mean[:top] <= 0)[0]
    if len(idle) == 0:
        raise MeasureError("ramp: the stack conducts before its edge")
    times = np.arange(grid[idle[-1]], grid[top], SHAPE_STEP)
    if len(times) < 2:
        raise MeasureError("ramp: the current rises within one step")
    shape = np.clip(np.interp(times, grid, mean) / mean[top], 0.0, 1.0)
    return tuple(float(x) for x in shape) + (1.0,)


def ramp_slope(t, current, start, stop):
    """Steepest dI/dt of the stack's ramp as ramp_shape reads it, A/s: the smoothed current's
    peak times the shape's steepest step.

    This is how the model's own ramp rises. A die that rings against its bond at about 3 GHz,
    which the model has no capacitance for, puts that ring on the instant peak (7 % of the
    slope at ff_cold on the 10 nH bonds); read this way the ring counts for little.
    """
    grid, mean, _ = measure.smoothed(t, current)
    inside = (grid >= start) & (grid <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"ramp window {start / NS:.1f}-{stop / NS:.1f} ns holds no samples")
    shape = ramp_shape(t, current, start, stop)
    return float(np.max(np.diff(shape))) * float(np.max(mean[inside])) / SHAPE_STEP


def second_pad_still(record, vdd, name):
    """The single-pad runs' second slice holds its load low (its data low) throughout."""
    if float(np.max(record["v(load1)"])) > 0.1 * vdd:
        raise MeasureError(f"{name} run: the second pad's load leaves ground; its data must stay low")


def single_pad(record, bare, vdd, vccd):
    """What the transistors show for each stack of one pad, from its last rising and falling edge.

    record has the pad's own 10 nH ground and supply bonds, bare next to none; in both the second
    slice, on its own bonds, holds its pad low and loads the bias lines as in the macro. For each
    stack: peak current, intrinsic peak dI/dt (bare), the bonded run's peak dI/dt (L dI/dt is
    the rail's excursion), its landing (the excursion's other sign), the stack's V/I through
    the landing and after its current reverses, and the delay from the data edge to the
    load's mid-swing, on the 10 nH bonds (delay) and on the bare ones (delay_bare).
    """
    second_pad_still(record, vdd, "bonded")
    second_pad_still(bare, vdd, "bare")
    figures = {}
    for kind, direction in (("up", +1), ("down", -1)):
        found = {}
        for name, data in (("bonded", record), ("bare", bare)):
            t = data["time"]
            source = last_edge(t, data["v(d)"], vccd / 2, direction)
            inside = window(t, source, source + BIT)
            if kind == "down":
                current = data["i(vi_vssio)"]
                excursion = data["v(vss_die)"]                 # ground bounce
                across = data["v(dq)"] - data["v(vss_die)"]
            else:
                current = data["i(vi_vddio)"]
                excursion = vdd - data["v(vdd_die)"]           # supply droop
                across = data["v(vdd_die)"] - data["v(dq)"]
            found[name] = {"t": t, "source": source, "inside": inside, "current": current,
                           "excursion": excursion, "across": across}
        for name, data in (("bonded", record), ("bare", bare)):
            run = found[name]
            inside = run["inside"]
            load = measure.crossings(run["t"][inside], data["v(load)"][inside], vdd / 2, direction)
            if len(load) == 0:
                raise MeasureError(f"single pad, {name} run: the load never crosses mid-swing on the {kind} edge")
            run["delay"] = float(load[0] - run["source"])
        bonded, bare_run = found["bonded"], found["bare"]
        t, inside = bonded["t"], bonded["inside"]
        landing, final = landing_resistance(t, bonded["across"], bonded["current"], bonded["source"],
                                            bonded["source"] + BIT)
        figures[kind] = {
            "peak": float(np.max(bonded["current"][inside])),
            "slope_bare": slope(bare_run["t"], bare_run["current"], bare_run["inside"]),
            "slope_bonded": float(np.max(bonded["excursion"][inside])) / (L_GROUND if kind == "down" else L_SUPPLY),
            "landing": float(-np.min(bonded["excursion"][inside])),
            "delay": bonded["delay"],
            "delay_bare": bare_run["delay"],
            "r_final": final,
        }
        figures[kind + "_landing"] = landing
        figures[kind + "_shape"] = ramp_shape(bare_run["t"], bare_run["current"], bare_run["source"],
                                              bare_run["source"] + BIT)
        for name, value in figures[kind].items():
            if not math.isfinite(value):
                raise MeasureError(f"single pad: {kind} {name} is not finite")
        if figures[kind]["peak"] <= 0 or figures[kind]["slope_bare"] <= 0 or figures[kind]["slope_bonded"] <= 0:
            raise MeasureError(f"single pad: the {kind} stack never conducts")
    return figures


def together_pad(companion, vdd, vccd):
    """Each stack of the single pad while the second slice, on its own bonds, makes the same edges
    at the same time (bare bonds): the bias lines then carry both slices' kicks, as in the macro
    when both pads switch. For each stack: its ramp (ramp_shape), steepest dI/dt (ramp_slope), peak
    current and delay from the data edge to the load's mid-swing."""
    figures = {}
    t = companion["time"]
    for kind, direction in (("up", +1), ("down", -1)):
        source = last_edge(t, companion["v(d)"], vccd / 2, direction)
        inside = window(t, source, source + BIT)
        current = companion["i(vi_vddio)"] if kind == "up" else companion["i(vi_vssio)"]
        delays = []
        for load in ("v(load)", "v(load1)"):
            crossing = measure.crossings(t[inside], companion[load][inside], vdd / 2, direction)
            if len(crossing) == 0:
                raise MeasureError(f"together run: {load} never crosses mid-swing on the {kind} edge")
            delays.append(float(crossing[0] - source))
        figures[kind] = {
            "peak": float(np.max(current[inside])),
            "ramp": ramp_slope(t, current, source, source + BIT),
            "delay": delays[0],
        }
        figures[kind + "_shape"] = ramp_shape(t, current, source, source + BIT)
        for name, value in figures[kind].items():
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"together run: {kind} {name} is not a positive figure")
    return figures


# FIT TO THE SINGLE PAD

FIT_STEP = 10e-12
FIT_STOP = BIT


def single_edge(stack, kind, vdd, step=FIT_STEP, l_stack=None):
    """The model's one pad, alone on its bonds (the package's, or l_stack), making one edge with
    stack from t = 0."""
    driver = Driver(down=stack, up=stack)
    level = 1 if kind == "down" else 0
    bonds = {} if l_stack is None else {"l_ground": l_stack, "l_supply": l_stack}
    record = simulate([driver], [(0.0, 0, 1 - level)], vdd, FIT_STOP, step, levels=[level], **bonds)
    excursion = record.ground if kind == "down" else record.supply
    return record.time, record.loads[0], excursion


def degeneration(found, kind):
    """G = (t_bonded - t_bare) / (L - L_BARE): the pull-down's (or pull-up's) transconductance
    against its stack rail, read from how much later the load reaches mid-swing on the 10 nH
    bonds than on the bare ones (found: figures of single_pad).

    In the model a ramping stack carries I = ramp(t) - G L dI/dt, so I + G L dI/dt = ramp(t):
    the bond's degeneration is a lag of G L, which moves the edge by G L and barely changes
    the ramp's steepest slope. G read from the slope's loss on the bond instead lagged the
    model's edges several times more than the bond delays the transistors' (design notes,
    bounce and jitter model).
    """
    try:
        bonded, bare = float(found["delay"]), float(found["delay_bare"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"fit: the {kind} stack's mid-swing delays are missing") from error
    if not (math.isfinite(bonded) and math.isfinite(bare)):
        raise MeasureError(f"fit: the {kind} stack's mid-swing delays are not finite")
    l_rail = L_GROUND if kind == "down" else L_SUPPLY
    extra = bonded - bare
    if extra < 0:
        raise MeasureError(f"fit: the {kind} edge is {-extra / NS:.3f} ns earlier on the 10 nH bonds "
                           "than on the bare ones; the runs are swapped")
    return extra / (l_rail - L_BARE)


def fit_stack(found, landing, kind, vdd, shape=()):
    """A stack of the model that repeats the single pad: its ramp (the bare run's) with the
    bond's degeneration (the lag it adds to the edge), the single pad's V/I through the landing,
    and its delay to mid-swing."""
    peak, intrinsic = found["peak"], found["slope_bare"]
    # degeneration: the lag the 10 nH bond adds to the edge; landing: the single pad's own V/I
    # from the current's peak, the final resistance after the current reverses
    stack = Stack(intrinsic, peak, degeneration(found, kind), found["r_final"], landing=landing, shape=shape)

    # delay: the model's mid-swing crossing where the single pad's is
    t, load, _ = single_edge(stack, kind, vdd)
    crossing = measure.crossings(t, load, vdd / 2, +1 if kind == "up" else -1)
    if len(crossing) == 0:
        raise MeasureError(f"fit: the model's {kind} edge never reaches mid-swing")
    return replace(stack, delay=found["delay"] - float(crossing[0]))


def fit_together(stack, found, shape, kind, vdd):
    """The stack as it ramps while another pad makes the same edge: the together run's ramp and
    peak, the same degeneration and landing, and the delay that puts the model's mid-swing on the
    bare bonds where the together run's is."""
    together = replace(stack, slope=found["ramp"], peak=found["peak"], shape=shape, delay=0.0)
    t, load, _ = single_edge(together, kind, vdd, l_stack=L_BARE)
    crossing = measure.crossings(t, load, vdd / 2, +1 if kind == "up" else -1)
    if len(crossing) == 0:
        raise MeasureError(f"fit: the model's {kind} edge with another pad's never reaches mid-swing")
    return replace(together, delay=found["delay"] - float(crossing[0]))


def fit_driver(figures, vdd, together_run=None):
    """The model's pad fitted to the single-pad runs (figures of single_pad) and, where given, to
    the together run (figures of together_pad)."""
    down = fit_stack(figures["down"], figures["down_landing"], "down", vdd, figures["down_shape"])
    up = fit_stack(figures["up"], figures["up_landing"], "up", vdd, figures["up_shape"])
    if together_run is None:
        return Driver(down=down, up=up)
    return Driver(down=down, up=up,
                  down_together=fit_together(down, together_run["down"], together_run["down_shape"], "down", vdd),
                  up_together=fit_together(up, together_run["up"], together_run["up_shape"], "up", vdd))


# TWO PADS: MODEL AGAINST TRANSISTORS

def together(edges, kind, span=TOGETHER_SPAN):
    """Times where every pad's source edge is of one kind within span of each other."""
    pads = {k for _, k, _ in edges}
    found = []
    for time, _, bit in edges:
        group = [(k, b) for t, k, b in edges if abs(t - time) < span]
        if {k for k, _ in group} == pads and all(b == bit for _, b in group) and bit == kind:
            if not found or time - found[-1] > span:
                found.append(time)
    return found


def pair_edges(pair, vccd):
    t = pair["time"]
    found = []
    for k in (0, 1):
        for direction, bit in ((+1, 1), (-1, 0)):
            found += [(float(time), k, bit) for time in measure.crossings(t, pair[f"v(d{k})"], vccd / 2, direction)]
    if not found:
        raise MeasureError("pair: the inputs never switch")
    return sorted(found)


def pair_prediction(driver, pair, vdd, vccd):
    """The model driven by the two-pad run's own input edges, over the same time."""
    return simulate([driver, driver], pair_edges(pair, vccd), vdd, float(pair["time"][-1]), STEP_BOUNCE)


def bounce_comparison(predicted, pair, vccd):
    """Bounce of the model and of the two-pad transistor run where both pads fall together.

    Returns one entry per such edge: (time, model positive, model negative, transistor
    positive, transistor negative), in V, each from the edge until 2 ns before the next bit.
    """
    falls = together(pair_edges(pair, vccd), 0)
    if not falls:
        raise MeasureError("pair: the pads never fall together")
    t = pair["time"]
    compared = []
    for time in falls:
        inside = window(t, time - 2 * NS, time + BIT - 2 * NS)
        model_inside = window(predicted.time, time - 2 * NS, time + BIT - 2 * NS)
        tr_pos, tr_neg, _ = measure.bounce(t[inside], pair["v(vss_die)"][inside], np.zeros(np.count_nonzero(inside)))
        mo_pos, mo_neg, _ = measure.bounce(predicted.time[model_inside], predicted.ground[model_inside],
                                           np.zeros(np.count_nonzero(model_inside)))
        compared.append((time, mo_pos, mo_neg, tr_pos, tr_neg))
    return compared


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError("the transistor run shows no bounce to compare with")
    return 100 * (model - transistor) / transistor


# DATA-DEPENDENT JITTER

def prbs_streams(periods=PRBS_PERIODS):
    """Both pads' bits: the preamble, then periods of PRBS7 on DQ0, DQ1 three bits behind."""
    d0 = prbs.PREAMBLE + prbs.prbs7() * periods
    d1 = [0] * prbs.OFFSET_BITS + d0[:-prbs.OFFSET_BITS]
    return [d0, d1]


def edge_delays(t, loads, edges, vdd):
    """Source edge to load mid-swing, for every edge: (pad, new bit, delay)."""
    found = []
    for time, k, bit in edges:
        crossing = measure.crossings(t, loads[k], vdd / 2, +1 if bit else -1)
        crossing = crossing[(crossing > time) & (crossing < time + BIT)]
        if len(crossing) == 0:
            raise MeasureError(f"model: pad {k} misses its edge at {time / NS:.1f} ns")
        found.append((k, bit, float(crossing[0] - time)))
    return found


def jitter(driver, vdd, periods=PRBS_PERIODS, step=STEP_RECORD):
    """Over a long PRBS7 record: peak-to-peak of every edge's delay, rising and falling together
    (the data-dependent jitter), the rise-minus-fall difference of the mean delays, and the
    larger peak-to-peak of the rising or the falling edges alone."""
    streams = prbs_streams(periods)
    edges = source_edges(streams)
    stop = (len(streams[0]) + 1) * BIT
    record = simulate([driver, driver], edges, vdd, stop, step)
    after_preamble = [edge for edge in edges if edge[0] >= len(prbs.PREAMBLE) * BIT]
    delays = edge_delays(record.time, record.loads, after_preamble, vdd)
    isi = max(peak_to_peak([edge for edge in delays if edge[1] == bit]) for bit in (0, 1))
    return peak_to_peak(delays), rise_minus_fall(delays), isi


def peak_to_peak(delays):
    values = [delay for _, _, delay in delays]
    if len(values) < 2:
        raise MeasureError("fewer than two edges to judge jitter on")
    return float(max(values) - min(values))


def rise_minus_fall(delays):
    rises = [delay for _, bit, delay in delays if bit]
    falls = [delay for _, bit, delay in delays if not bit]
    if not rises or not falls:
        raise MeasureError("jitter needs rising and falling edges")
    return float(np.mean(rises) - np.mean(falls))


# BENCH

def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def predict(single_path, bare_path, together_path, pair_path, vdd, vccd):
    """The model fitted to the single-pad runs, and its prediction of the two-pad run."""
    record = read_record(single_path, SINGLE_COLUMNS)
    bare = read_record(bare_path, SINGLE_COLUMNS)
    companion = read_record(together_path, SINGLE_COLUMNS)
    pair = read_record(pair_path, PAIR_COLUMNS)
    figures = single_pad(record, bare, vdd, vccd)
    figures["together"] = together_pad(companion, vdd, vccd)
    driver = fit_driver(figures, vdd, figures["together"])
    return figures, driver, pair, pair_prediction(driver, pair, vdd, vccd)


def bench(single_path, bare_path, together_path, pair_path, vdd, vccd):
    figures, driver, pair, predicted = predict(single_path, bare_path, together_path, pair_path, vdd, vccd)
    for kind in ("down", "up"):
        stack = getattr(driver, kind)
        both = driver.stack(1 if kind == "up" else 0, together=True)
        found = figures[kind]
        landing = stack.landing
        half = landing[min(len(landing) - 1, int(round(1 * NS / LANDING_STEP)))]
        excursion = single_edge(stack, kind, vdd)[2]
        modelled = float(-np.min(excursion))
        l_rail = L_GROUND if kind == "down" else L_SUPPLY
        print(f"{kind}: peak {stack.peak / MA:.2f} mA; mid-swing {found['delay_bare'] / NS:.3f} ns after the "
              f"data edge bare, {found['delay'] / NS:.3f} ns on 10 nH: degeneration {stack.degeneration * 1e3:.1f} mS; "
              f"rail's excursion on 10 nH at the peak {found['slope_bonded'] / (MA / NS):.2f} mA/ns; "
              f"delay {stack.delay / NS:.2f} ns")
        print(f"{kind}: ramp read over {len(stack.shape) * SHAPE_STEP / NS:.2f} ns of the bare run, "
              f"{shape_slope(stack) / (MA / NS):.2f} mA/ns at its steepest; model on 10 nH "
              f"{np.max(excursion) / l_rail / (MA / NS):.2f} mA/ns")
        print(f"{kind}: with the second pad's same edge, peak {both.peak / MA:.2f} mA, ramp "
              f"{shape_slope(both) / (MA / NS):.2f} mA/ns at its steepest, delay {both.delay / NS:.2f} ns")
        print(f"{kind}: landing V/I {landing[0]:.1f} ohm at the peak, {half:.1f} ohm 1 ns later, "
              f"{landing[-1]:.1f} ohm after {len(landing) * LANDING_STEP / NS:.2f} ns, final {stack.r_on:.1f} ohm; "
              f"single-pad landing {figures[kind]['landing'] * 1e3:.1f} mV, model {modelled * 1e3:.1f} mV")

    for time, mo_pos, mo_neg, tr_pos, tr_neg in bounce_comparison(predicted, pair, vccd):
        print(f"both falling at {time / NS:.1f} ns: model +{mo_pos * 1e3:.1f}/-{mo_neg * 1e3:.1f} mV, "
              f"transistors +{tr_pos * 1e3:.1f}/-{tr_neg * 1e3:.1f} mV")
        figure("bounce_model_mv", max(mo_pos, mo_neg) * 1e3)
        figure("bounce_transistor_mv", max(tr_pos, tr_neg) * 1e3)
        figure("bounce_pos_error_pct", error_pct(mo_pos, tr_pos))
        figure("bounce_neg_error_pct", error_pct(mo_neg, tr_neg))
        figure("bounce_error_pct", abs(error_pct(mo_pos, tr_pos)))
        figure("bounce_error_pct", abs(error_pct(mo_neg, tr_neg)))

    ddj, skew, isi = jitter(driver, vdd)
    figure("ddj_ns", ddj / NS)
    figure("skew_ns", skew / NS)            # rise minus fall delay
    figure("isi_ns", isi / NS)
    return 0
