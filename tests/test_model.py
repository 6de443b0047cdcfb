import math
from dataclasses import replace

import numpy as np
import pytest

from leoquietpad import model, model_bench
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


def test_landing_follows_the_ramp():
    # a full fall: the ramp brings the current to its peak, the pad meets the line V = r_on * I,
    # and from the state at release on the loop rings as the series RLC of the closed form
    driver = model.Driver(DOWN, UP)
    loop = model.Loop([driver, driver], VDD, levels=[1, 1])
    loop.start_edge(0, 0, 0.0)
    loop.start_edge(1, 0, 0.0)
    n = 0
    while loop.mode[0] == "ramp":
        loop.step(n * STEP, STEP)
        n += 1
        assert n < 20000, "never released"
    v1, i1, t1 = loop.v[0], loop.i[0], n * STEP
    assert i1 == pytest.approx(DOWN.peak, rel=0.02)
    ground = []
    for m in range(3000):
        loop.step(t1 + m * STEP, STEP)
        ground.append(loop.g)
    inductance = model.L_PAD + 2 * model.L_GROUND
    alpha = DOWN.r_on / (2 * inductance)
    omega = math.sqrt(1 / (inductance * model.C_LOAD) - alpha ** 2)
    t = (np.arange(3000) + 1) * STEP
    # i(t) from i1 and v1: L di/dt(0) = v1 - r_on i1 (the shared bond's share included in L)
    slope0 = (v1 - DOWN.r_on * i1) / inductance
    slope = np.exp(-alpha * t) * (slope0 * np.cos(omega * t)
                                  - (alpha * slope0 + (alpha ** 2 + omega ** 2) * i1) / omega * np.sin(omega * t))
    expected = 2 * model.L_GROUND * slope
    later = t > 0.1 * NS
    assert np.min(np.array(ground)[later]) == pytest.approx(np.min(expected[later]), rel=0.03)


# SINGLE-PAD FIGURES AND THE FIT, ROUND TRIP THROUGH THE MODEL

def model_single_record(driver, l_stack):
    """A single-pad record as the bench writes it, made by the model: rise at 20 ns, fall at 40 ns."""
    edges = [(20 * NS, 0, 1), (40 * NS, 0, 0)]
    record = model.simulate([driver], edges, VDD, 60 * NS, STEP, l_ground=l_stack, l_supply=l_stack)
    t = record.time
    pulling_down = record.levels[0] == 0
    d = np.interp(t, [0, 20 * NS, 20.1 * NS, 40 * NS, 40.1 * NS, 60 * NS], [0, 0, 1.8, 1.8, 0, 0])
    return {"time": t, "v(d)": d, "v(load)": record.loads[0],
            "v(vss_die)": record.ground, "v(vdd_die)": VDD - record.supply,
            "i(vi_vssio)": np.where(pulling_down, record.currents[0], 0.0),
            "i(vi_vddio)": np.where(pulling_down, 0.0, -record.currents[0])}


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
        assert found.delay == pytest.approx(known.delay, abs=0.05 * NS)
    assert fitted.down.degeneration == pytest.approx(0.03, rel=0.25)
    assert fitted.up.degeneration < 0.003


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


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "pair.txt"
    rows = [[n, 0, 0, 0, 0, 0] for n in range(5)]
    rows[2][3] = "nan?"
    write_record(path, ["time"] + model.PAIR_COLUMNS, rows)
    with pytest.raises(MeasureError):
        model.read_record(str(path), model.PAIR_COLUMNS)


def test_branch_names_accepted(tmp_path):
    path = tmp_path / "single.txt"
    header = ["time", "v(d)", "v(load)", "v(vss_die)", "v(vdd_die)", "vi_vssio#branch", "vi_vddio#branch"]
    write_record(path, header, [[n * 1e-9, 0, 0, 0, 3.3, 1e-3, 0] for n in range(5)])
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
