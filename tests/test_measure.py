import numpy as np
import pytest

from leoquietpad import measure
from leoquietpad.measure import MeasureError

NS = 1e-9
STEP = 0.01 * NS


def ramp_record(points, stop):
    """Piecewise-linear record from (time, value) corners."""
    t = np.arange(0, stop, STEP)
    times, values = zip(*points)
    return t, np.interp(t, times, values)


# EDGES

def test_edge_times_known_answer():
    # 3.3 V fall over 10 ns (20-80 %: 6 ns), then a rise over 5 ns (3 ns)
    t, v = ramp_record([(0, 3.3), (10 * NS, 3.3), (20 * NS, 0), (40 * NS, 0), (45 * NS, 3.3)], 60 * NS)
    found = measure.edges(t, v, 0.0, 3.3)
    assert [edge["kind"] for edge in found] == ["fall", "rise"]
    assert found[0]["duration"] == pytest.approx(6 * NS, rel=0.01)
    assert found[1]["duration"] == pytest.approx(3 * NS, rel=0.01)
    assert found[0]["t50"] == pytest.approx(15 * NS, rel=0.01)
    assert found[1]["t50"] == pytest.approx(42.5 * NS, rel=0.01)


def test_edge_levels_scale_with_supply():
    # a 3.6 V swing measured as if 3.3 V would give another duration
    t, v = ramp_record([(0, 0), (10 * NS, 0), (20 * NS, 3.6)], 30 * NS)
    assert measure.edges(t, v, 0.0, 3.6)[0]["duration"] == pytest.approx(6 * NS, rel=0.01)


def test_edge_levels_out_of_order_fail():
    t, v = ramp_record([(0, 0), (10 * NS, 3.3)], 20 * NS)
    with pytest.raises(MeasureError):
        measure.edges(t, v, 3.3, 0.0)


def test_ringing_edge_uses_last_start_crossing():
    # a fall that bounces back above 80 % once: the edge starts at its last crossing
    t, v = ramp_record([(0, 3.3), (10 * NS, 3.3), (11 * NS, 2.4), (12 * NS, 3.0),
                        (13 * NS, 2.64), (23 * NS, 0.0)], 40 * NS)
    found = measure.edges(t, v, 0.0, 3.3)
    assert len(found) == 1
    # 80 % (2.64 V) last crossed at 13 ns, 20 % (0.66 V) at 20.5 ns
    assert found[0]["duration"] == pytest.approx(7.5 * NS, rel=0.01)


# BOUNCE

@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_bounce_both_signs_both_orders(first, second):
    t, v = ramp_record([(0, 0), (5 * NS, first), (10 * NS, 0), (15 * NS, second), (20 * NS, 0)], 25 * NS)
    board = np.zeros_like(t)
    positive, negative, peak = measure.bounce(t, v, board)
    assert positive == pytest.approx(0.3, rel=0.01)
    assert negative == pytest.approx(0.1, rel=0.01)
    assert peak == pytest.approx(0.3, rel=0.01)


def test_bounce_negative_larger():
    t, v = ramp_record([(0, 0), (5 * NS, 0.2), (10 * NS, 0), (15 * NS, -0.4), (20 * NS, 0)], 25 * NS)
    positive, negative, peak = measure.bounce(t, v + 0.05, np.full_like(t, 0.05))
    assert (positive, negative, peak) == pytest.approx((0.2, 0.4, 0.4), rel=0.01)


# OVERLAP CHARGE

def pulse(t, start, stop, value):
    return np.where((t >= start) & (t <= stop), value, 0.0)


def test_crowbar_known_charge():
    # 1 mA through both stacks for 2 ns: 2 pC
    t = np.arange(0, 20 * NS, STEP)
    current = pulse(t, 5 * NS, 7 * NS, 1e-3)
    window = (t >= 4 * NS) & (t <= 8 * NS)
    charges = measure.crowbar_charges(t, current, current, window, [0, 10 * NS, t[-1]])
    assert charges[0] == pytest.approx(2e-12, rel=0.02)
    assert charges[1] == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("up, down", [(5e-3, 1e-3), (1e-3, 5e-3)])
def test_crowbar_takes_smaller_current_both_orders(up, down):
    t = np.arange(0, 10 * NS, STEP)
    window = np.ones_like(t, dtype=bool)
    i_up = pulse(t, 2 * NS, 4 * NS, up)
    i_down = pulse(t, 2 * NS, 4 * NS, down)
    charges = measure.crowbar_charges(t, i_up, i_down, window, [0, t[-1]])
    assert charges[0] == pytest.approx(2e-12, rel=0.02)


def test_crowbar_other_pad_current_reads_zero():
    # pads switching in opposite directions: pad 1's load current flows in its own
    # pins; pad 0's pins see only junction current, so pad 0 reads about zero
    t = np.arange(0, 20 * NS, STEP)
    i_vddio0 = np.full_like(t, 1e-9)
    i_vssio0 = pulse(t, 5 * NS, 10 * NS, 30e-3)      # pad 0 pulls its load down
    i_vddio1 = pulse(t, 5 * NS, 10 * NS, 30e-3)      # pad 1 pulls its load up
    window0 = np.ones_like(t, dtype=bool)
    charge0 = measure.crowbar_charges(t, i_vddio0, i_vssio0, window0, [0, t[-1]])[0]
    assert charge0 < 1e-16
    shared = i_vddio0 + i_vddio1
    wrong = measure.crowbar_charges(t, shared, i_vssio0, window0, [0, t[-1]])[0]
    assert wrong > 100e-12


def test_crowbar_outside_window_is_not_counted():
    t = np.arange(0, 10 * NS, STEP)
    current = pulse(t, 2 * NS, 4 * NS, 5e-3)
    window = np.zeros_like(t, dtype=bool)
    assert measure.crowbar_charges(t, current, current, window, [0, t[-1]])[0] == 0.0


def test_conduction_window_from_gates():
    vddio = np.array([3.3, 3.3, 3.3, 3.3])
    pg = np.array([3.3, 2.8, 1.0, 3.3])
    pgl = np.array([3.3, 3.3, 3.3, 3.3])
    ng = np.array([0.0, 1.0, 1.0, 1.0])
    ngm = np.array([0.0, 0.0, 0.0, 0.0])
    window = measure.conduction_window(vddio, pg, pgl, np.zeros(4), ng, ngm)
    assert list(window) == [False, True, True, False]


def test_crowbar_empty_interval_fails():
    t = np.arange(0, 10 * NS, STEP)
    current = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.crowbar_charges(t, current, current, current > 0, [20 * NS, 30 * NS])


# EDGE STARTS

@pytest.mark.parametrize("glitch", [0.4, 3.0])
def test_rising_starts_skips_glitches(glitch):
    # a 1 ns bump at 10 ns, then a real edge from 50 ns: the bump counts only if it reaches 1.65 V
    t = np.arange(0, 100 * NS, STEP)
    v = glitch * np.exp(-((t - 10 * NS) / (1 * NS)) ** 2) + 3.3 * np.clip((t - 50 * NS) / (2 * NS), 0, 1)
    found = measure.rising_starts(t, v, 0.33, 1.65)
    start = 50 * NS + 0.1 * 2 * NS
    if glitch < 1.65:
        assert list(found) == [pytest.approx(start, abs=2 * STEP)]
    else:
        assert len(found) == 2 and found[1] == pytest.approx(start, abs=2 * STEP)


def test_rising_starts_levels_out_of_order_fail():
    t = np.arange(0, 10 * NS, STEP)
    with pytest.raises(MeasureError):
        measure.rising_starts(t, np.zeros_like(t), 1.65, 0.33)


# SETTLING

def test_settle_exponential_known_answer():
    # 1 V step decaying with 2 ns: within 0.1 V after 2 ns x ln(10)
    t = np.arange(0, 40 * NS, STEP)
    v = np.where(t < 10 * NS, 1.0, np.exp(-(t - 10 * NS) / (2 * NS)))
    assert measure.settle_to(t, v, 10 * NS, 0.0, 0.1, 1 * NS) == pytest.approx(2 * NS * np.log(10), rel=0.02)


def test_settle_ringing_counts_last_excursion():
    t = np.arange(0, 60 * NS, STEP)
    v = 0.5 * np.exp(-t / (5 * NS)) * np.cos(2 * np.pi * t / (4 * NS))
    settle = measure.settle_to(t, v, 0.0, 0.0, 0.1, 1 * NS)
    assert 5 * NS * np.log(5) - 2 * NS < settle <= 5 * NS * np.log(5)


def test_settle_late_step_fails():
    # inside the band only for the last 1 ns, less than the 2 ns it must hold
    t = np.arange(0, 50 * NS, STEP)
    v = np.where(t < 49 * NS, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_to(t, v, 0.0, 0.0, 0.1, 2 * NS)


def test_settle_stops_before_the_next_edge():
    # settled at 5 ns, then a new step at 30 ns: judged only up to stop
    t = np.arange(0, 50 * NS, STEP)
    v = np.where(t < 5 * NS, 1.0, np.where(t < 30 * NS, 0.0, 1.0))
    assert measure.settle_to(t, v, 0.0, 0.0, 0.1, 1 * NS, stop=29 * NS) == pytest.approx(5 * NS, abs=STEP)
    with pytest.raises(MeasureError):
        measure.settle_to(t, v, 0.0, 0.0, 0.1, 1 * NS)


def test_settle_not_settled_fails():
    t = np.arange(0, 10 * NS, STEP)
    v = np.sin(2 * np.pi * t / (2 * NS))
    with pytest.raises(MeasureError):
        measure.settle_to(t, v, 0.0, 0.0, 0.1, 1 * NS)


# BIT ERRORS

BITS = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0]
PERIOD = 20 * NS
PREAMBLE = 4


def load_record(bits, delay_rise, delay_fall, edge=4 * NS, t_first=10 * NS):
    """A load following the bits with their own rise and fall delays."""
    t = np.arange(0, t_first + (len(bits) + 2) * PERIOD, 0.05 * NS)
    v = np.zeros_like(t)
    level = bits[0] * 3.3
    v[:] = level
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        delay = delay_rise if bits[k] else delay_fall
        start = t_first + k * PERIOD + delay - edge / 2
        target = bits[k] * 3.3
        ramp = np.clip((t - start) / edge, 0, 1)
        v = np.where(t >= start, level + (target - level) * ramp, v)
        level = target
    return t, v


def test_bit_errors_delayed_clean_record():
    # 13 ns of delay: the source's own centre would read many errors
    t, v = load_record(BITS, 13 * NS, 13 * NS)
    errors, latency, skew = measure.bit_errors(t, v, BITS, 10 * NS, PERIOD, 1.65, PREAMBLE)
    assert errors == 0
    assert latency == pytest.approx(13 * NS, rel=0.02)
    assert skew == pytest.approx(0.0, abs=0.05 * NS)
    wrong = np.interp(10 * NS + (np.arange(len(BITS)) + 0.5) * PERIOD, t, v) > 1.65
    assert np.count_nonzero(wrong != np.array(BITS, dtype=bool)) > 3


def test_bit_errors_one_flipped_bit():
    flipped = list(BITS)
    flipped[12] = 1 - flipped[12]
    t, v = load_record(flipped, 8 * NS, 8 * NS)
    assert measure.bit_errors(t, v, BITS, 10 * NS, PERIOD, 1.65, PREAMBLE)[0] == 1


def test_bit_errors_stuck_pad_counts_every_bit():
    t = np.arange(0, 10 * NS + 22 * PERIOD, 0.05 * NS)
    for level in (0.0, 3.3):
        v = np.full_like(t, level)
        assert measure.bit_errors(t, v, BITS, 10 * NS, PERIOD, 1.65, PREAMBLE)[0] == len(BITS)


@pytest.mark.parametrize("rise, fall", [(10 * NS, 12 * NS), (12 * NS, 10 * NS)])
def test_bit_errors_skew_sign(rise, fall):
    t, v = load_record(BITS, rise, fall)
    errors, latency, skew = measure.bit_errors(t, v, BITS, 10 * NS, PERIOD, 1.65, PREAMBLE)
    assert errors == 0
    assert latency == pytest.approx(11 * NS, rel=0.02)
    assert skew == pytest.approx(rise - fall, abs=0.05 * NS)


def test_bit_errors_short_record_fails():
    t, v = load_record(BITS, 8 * NS, 8 * NS)
    with pytest.raises(MeasureError):
        measure.bit_errors(t, v, BITS + BITS, 10 * NS, PERIOD, 1.65, PREAMBLE)


# WAKE

def test_first_good_edge_skips_slow_and_fast_edges():
    found = [{"kind": "rise", "t50": 100 * NS, "duration": 12 * NS},
             {"kind": "fall", "t50": 120 * NS, "duration": 2 * NS},
             {"kind": "rise", "t50": 140 * NS, "duration": 5 * NS},
             {"kind": "fall", "t50": 160 * NS, "duration": 5 * NS}]
    assert measure.first_good_edge(found, 50 * NS, 3 * NS, 7 * NS) == 140 * NS
    assert measure.first_good_edge(found, 150 * NS, 3 * NS, 7 * NS) == 160 * NS
    with pytest.raises(MeasureError):
        measure.first_good_edge(found, 170 * NS, 3 * NS, 7 * NS)


def test_hold_margin_sign():
    assert measure.hold_margin(300 * NS, 250 * NS) == pytest.approx(50 * NS)
    assert measure.hold_margin(250 * NS, 300 * NS) == pytest.approx(-50 * NS)


# INPUT FILES

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "ok.txt", " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    data = measure.read_wrdata(path, ["v(b)"])
    assert list(data["v(b)"]) == [2, 4, 6]
    assert list(data["time"]) == [0, 1e-9, 2e-9]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n",             # column missing
    " time v(b)\n 0 1\n 1e-9 x\n 2e-9 3\n",             # garbled number
    " time v(b)\n 0 1\n 1e-9\n 2e-9 3\n",               # short line
    " time v(b)\n 0 1\n 2e-9 nan\n 3e-9 3\n",           # not finite
    " time v(b)\n 0 1\n 2e-9 2\n 1e-9 3\n",             # time backwards
    " time v(b)\n",                                     # no data
])
def test_read_wrdata_bad_input_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "bad.txt", text), ["v(b)"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(b)"])


# SUPPLY CURRENT

def test_mean_known_answer():
    t = np.arange(0, 100 * NS, STEP)
    y = np.where(t < 50 * NS, 2e-6, 40e-6)
    assert measure.mean(t, y, 10 * NS, 40 * NS) == pytest.approx(2e-6, rel=0.01)
    assert measure.mean(t, y, 60 * NS, 90 * NS) == pytest.approx(40e-6, rel=0.01)
    assert measure.mean(t, y, 25 * NS, 75 * NS) == pytest.approx(21e-6, rel=0.02)


def test_mean_outside_record_fails():
    t = np.arange(0, 100 * NS, STEP)
    with pytest.raises(MeasureError):
        measure.mean(t, np.zeros_like(t), 150 * NS, 200 * NS)
    with pytest.raises(MeasureError):
        measure.mean(t, np.zeros_like(t), 50 * NS, 40 * NS)


# STACK CURRENT SLOPES (R28)

MA = 1e-3


@pytest.mark.parametrize("up, down", [(3 * NS, 1.5 * NS), (1.5 * NS, 3 * NS)])
def test_stack_slopes_triangle(up, down):
    # 30 mA up over one time and down over the other: 10 and 20 mA/ns, in either order
    t, i = ramp_record([(0, 0), (10 * NS, 0), (10 * NS + up, 30 * MA), (10 * NS + up + down, 0)], 30 * NS)
    ramp, landing, peak = measure.stack_slopes(t, i, 5 * NS, 25 * NS)
    assert ramp == pytest.approx(30 * MA / up, rel=0.01)
    assert landing == pytest.approx(30 * MA / down, rel=0.01)
    assert peak == pytest.approx(10 * NS + up, abs=0.1 * NS)


def raised_cosine(t, start, peak, up, down):
    """A current rising as a raised cosine over up from start, and falling back over down."""
    rising = np.clip((t - start) / up, 0, 1)
    falling = np.clip((t - start - up) / down, 0, 1)
    return np.where(t < start + up, peak * (1 - np.cos(np.pi * rising)) / 2, peak * (1 + np.cos(np.pi * falling)) / 2)


def test_stack_slopes_raised_cosine_on_solver_steps():
    # 27 mA over 3.7 ns up (11.5 mA/ns) and 2 ns down (21.2 mA/ns), sampled on uneven steps of
    # 2-40 ps with 0.2 mA of alternating step noise: the 0.2 ns window reads through it
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(2e-12, 40e-12, 3000))
    i = raised_cosine(t, 20 * NS, 27 * MA, 3.7 * NS, 2 * NS) + 0.2 * MA * (-1) ** np.arange(len(t))
    ramp, landing, _ = measure.stack_slopes(t, i, 10 * NS, t[-1])
    assert ramp / (MA / NS) == pytest.approx(np.pi * 27 / (2 * 3.7), rel=0.03)
    assert landing / (MA / NS) == pytest.approx(np.pi * 27 / (2 * 2), rel=0.03)
    # a bare difference of the samples reads the noise instead
    assert np.max(np.diff(i) / np.diff(t)) > 5 * ramp


def test_stack_slopes_on_steps_as_long_as_the_window():
    # the same edge on uneven steps of 50-150 ps, as a 0.1 ns step limit leaves them: a straight
    # line through the area's samples read 22-40 % high here; the samples joined by straight lines
    # keep the slopes within 2 %
    rng = np.random.default_rng(2)
    t = np.cumsum(rng.uniform(50e-12, 150e-12, 400))
    i = raised_cosine(t, 20 * NS, 27 * MA, 3.7 * NS, 2 * NS)
    ramp, landing, _ = measure.stack_slopes(t, i, 10 * NS, t[-1])
    assert ramp / (MA / NS) == pytest.approx(np.pi * 27 / (2 * 3.7), rel=0.02)
    assert landing / (MA / NS) == pytest.approx(np.pi * 27 / (2 * 2), rel=0.02)


def test_stack_slopes_take_only_the_interval():
    # a second, steeper pulse after stop is not this edge's
    t = np.arange(0, 60 * NS, 0.01 * NS)
    i = raised_cosine(t, 10 * NS, 27 * MA, 3.7 * NS, 3.7 * NS) + raised_cosine(t, 40 * NS, 27 * MA, 1 * NS, 1 * NS)
    ramp, landing, _ = measure.stack_slopes(t, i, 5 * NS, 35 * NS)
    assert ramp == pytest.approx(landing, rel=0.01)
    assert ramp / (MA / NS) == pytest.approx(np.pi * 27 / (2 * 3.7), rel=0.01)


def test_stack_slopes_without_current_fail():
    t = np.arange(0, 30 * NS, 0.01 * NS)
    with pytest.raises(MeasureError):
        measure.stack_slopes(t, np.zeros_like(t), 5 * NS, 25 * NS)
    with pytest.raises(MeasureError):
        measure.stack_slopes(t, -raised_cosine(t, 10 * NS, 27 * MA, 3 * NS, 3 * NS), 5 * NS, 25 * NS)


def test_stack_slopes_peak_at_the_window_edge_fails():
    # a current still rising at stop has no landing to judge
    t = np.arange(0, 30 * NS, 0.01 * NS)
    with pytest.raises(MeasureError):
        measure.stack_slopes(t, raised_cosine(t, 10 * NS, 27 * MA, 10 * NS, 3 * NS), 5 * NS, 15 * NS)


def test_stack_slopes_outside_the_record_fail():
    t = np.arange(0, 30 * NS, 0.01 * NS)
    with pytest.raises(MeasureError):
        measure.stack_slopes(t, raised_cosine(t, 10 * NS, 27 * MA, 3 * NS, 3 * NS), 40 * NS, 50 * NS)
    with pytest.raises(MeasureError):
        measure.stack_slopes(t[:10], np.ones(10), 0, 1 * NS)


# LOAD EXTREMES (R21)

def damped_ring(t, start, amplitude, alpha, omega):
    return np.where(t > start, -amplitude * np.exp(-alpha * (t - start)) * np.sin(omega * (t - start)), 0.0)


def test_undershoot_of_a_damped_ring():
    # -a exp(-alpha t) sin(omega t) is lowest where tan(omega t) = omega / alpha
    t = np.arange(0, 40 * NS, 0.005 * NS)
    alpha, omega = 0.4 / NS, 0.7 / NS
    v = damped_ring(t, 10 * NS, 0.5, alpha, omega)
    at = np.arctan(omega / alpha) / omega
    expected = -0.5 * np.exp(-alpha * at) * np.sin(omega * at)
    assert measure.extreme(t, v, 10 * NS, 40 * NS, highest=False) == pytest.approx(expected, abs=1e-4)
    assert measure.extreme(t, 3.3 - v, 10 * NS, 40 * NS, highest=True) == pytest.approx(3.3 - expected, abs=1e-4)


def test_extreme_only_inside_the_interval():
    t = np.arange(0, 40 * NS, 0.005 * NS)
    alpha, omega = 0.4 / NS, 0.7 / NS
    v = damped_ring(t, 10 * NS, 0.2, alpha, omega) + damped_ring(t, 30 * NS, 0.6, alpha, omega)
    at = np.arctan(omega / alpha) / omega
    depth = np.exp(-alpha * at) * np.sin(omega * at)
    assert measure.extreme(t, v, 10 * NS, 29 * NS, highest=False) == pytest.approx(-0.2 * depth, abs=1e-3)
    assert measure.extreme(t, v, 29 * NS, 40 * NS, highest=False) == pytest.approx(-0.6 * depth, abs=1e-3)


def test_extreme_outside_the_record_fails():
    t = np.arange(0, 40 * NS, 0.005 * NS)
    with pytest.raises(MeasureError):
        measure.extreme(t, np.zeros_like(t), 50 * NS, 60 * NS, highest=False)
