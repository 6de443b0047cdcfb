import math
from dataclasses import replace

import numpy as np
import pytest

from leoquietpad import measure, model, model_bench
from leoquietpad.measure import MeasureError

NS = 1e-9
MA = 1e-3
VDD = 3.3
STEP = 5e-12

# a pull-down near the typical corner's: 26 mA, 11 mA/ns, 30 ohm
DOWN = model.Stack(slope=11 * MA / NS, peak=26 * MA, degeneration=0.0, r_on=30.0)
UP = model.Stack(slope=8 * MA / NS, peak=23 * MA, degeneration=0.0, r_on=70.0)


def both_falling(driver, stop=20 * NS, **package):
    return model.simulate([driver, driver], [(0.0, 0, 0), (0.0, 1, 0)], VDD, stop, STEP, levels=[1, 1], **package)


# CURRENT RAMP: bounce = L_GROUND * sum of dI/dt

def test_ramp_bounce_known_answer():
    # ramping current alone (no release within the window: r_on tiny): each pad 11 mA/ns, two
    # pads into 10 nH give 220 mV
    driver = model.Driver(down=replace(DOWN, r_on=0.01), up=UP)
    record = both_falling(driver, stop=4 * NS)
    assert record.ground.max() == pytest.approx(0.220, rel=0.01)
    # the current reaches its peak and the bounce goes back to zero
    assert record.currents[0, -1] == pytest.approx(26 * MA, rel=0.01)
    assert abs(record.ground[-1]) < 1e-3


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_ramp_bounce_scales_with_ground_bond(scale):
    driver = model.Driver(down=replace(DOWN, r_on=0.01), up=UP)
    record = both_falling(driver, stop=4 * NS, l_ground=scale * model.L_GROUND)
    assert record.ground.max() == pytest.approx(scale * 0.220, rel=0.01)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_ramp_bounce_scales_with_slope(scale):
    driver = model.Driver(down=replace(DOWN, slope=scale * DOWN.slope, r_on=0.01), up=UP)
    record = both_falling(driver, stop=4 * NS)
    assert record.ground.max() == pytest.approx(scale * 0.220, rel=0.01)


def test_one_pad_bounces_half_as_much():
    driver = model.Driver(down=replace(DOWN, r_on=0.01), up=UP)
    record = model.simulate([driver, driver], [(0.0, 0, 0)], VDD, 4 * NS, STEP, levels=[1, 1])
    assert record.ground.max() == pytest.approx(0.110, rel=0.01)


def test_degeneration_slows_the_ramp():
    # G * L_GROUND * 2 pads = 0.5 ns of lag against a 3.7 ns raised cosine: the peak slope drops
    # by the lag's gain at the cosine's frequency, 1 / sqrt(1 + (w tau)^2)
    degeneration = 0.025
    driver = model.Driver(down=replace(DOWN, degeneration=degeneration, r_on=0.01), up=UP)
    record = both_falling(driver, stop=8 * NS)
    duration = math.pi * DOWN.peak / (2 * DOWN.slope)
    tau = degeneration * model.L_GROUND * 2
    gain = 1 / math.sqrt(1 + (math.pi / duration * tau) ** 2)
    assert record.ground.max() == pytest.approx(0.220 * gain, rel=0.03)
    assert record.ground.max() < 0.95 * 0.220


# LANDING: a released pad is a series RLC, both pads through the shared bond

def rlc_landing(t, v0, r_on, pads=2):
    """Bond current and ground bounce of pads released at v0 with no current."""
    inductance = model.L_PAD + pads * model.L_GROUND
    alpha = r_on / (2 * inductance)
    omega = math.sqrt(1 / (inductance * model.C_LOAD) - alpha ** 2)
    current = v0 / (omega * inductance) * np.exp(-alpha * t) * np.sin(omega * t)
    slope = v0 / inductance * np.exp(-alpha * t) * (np.cos(omega * t) - alpha / omega * np.sin(omega * t))
    return current, pads * model.L_GROUND * slope


@pytest.mark.parametrize("r_on", [15.0, 40.0])
def test_landing_known_answer(r_on):
    v0 = 1.0
    loop = model.Loop([model.Driver(replace(DOWN, r_on=r_on), UP)] * 2, VDD, levels=[0, 0])
    loop.v = [v0, v0]
    times, ground, current = [], [], []
    for n in range(4000):
        loop.step(n * STEP, STEP)
        times.append((n + 1) * STEP)
        ground.append(loop.g)
        current.append(loop.i[0])
    t = np.array(times)
    expected_current, expected_ground = rlc_landing(t, v0, r_on)
    # backward Euler lags by half a step; compare after the first steps
    later = t > 0.1 * NS
    assert np.max(np.abs(np.array(current) - expected_current)) < 0.01 * np.max(np.abs(expected_current))
    assert np.min(np.array(ground)[later]) == pytest.approx(np.min(expected_ground), rel=0.02)
    assert np.max(np.array(ground)[later]) == pytest.approx(np.max(expected_ground[later]), rel=0.02)


RING_STEPS = 3000


def pair_at_release(driver):
    """Both pads falling together from 0 s, stepped until pad 0 is released: loop, v, i, t."""
    loop = model.Loop([driver, driver], VDD, levels=[1, 1])
    loop.start_edge(0, 0, 0.0)
    loop.start_edge(1, 0, 0.0)
    n = 0
    while loop.mode[0] == "ramp":
        loop.step(n * STEP, STEP)
        n += 1
        assert n < 20000, "never released"
    return loop, loop.v[0], loop.i[0], n * STEP


def ground_after(loop, start):
    ground = []
    for m in range(RING_STEPS):
        loop.step(start + m * STEP, STEP)
        ground.append(loop.g)
    return np.array(ground)


def ring_slope(v1, i1, resistance, t):
    """dI/dt of the series RLC (one pad's loop, the shared bond's share included) from i1 and v1:
    L di/dt(0) = v1 - R i1."""
    inductance = model.L_PAD + 2 * model.L_GROUND
    alpha = resistance / (2 * inductance)
    omega = math.sqrt(1 / (inductance * model.C_LOAD) - alpha ** 2)
    slope0 = (v1 - resistance * i1) / inductance
    return np.exp(-alpha * t) * (slope0 * np.cos(omega * t)
                                 - (alpha * slope0 + (alpha ** 2 + omega ** 2) * i1) / omega * np.sin(omega * t))


def test_landing_follows_the_ramp():
    # a full fall: the ramp brings the current to its peak, the pad meets the line V = r_on * I,
    # and from the state at release on the loop rings as the series RLC of the closed form
    loop, v1, i1, t1 = pair_at_release(model.Driver(DOWN, UP))
    assert i1 == pytest.approx(DOWN.peak, rel=0.02)
    ground = ground_after(loop, t1)
    t = (np.arange(RING_STEPS) + 1) * STEP
    expected = 2 * model.L_GROUND * ring_slope(v1, i1, DOWN.r_on, t)
    later = t > 0.1 * NS
    assert np.min(np.array(ground)[later]) == pytest.approx(np.min(expected[later]), rel=0.03)


# SINGLE-PAD FIGURES AND THE FIT, ROUND TRIP THROUGH THE MODEL

def model_single_record(driver, l_stack, second_switches=False):
    """A single-pad record as the bench writes it, made by the model: rise at 20 ns, fall at 40 ns;
    the second pad holds its load low, or makes the same edges."""
    edges = [(20 * NS, 0, 1), (40 * NS, 0, 0)]
    record = model.simulate([driver], edges, VDD, 60 * NS, STEP, l_ground=l_stack, l_supply=l_stack)
    t = record.time
    pulling_down = record.levels[0] == 0
    d = np.interp(t, [0, 20 * NS, 20.1 * NS, 40 * NS, 40.1 * NS, 60 * NS], [0, 0, 1.8, 1.8, 0, 0])
    # the die pad behind the pad bond: L_PAD di/dt above the load, as the loop integrates it
    slope = np.concatenate(([0.0], np.diff(record.currents[0]) / STEP))
    return {"time": t, "v(d)": d, "v(load)": record.loads[0], "v(dq)": record.loads[0] - model.L_PAD * slope,
            "v(vss_die)": record.ground, "v(vdd_die)": VDD - record.supply,
            "i(vi_vssio)": np.where(pulling_down, record.currents[0], 0.0),
            "i(vi_vddio)": np.where(pulling_down, 0.0, -record.currents[0]),
            "v(load1)": record.loads[0] if second_switches else np.zeros_like(t)}


@pytest.fixture(scope="module")
def known_driver():
    return model.Driver(down=replace(DOWN, degeneration=0.03, delay=2.5 * NS),
                        up=replace(UP, degeneration=0.0, delay=1.5 * NS))


@pytest.fixture(scope="module")
def round_trip(known_driver):
    bonded = model_single_record(known_driver, 10e-9)
    bare = model_single_record(known_driver, 0.1e-9)
    figures = model.single_pad(bonded, bare, VDD, 1.8)
    return figures, model.fit_driver(figures, VDD)


def test_single_pad_figures_known_answer(round_trip, known_driver):
    figures, _ = round_trip
    assert figures["down"]["peak"] == pytest.approx(DOWN.peak, rel=0.01)
    assert figures["up"]["peak"] == pytest.approx(UP.peak, rel=0.01)
    assert figures["down"]["slope_bare"] == pytest.approx(DOWN.slope, rel=0.02)
    assert figures["up"]["slope_bare"] == pytest.approx(UP.slope, rel=0.02)
    # the 10 nH bond degenerates the pull-down's ramp, not the pull-up's (G = 0)
    assert figures["down"]["slope_bonded"] < 0.98 * figures["down"]["slope_bare"]
    assert figures["up"]["slope_bonded"] == pytest.approx(UP.slope, rel=0.02)


def test_fit_recovers_the_stacks(round_trip, known_driver):
    _, fitted = round_trip
    for kind in ("down", "up"):
        known, found = getattr(known_driver, kind), getattr(fitted, kind)
        assert found.peak == pytest.approx(known.peak, rel=0.01)
        assert found.slope == pytest.approx(known.slope, rel=0.02)
        assert found.r_on == pytest.approx(known.r_on, rel=0.05)
        # the ramp read from the bare run starts up to half the smoothing window early, and the
        # delay takes that up: the fitted edge reaches mid-swing when the known one does
        assert found.delay == pytest.approx(known.delay, abs=model.measure.SLOPE_WINDOW)
        crossings = []
        for stack in (known, found):
            t, load, _ = model.single_edge(stack, kind, VDD)
            crossings.append(model.measure.crossings(t, load, VDD / 2, +1 if kind == "up" else -1)[0])
        assert crossings[1] == pytest.approx(crossings[0], abs=0.05 * NS)
    assert fitted.down.degeneration == pytest.approx(0.03, rel=0.05)
    assert fitted.up.degeneration < 0.001


# DEGENERATION: THE LAG THE 10 NH BOND ADDS TO THE EDGE

@pytest.mark.parametrize("kind", ["down", "up"])
def test_degeneration_known_answer(kind):
    # 0.2 ns later on 10 nH than on 0.1 nH: G = 0.2 ns / 9.9 nH = 20.2 mS
    found = {"delay": 3.2 * NS, "delay_bare": 3.0 * NS}
    assert model.degeneration(found, kind) == pytest.approx(0.2e-9 / 9.9e-9, rel=0.01)


def later(record, shift):
    """The record with its load reaching every level shift later."""
    t = record["time"]
    return dict(record, **{"v(load)": np.interp(t - shift, t, record["v(load)"])})


@pytest.fixture(scope="module")
def undegenerated_runs():
    driver = model.Driver(down=replace(DOWN, delay=2.5 * NS), up=replace(UP, delay=1.5 * NS))
    return model_single_record(driver, 10e-9), model_single_record(driver, model.L_BARE)


def test_degeneration_from_records_known_answer(undegenerated_runs):
    # undegenerated stacks, whose bonded load is made to arrive 0.15 ns later on both edges:
    # 15.2 mS on each stack (the bond itself moves the model's edge by under 1 ps)
    bonded, bare = undegenerated_runs
    fitted = model.fit_driver(model.single_pad(later(bonded, 0.15 * NS), bare, VDD, 1.8), VDD)
    assert fitted.down.degeneration == pytest.approx(0.15e-9 / 9.9e-9, rel=0.03)
    assert fitted.up.degeneration == pytest.approx(0.15e-9 / 9.9e-9, rel=0.03)


def test_degeneration_of_swapped_runs_fails(undegenerated_runs):
    bonded, bare = undegenerated_runs
    with pytest.raises(MeasureError):
        model.degeneration({"delay": 3.0 * NS, "delay_bare": 3.2 * NS}, "down")
    with pytest.raises(MeasureError):
        model.fit_driver(model.single_pad(bare, later(bonded, 0.15 * NS), VDD, 1.8), VDD)


@pytest.mark.parametrize("found", [{"delay": 3.2 * NS}, {"delay_bare": 3.0 * NS},
                                   {"delay": float("nan"), "delay_bare": 3.0 * NS},
                                   {"delay": 3.2 * NS, "delay_bare": None}])
def test_degeneration_without_both_delays_fails(found):
    with pytest.raises(MeasureError):
        model.degeneration(found, "down")


def test_degeneration_of_a_missing_or_garbled_run_fails(undegenerated_runs, tmp_path):
    bonded, bare = undegenerated_runs
    # a bare run whose load never reaches mid-swing
    with pytest.raises(MeasureError):
        model.single_pad(bonded, dict(bare, **{"v(load)": np.zeros_like(bare["time"])}), VDD, 1.8)
    # no bare run
    with pytest.raises(MeasureError):
        model.read_record(str(tmp_path / "bare" / "single.txt"), model.SINGLE_COLUMNS)


def test_rising_and_falling_figures_not_swapped(round_trip):
    figures, fitted = round_trip
    assert figures["down"]["peak"] > figures["up"]["peak"]
    assert fitted.down.delay > fitted.up.delay


# JITTER

@pytest.mark.parametrize("delays, expected", [
    ([(0, 1, 5.0), (0, 0, 6.5), (1, 1, 5.5)], 1.5),
    ([(1, 1, 5.5), (0, 0, 6.5), (0, 1, 5.0)], 1.5),
    ([(0, 0, 6.5), (1, 1, 5.5), (0, 1, 5.0)], 1.5),
])
def test_peak_to_peak_in_any_order(delays, expected):
    assert model.peak_to_peak(delays) == pytest.approx(expected)


def test_rise_minus_fall_sign():
    delays = [(0, 1, 5.0), (0, 0, 6.0), (1, 1, 5.0), (1, 0, 6.0)]
    assert model.rise_minus_fall(delays) == pytest.approx(-1.0)


def test_jitter_without_interaction_is_the_skew():
    # pads on ideal rails do not disturb each other and every edge starts settled: the jitter is
    # the rise/fall delay difference alone
    driver = model.Driver(down=replace(DOWN, delay=3 * NS), up=replace(UP, delay=1 * NS))
    streams = [[0, 1, 0, 0, 1, 1, 0, 1, 0], [0, 0, 0, 1, 0, 1, 1, 0, 1]]
    edges = model.source_edges(streams)
    record = model.simulate([driver, driver], edges, VDD, 10 * model.BIT, 20e-12,
                            l_ground=1e-15, l_supply=1e-15)
    delays = model.edge_delays(record.time, record.loads, edges, VDD)
    rises = [delay for _, bit, delay in delays if bit]
    falls = [delay for _, bit, delay in delays if not bit]
    assert np.ptp(rises) < 0.02 * NS
    assert np.ptp(falls) < 0.02 * NS
    assert model.peak_to_peak(delays) == pytest.approx(abs(model.rise_minus_fall(delays)), rel=0.02)


def test_jitter_needs_edges():
    with pytest.raises(MeasureError):
        model.peak_to_peak([(0, 1, 5.0)])
    with pytest.raises(MeasureError):
        model.rise_minus_fall([(0, 1, 5.0), (0, 1, 6.0)])


def test_missed_edge_fails():
    # a load that never moves misses its edge
    t = np.arange(0, 100) * NS
    loads = np.zeros((1, len(t)))
    with pytest.raises(MeasureError):
        model.edge_delays(t, loads, [(20 * NS, 0, 1)], VDD)


def test_prbs_streams_offset():
    d0, d1 = model.prbs_streams(periods=2)
    assert len(d0) == len(d1) == 8 + 2 * 127
    assert d1[3:] == d0[:-3]


# MISSING OR GARBLED RUNS

def write_record(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_record(str(tmp_path / "single.txt"), model.SINGLE_COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "pair.txt"
    write_record(path, ["time", "v(d0)", "v(d1)", "v(load0)", "v(load1)"], [[n, 0, 0, 0, 0] for n in range(5)])
    with pytest.raises(MeasureError):
        model.read_record(str(path), model.PAIR_COLUMNS)


def test_single_run_without_the_die_pad_fails(tmp_path):
    # the landing's V/I needs the die pad: a record without it fails, not a default resistance
    path = tmp_path / "single.txt"
    header = ["time", "v(d)", "v(load)", "v(vss_die)", "v(vdd_die)", "i(vi_vssio)", "i(vi_vddio)"]
    write_record(path, header, [[n * 1e-9, 0, 0, 0, 3.3, 1e-3, 0] for n in range(5)])
    with pytest.raises(MeasureError):
        model.read_record(str(path), model.SINGLE_COLUMNS)


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "pair.txt"
    rows = [[n, 0, 0, 0, 0, 0] for n in range(5)]
    rows[2][3] = "nan?"
    write_record(path, ["time"] + model.PAIR_COLUMNS, rows)
    with pytest.raises(MeasureError):
        model.read_record(str(path), model.PAIR_COLUMNS)


def test_branch_names_accepted(tmp_path):
    path = tmp_path / "single.txt"
    header = ["time", "v(d)", "v(load)", "v(dq)", "v(vss_die)", "v(vdd_die)", "vi_vssio#branch", "vi_vddio#branch",
              "load1"]
    write_record(path, header, [[n * 1e-9, 0, 0, 0, 0, 3.3, 1e-3, 0, 0] for n in range(5)])
    data = model.read_record(str(path), model.SINGLE_COLUMNS)
    assert data["i(vi_vssio)"][0] == pytest.approx(1e-3)


def test_pad_that_never_switches_fails(known_driver):
    bonded = model_single_record(known_driver, 10e-9)
    stuck = dict(bonded, **{"i(vi_vssio)": np.zeros_like(bonded["time"]),
                            "v(vss_die)": np.zeros_like(bonded["time"])})
    with pytest.raises(MeasureError):
        model.single_pad(stuck, stuck, VDD, 1.8)


def test_pair_without_edges_fails():
    t = np.arange(0, 100) * NS
    flat = {"time": t, "v(d0)": np.zeros_like(t), "v(d1)": np.zeros_like(t),
            "v(load0)": np.zeros_like(t), "v(load1)": np.zeros_like(t), "v(vss_die)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        model.pair_prediction(model.Driver(DOWN, UP), flat, VDD, 1.8)


def test_no_transistor_bounce_fails():
    with pytest.raises(MeasureError):
        model.error_pct(0.2, 0.0)


def test_error_pct_sign():
    assert model.error_pct(0.23, 0.20) == pytest.approx(15.0)
    assert model.error_pct(0.17, 0.20) == pytest.approx(-15.0)


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\nXU a b missing_subcircuit\n.tran 1n 10n\n.end\n")
    with pytest.raises(model_bench.RunError):
        model_bench.simulate(str(tmp_path), "broken", str(deck))


def test_missing_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCCD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0


# TWO-PAD COMPARISON

def test_together_finds_both_falling_in_any_order():
    edges = [(100.2 * NS, 1, 0), (100.0 * NS, 0, 0), (120.0 * NS, 0, 1), (120.1 * NS, 1, 0),
             (140.0 * NS, 0, 1), (140.0 * NS, 1, 1)]
    assert model.together(sorted(edges), 0) == [pytest.approx(100.0 * NS)]
    assert model.together(sorted(edges), 1) == [pytest.approx(140.0 * NS)]


def pair_record(ground):
    t = np.arange(0, 60 * NS, 10e-12)
    d = np.where((t > 10 * NS) & (t < 30 * NS), 1.8, 0.0)
    return {"time": t, "v(d0)": d, "v(d1)": d, "v(load0)": np.zeros_like(t), "v(load1)": np.zeros_like(t),
            "v(vss_die)": ground(t)}


@pytest.mark.parametrize("order", [+1, -1])
def test_bounce_comparison_known_answer(order):
    # transistors: +200/-100 mV after the common fall at 30 ns (or -200/+100); the model's
    # ground is 0.9 times that: errors of -10 % on both signs
    def ground(t):
        return order * (0.2 * np.exp(-((t - 33 * NS) / NS) ** 2) - 0.1 * np.exp(-((t - 38 * NS) / NS) ** 2))
    pair = pair_record(ground)
    predicted = model.Record(pair["time"], None, None, None, 0.9 * ground(pair["time"]), None)
    compared = model.bounce_comparison(predicted, pair, 1.8)
    assert len(compared) == 1
    time, mo_pos, mo_neg, tr_pos, tr_neg = compared[0]
    assert time == pytest.approx(30 * NS, abs=0.02 * NS)
    assert (tr_pos, tr_neg) == pytest.approx((0.2, 0.1) if order > 0 else (0.1, 0.2), rel=0.01)
    assert model.error_pct(mo_pos, tr_pos) == pytest.approx(-10.0, abs=0.2)
    assert model.error_pct(mo_neg, tr_neg) == pytest.approx(-10.0, abs=0.2)


# LANDING ON THE SINGLE PAD'S V/I (R31)

def released_pair(stack, steps=4000):
    """Both pads released together at the stack's peak, 1 V above the line; the ground bounce."""
    loop = model.Loop([model.Driver(stack, UP)] * 2, VDD, levels=[0, 0])
    ground = []
    for n in range(steps):
        loop.step(n * STEP, STEP)
        ground.append(loop.g)
    return np.array(ground)


def test_landing_known_answer_27ma_into_24_5_ohm():
    # both pads released at 27 mA on the line (no dI/dt yet): each sees 10 nH of its own and
    # 2 x 10 nH of the shared bond, 30 nH with 50 pF. At damping 0.5 the current
    # I0 e^(-at) (cos wt + a/w sin wt) descends fastest at wt = atan(w/a) = 60 degrees, at
    # I0 w0 e^(-a t) = 27 mA x 0.8165 /ns x 0.546 = 12.0 mA/ns, and the shared bond carries
    # twice that: 241 mV.
    peak, r_on = 27 * MA, 24.5
    stack = model.Stack(slope=10 * MA / NS, peak=peak, degeneration=0.0, r_on=r_on)
    loop = model.Loop([model.Driver(stack, UP)] * 2, VDD, levels=[0, 0])
    loop.v = [r_on * peak] * 2
    loop.i = [peak] * 2
    current = []
    for n in range(3000):
        loop.step(n * STEP, STEP)
        current.append(loop.i[0])
    descent = -np.min(np.diff([peak] + current)) / STEP
    inductance = model.L_PAD + 2 * model.L_GROUND
    w0 = 1 / math.sqrt(inductance * model.C_LOAD)
    alpha = r_on / (2 * inductance)
    wd = math.sqrt(w0 ** 2 - alpha ** 2)
    expected = peak * w0 * math.exp(-alpha * math.atan(wd / alpha) / wd)
    assert expected / (MA / NS) == pytest.approx(12.0, abs=0.05)
    assert descent / (MA / NS) == pytest.approx(12.0, rel=0.01)
    # the same figure as the switching bench reads it
    _, _, slope = measure.smoothed(np.arange(len(current)) * STEP, np.array(current))
    assert -slope.min() / (MA / NS) == pytest.approx(12.0, rel=0.01)


TWO_STAGE = replace(DOWN, peak=27 * MA, degeneration=0.03, delay=2.5 * NS, r_on=12.0, landing=(30.0,))


@pytest.fixture(scope="module")
def two_stage_fit():
    # transistors whose stack stays at 30 ohm through the landing and reaches 12 ohm only once
    # the current has reversed
    known = model.Driver(down=TWO_STAGE, up=replace(UP, delay=1.5 * NS))
    figures = model.single_pad(model_single_record(known, 10e-9), model_single_record(known, 0.1e-9), VDD, 1.8)
    return known, figures, model.fit_driver(figures, VDD)


def test_two_stage_landing_read_from_the_single_pad(two_stage_fit):
    _, figures, fitted = two_stage_fit
    # the smoothing window blurs the peak's own samples toward the ramp's higher V/I
    assert np.allclose(fitted.down.landing[4:], 30.0, rtol=0.01)
    assert np.all(np.array(fitted.down.landing[:4]) < 1.1 * 30.0)
    assert fitted.down.r_on == pytest.approx(12.0, rel=0.03)
    # the landing is read until the current falls to a tenth of its peak, well before the ring
    assert 0.5 * NS < len(fitted.down.landing) * model.LANDING_STEP < 5 * NS


def both_falling_landing(stack):
    record = both_falling(model.Driver(stack, UP), stop=20 * NS)
    return -record.ground.min(), record.ground.max()


def test_two_stage_landing_follows_the_higher_resistance(two_stage_fit):
    known, _, fitted = two_stage_fit
    truth, truth_ramp = both_falling_landing(replace(known.down, delay=0.0))
    predicted, predicted_ramp = both_falling_landing(replace(fitted.down, delay=0.0))
    final_only, _ = both_falling_landing(replace(known.down, delay=0.0, landing=()))
    # the landing follows 30 ohm: the final 12 ohm alone would land far deeper
    assert predicted == pytest.approx(truth, rel=0.03)
    assert final_only > 1.3 * truth
    assert predicted_ramp == pytest.approx(truth_ramp, rel=0.03)


def test_two_stage_landing_closed_form():
    # from its release the pair rings as the series RLC of 30 ohm, not of the final 12 ohm,
    # until the current reverses; the landing's peak comes before that
    stack = replace(TWO_STAGE, degeneration=0.0, delay=0.0)
    loop, v1, i1, t1 = pair_at_release(model.Driver(stack, UP))
    ground = ground_after(loop, t1)
    t = (np.arange(RING_STEPS) + 1) * STEP
    expected = {r: -np.min(2 * model.L_GROUND * ring_slope(v1, i1, r, t)) for r in (30.0, 12.0)}
    assert -np.min(ground) == pytest.approx(expected[30.0], rel=0.03)
    assert expected[12.0] > 1.3 * expected[30.0]


def test_resistance_through_the_landing():
    stack = replace(DOWN, r_on=12.0, landing=(60.0, 40.0, 20.0))
    assert model.resistance(stack, 0.0, False) == pytest.approx(60.0)
    assert model.resistance(stack, 0.5 * model.LANDING_STEP, False) == pytest.approx(50.0)
    assert model.resistance(stack, 10 * NS, False) == pytest.approx(20.0)
    assert model.resistance(stack, 0.5 * model.LANDING_STEP, True) == pytest.approx(12.0)
    assert model.resistance(DOWN, 1 * NS, False) == pytest.approx(DOWN.r_on)


def landing_record(ring):
    """Stack voltage and current of a landing from 27 mA at 1 ns: 40 ohm, 12 ohm once reversed."""
    t = np.arange(0, 30 * NS, 0.01 * NS)
    current = np.where(t < 1 * NS, 27 * MA * t / NS, 27 * MA * np.exp(-(t - NS) / (4 * NS)) * np.cos(ring * (t - NS)))
    across = np.where(current >= 0, 40.0, 12.0) * current
    return t, across, current


def test_landing_resistance_known_answer():
    landing, final = model.landing_resistance(*landing_record(0.5 / NS), 0.0, 30 * NS)
    # the smoothing window blurs the first and last samples a little
    assert np.allclose(landing[3:-3], 40.0, rtol=0.01)
    assert final == pytest.approx(12.0, rel=0.01)


def test_landing_without_reversal_keeps_its_last_resistance():
    landing, final = model.landing_resistance(*landing_record(0.0), 0.0, 30 * NS)
    assert final == pytest.approx(landing[-1])
    assert final == pytest.approx(40.0, rel=0.01)


def test_slow_landing_read_to_the_window_end():
    # an overdamped landing still above a tenth of its peak at stop: V/I up to stop
    t, across, current = landing_record(0.0)
    landing, final = model.landing_resistance(t, across, current, 0.0, 8 * NS)
    assert len(landing) * model.LANDING_STEP == pytest.approx(7 * NS, abs=0.3 * NS)
    assert final == pytest.approx(40.0, rel=0.01)


def test_landing_that_never_falls_fails():
    t = np.arange(0, 30 * NS, 0.01 * NS)
    current = np.clip(t / (5 * NS), 0, 1) * 27 * MA
    with pytest.raises(MeasureError):
        model.landing_resistance(t, 40.0 * current, current, 0.0, 30 * NS)
    with pytest.raises(MeasureError):
        model.landing_resistance(t, np.zeros_like(t), np.zeros_like(t), 0.0, 30 * NS)


# RAMP READ FROM THE BARE RUN: a kick, then a slower body, then a plateau

KICK, BODY = 20 * MA / NS, 5 * MA / NS


def kicked_current(t, start=2 * NS):
    """0 until start, 20 mA/ns for 0.2 ns (4 mA), 5 mA/ns to 24 mA, then flat."""
    elapsed = np.clip(t - start, 0.0, None)
    kick = np.minimum(elapsed, 0.2 * NS) * KICK
    body = np.clip(elapsed - 0.2 * NS, 0.0, 4 * NS) * BODY
    return kick + body


def test_ramp_shape_known_answer():
    t = np.arange(0, 20 * NS, 10e-12)
    shape = np.array(model.ramp_shape(t, kicked_current(t), 0.0, 20 * NS))
    assert shape[0] == 0.0 and shape[-1] == 1.0
    assert np.all((shape >= 0) & (shape <= 1))
    slope = np.diff(shape) / model.SHAPE_STEP * 24 * MA
    # starts half the smoothing window before the current and is full half a window after it,
    # the body at 5 mA/ns, the kick steeper
    full = np.nonzero(shape >= 0.999)[0][0] * model.SHAPE_STEP
    assert full == pytest.approx(4.2 * NS + model.measure.SLOPE_WINDOW, abs=0.05 * NS)
    rise = slope[:int(round(full / model.SHAPE_STEP))]
    assert np.median(rise[len(rise) // 4:3 * len(rise) // 4]) == pytest.approx(BODY, rel=0.02)
    assert slope.max() > 2.5 * BODY


def test_ramp_shape_of_a_stack_that_never_conducts_fails():
    t = np.arange(0, 20 * NS, 10e-12)
    with pytest.raises(MeasureError):
        model.ramp_shape(t, -kicked_current(t), 0.0, 20 * NS)
    with pytest.raises(MeasureError):
        model.ramp_shape(t, kicked_current(t, start=-1 * NS), 0.0, 20 * NS)


def test_two_pad_bounce_follows_the_shape_not_the_slope():
    # the shape's body is 5 mA/ns; the stack's slope (20 mA/ns, the kick's) is not used. Two pads
    # into 10 nH: 100 mV on the body, 400 mV for a 0.2 ns kick if it were undamped (smoothed here)
    t = np.arange(0, 20 * NS, 10e-12)
    shape = model.ramp_shape(t, kicked_current(t), 0.0, 20 * NS)
    stack = replace(DOWN, slope=KICK, peak=24 * MA, r_on=0.01, shape=shape)
    record = both_falling(model.Driver(down=stack, up=UP), stop=5 * NS)
    body = (record.time > 1.5 * NS) & (record.time < 3.5 * NS)
    assert np.median(record.ground[body]) == pytest.approx(2 * model.L_GROUND * BODY, rel=0.03)
    assert record.currents[0, -1] == pytest.approx(24 * MA, rel=0.01)


def test_shape_slope_known_answer():
    # 0 to 1 in 0.5 ns, of 20 mA: 40 mA/ns; without a shape, the stack's slope
    stack = replace(DOWN, peak=20 * MA, shape=tuple(np.linspace(0, 1, 26)))
    assert model.shape_slope(stack) == pytest.approx(40 * MA / NS, rel=1e-6)
    assert model.shape_slope(DOWN) == DOWN.slope


# THE BONDED RAMP, READ AS THE MODEL'S RAMP IS

def raised_cosine(t, slope, peak, start=2 * NS):
    duration = math.pi * peak / (2 * slope)
    elapsed = np.clip(t - start, 0.0, duration)
    return peak * (1 - np.cos(math.pi * elapsed / duration)) / 2


def test_ramp_slope_known_answer():
    # a raised cosine of 11 mA/ns to 26 mA, on the solver's uneven steps
    t = np.cumsum(np.tile([4e-12, 11e-12, 7e-12], 1000))
    current = raised_cosine(t, 11 * MA / NS, 26 * MA)
    assert model.ramp_slope(t, current, 0.0, t[-1]) == pytest.approx(11 * MA / NS, rel=0.01)


def test_ramp_slope_reads_the_ramp_under_the_die_ring():
    # a 3 GHz ring of 0.05 mA on the ramp: 0.94 mA/ns at its instant peak, and the smoothing window
    # of 0.2 ns passes half of it; the instant reading takes it all
    t = np.arange(0, 12 * NS, 5e-12)
    ring = 0.05 * MA * np.sin(2 * math.pi * 3e9 * t) * ((t > 2 * NS) & (t < 6 * NS))
    current = raised_cosine(t, 11 * MA / NS, 26 * MA) + ring
    read = model.ramp_slope(t, current, 0.0, t[-1])
    instant = model.slope(t, current, t > 0)
    assert read == pytest.approx(11 * MA / NS, rel=0.05)
    assert instant > 1.07 * 11 * MA / NS


@pytest.mark.parametrize("first, second", [(12, 6), (6, 12)])
def test_ramp_slope_takes_the_steeper_part_in_either_order(first, second):
    t = np.arange(0, 12 * NS, 10e-12)
    elapsed = np.clip(t - 2 * NS, 0.0, None)
    current = (np.minimum(elapsed, 1 * NS) * first + np.clip(elapsed - 1 * NS, 0.0, 1 * NS) * second) * MA / NS
    assert model.ramp_slope(t, current, 0.0, t[-1]) == pytest.approx(12 * MA / NS, rel=0.02)


def test_ramp_slope_of_a_stack_that_never_conducts_fails():
    t = np.arange(0, 12 * NS, 10e-12)
    with pytest.raises(MeasureError):
        model.ramp_slope(t, np.zeros_like(t), 0.0, t[-1])
    with pytest.raises(MeasureError):
        model.ramp_slope(t, raised_cosine(t, 11 * MA / NS, 26 * MA), 20 * NS, 30 * NS)


def test_fit_degeneration_under_the_die_ring():
    # the bonded run's die rings against its bond: a 3 GHz ring of 0.05 mA on the pull-down's
    # current through its ramp, and L di/dt of it on the die ground (+8 % on the excursion's
    # peak); read as the model's ramp, the fit keeps the known 100 mS (a quarter off the slope)
    known = model.Driver(down=replace(DOWN, degeneration=0.1, delay=2.5 * NS), up=replace(UP, delay=1.5 * NS))
    bonded = model_single_record(known, 10e-9)
    bare = model_single_record(known, 0.1e-9)
    t = bonded["time"]
    on = (t > 42 * NS) & (t < 47 * NS)
    ring = 0.05 * MA * np.sin(2 * math.pi * 3e9 * t) * on
    ringing = dict(bonded, **{"i(vi_vssio)": bonded["i(vi_vssio)"] + ring,
                              "v(vss_die)": bonded["v(vss_die)"] + 10e-9 * np.gradient(ring, t)})
    figures = model.single_pad(ringing, bare, VDD, 1.8)
    assert figures["down"]["slope_bonded"] > 1.05 * model.ramp_slope(t, ringing["i(vi_vssio)"], 40 * NS, 60 * NS)
    assert model.fit_driver(figures, VDD).down.degeneration == pytest.approx(0.1, rel=0.2)


# BOTH PADS MAKING ONE EDGE: THE BIAS LINES CARRY BOTH KICKS

@pytest.mark.parametrize("edges, expected", [
    ([(10.0 * NS, 0, 0), (10.5 * NS, 1, 0), (30.0 * NS, 0, 1)], [True, True, False]),
    ([(30.0 * NS, 0, 1), (10.5 * NS, 1, 0), (10.0 * NS, 0, 0)], [False, True, True]),
    ([(10.0 * NS, 0, 0), (10.0 * NS, 1, 1)], [False, False]),
    ([(10.0 * NS, 0, 0), (11.5 * NS, 1, 0)], [False, False]),
    ([(10.0 * NS, 0, 0), (10.2 * NS, 0, 1)], [False, False]),
])
def test_made_together(edges, expected):
    # the same edge of another pad within TOGETHER_SPAN, in any order; not the opposite edge,
    # not one beyond the span, not the pad's own
    assert [model.made_together(edges, n) for n in range(len(edges))] == expected


FAST = replace(DOWN, slope=2 * DOWN.slope, r_on=0.01)


def test_pads_making_one_edge_take_their_together_stacks():
    # together: each pad ramps at 22 mA/ns, 440 mV on the shared bond; 5 ns apart (after the first
    # ramp of 3.7 ns), each alone at 11 mA/ns, 110 mV
    driver = model.Driver(down=replace(DOWN, r_on=0.01), up=UP, down_together=FAST)
    record = both_falling(driver, stop=4 * NS)
    assert record.ground.max() == pytest.approx(0.440, rel=0.01)
    apart = model.simulate([driver, driver], [(0.0, 0, 0), (5 * NS, 1, 0)], VDD, 10 * NS, STEP, levels=[1, 1])
    assert apart.ground.max() == pytest.approx(0.110, rel=0.02)
    # a driver without together stacks ramps as alone
    assert both_falling(model.Driver(replace(DOWN, r_on=0.01), UP), stop=4 * NS).ground.max() == \
        pytest.approx(0.220, rel=0.01)


@pytest.fixture(scope="module")
def together_fit(known_driver):
    # transistors whose stacks ramp faster and start earlier when the second pad makes the edge
    known = model.Driver(down=known_driver.down, up=known_driver.up,
                         down_together=replace(known_driver.down, slope=14 * MA / NS, peak=27 * MA, delay=2.2 * NS),
                         up_together=replace(known_driver.up, slope=10 * MA / NS, peak=24 * MA, delay=1.3 * NS))
    alone = model.Driver(down=known.down, up=known.up)
    both = model.Driver(down=known.down_together, up=known.up_together)
    figures = model.single_pad(model_single_record(alone, 10e-9), model_single_record(alone, model.L_BARE), VDD, 1.8)
    found = model.together_pad(model_single_record(both, model.L_BARE, second_switches=True), VDD, 1.8)
    return known, found, model.fit_driver(figures, VDD, found)


def test_together_run_known_answer(together_fit):
    known, found, fitted = together_fit
    for kind in ("down", "up"):
        truth = known.stack(1 if kind == "up" else 0, together=True)
        assert found[kind]["peak"] == pytest.approx(truth.peak, rel=0.01)
        assert found[kind]["ramp"] == pytest.approx(truth.slope, rel=0.02)
        stack = fitted.stack(1 if kind == "up" else 0, together=True)
        assert stack.peak == pytest.approx(truth.peak, rel=0.01)
        assert model.shape_slope(stack) == pytest.approx(truth.slope, rel=0.02)
        # the degeneration and the landing are the alone stack's
        assert stack.degeneration == getattr(fitted, kind).degeneration
        # on the bare bonds the fitted edge reaches mid-swing when the known one does, less the
        # 0.05 ns that the record's data takes to VCCD/2
        crossings = []
        for each in (truth, stack):
            t, load, _ = model.single_edge(each, kind, VDD, l_stack=model.L_BARE)
            crossings.append(model.measure.crossings(t, load, VDD / 2, +1 if kind == "up" else -1)[0])
        assert crossings[1] - crossings[0] == pytest.approx(-0.05 * NS, abs=0.01 * NS)
    # not swapped: the pull-down's together ramp is the steeper one, and the alone stacks stay
    assert found["down"]["ramp"] > found["up"]["ramp"]
    assert fitted.down.peak == pytest.approx(known.down.peak, rel=0.01)


def test_together_run_with_a_still_second_pad_fails(known_driver):
    with pytest.raises(MeasureError):
        model.together_pad(model_single_record(known_driver, model.L_BARE), VDD, 1.8)


def test_single_run_with_a_switching_second_pad_fails(known_driver):
    moving = model_single_record(known_driver, model.L_BARE, second_switches=True)
    with pytest.raises(MeasureError):
        model.single_pad(model_single_record(known_driver, 10e-9), moving, VDD, 1.8)
