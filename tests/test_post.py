import numpy as np
import pytest

from leoquietpad import post, prbs
from leoquietpad.measure import MeasureError

NS = 1e-9
VDD = 3.3
VCCD = 1.8


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def steps(t, times, low, high, edge):
    """A signal toggling at each time, starting low, with linear edges."""
    v = np.full_like(t, low)
    level = low
    for time in times:
        target = high if level == low else low
        ramp = np.clip((t - time) / edge, 0, 1)
        v = np.where(t >= time, level + (target - level) * ramp, v)
        level = target
    return v


# SWITCHING

def switching_record(fall_edge, rise_edge):
    t = np.arange(0, 200 * NS, 0.02 * NS)
    toggles = [40 * NS, 80 * NS]
    d0 = steps(t, toggles, 0.0, VCCD, 0.2 * NS)
    load0 = np.zeros_like(t)
    # rise at 45 ns, fall at 85 ns, each a linear ramp of its own length
    load0 = np.where(t >= 45 * NS, np.clip((t - 45 * NS) / (rise_edge / 0.6) , 0, 1) * VDD, load0)
    fall = VDD * (1 - np.clip((t - 85 * NS) / (fall_edge / 0.6), 0, 1))
    load0 = np.where(t >= 85 * NS, fall, load0)
    high, low = np.full_like(t, VDD), np.zeros_like(t)
    # pull-up gate low while the pad is high; pull-down gates high while it is low
    pg0 = np.where((t > 44 * NS) & (t < 84 * NS), 0.0, VDD)
    ng0 = np.where((t < 44 * NS) | (t > 83 * NS), VDD, 0.0)
    through = np.where((t > 83 * NS) & (t < 84 * NS), 2e-3, 0.0)      # 1 ns of 2 mA: 2 pC
    # pull-down pin currents: pad 0 a triangle of 30 mA, up at 10 mA/ns from 82.8 ns and down at
    # 20 mA/ns; pad 1 a raised cosine of 24 mA over 3 ns from 161 ns and down over 2 ns
    stack0 = np.interp(t, [0, 82.8 * NS, 85.8 * NS, 87.3 * NS, 200 * NS], [0, 0, 30e-3, 0, 0])
    rising = np.clip((t - 161 * NS) / (3 * NS), 0, 1)
    falling = np.clip((t - 164 * NS) / (2 * NS), 0, 1)
    stack1 = 12e-3 * (1 - np.cos(np.pi * rising)) * (t < 164 * NS) + 12e-3 * (1 + np.cos(np.pi * falling)) * (t >= 164 * NS)
    # a ring on each load after its edge: pad 0 overshoots by 0.15 V and undershoots by 0.25 V
    load0 = load0 + 0.15 * np.exp(-((t - 60 * NS) / NS) ** 2) - 0.25 * np.exp(-((t - 100 * NS) / NS) ** 2)
    bump = 0.25 * np.exp(-((t - 87 * NS) / (1 * NS)) ** 2) - 0.1 * np.exp(-((t - 92 * NS) / (1 * NS)) ** 2)
    columns = {
        "time": t, "v(d0)": d0, "v(d1)": steps(t, [120 * NS, 160 * NS], 0.0, VCCD, 0.2 * NS),
        "v(load0)": load0,
        "v(load1)": steps(t, [122 * NS, 162 * NS], 0.0, VDD, 5 * NS / 0.6),
        "v(xdut.xdq0.pg)": pg0, "v(xdut.xdq0.pgl)": pg0, "v(xdut.xdq0.xpd.ng)": ng0,
        "v(xdut.xdq0.xpd.ngm)": ng0,
        "v(xdut.xdq1.pg)": high, "v(xdut.xdq1.pgl)": high, "v(xdut.xdq1.xpd.ng)": low,
        "v(xdut.xdq1.xpd.ngm)": low,
        "vi_vddio0#branch": through, "vi_vssio0#branch": stack0,
        "vi_vddio1#branch": low, "vi_vssio1#branch": stack1,
        "v(vss_die)": bump, "v(vdd_die)": high, "v(vddio_q)": high + 0.02, "v(vssio_q)": low - 0.03,
        # VBN kicked 4 mV against VSSIO_Q; VBP follows VDDIO_Q, so it is not kicked
        "v(xdut.vbn)": np.full_like(t, 1.0) - 0.03 + 0.004 * (t > 86 * NS), "v(xdut.vbp)": np.full_like(t, 2.32),
    }
    return columns


@pytest.mark.parametrize("fall_edge, rise_edge", [(4 * NS, 6 * NS), (6 * NS, 4 * NS)])
def test_switching_figures(tmp_path, capsys, fall_edge, rise_edge):
    write_wrdata(tmp_path / "switching.txt", switching_record(fall_edge, rise_edge))
    post.switching(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    assert found["fall_ns"][0] == pytest.approx(fall_edge / NS, rel=0.02)
    assert found["rise_ns"][0] == pytest.approx(rise_edge / NS, rel=0.02)
    assert len(found["fall_ns"]) == 2 and len(found["rise_ns"]) == 2
    # one mean a run over both pads' falls: pad 0's and pad 1's 5 ns
    assert found["fall_mean_ns"] == [pytest.approx((fall_edge / NS + 5) / 2, rel=0.02)]
    # linear edges reach the 10 % band 40 % of a full swing after their 50 % point
    assert found["settle_ns"][0] == pytest.approx(0.4 * rise_edge / 0.6 / NS, rel=0.02)
    assert found["settle_ns"][1] == pytest.approx(0.4 * fall_edge / 0.6 / NS, rel=0.02)
    assert found["crowbar_pc"][1] == pytest.approx(2.0, rel=0.05)
    assert found["crowbar_pc"][0] == pytest.approx(0.0, abs=1e-6)
    assert found["bounce_mv"] == [pytest.approx(250, rel=0.02)]
    assert found["bounce_pos_mv"] == [pytest.approx(250, rel=0.02)]
    assert found["bounce_neg_mv"] == [pytest.approx(100, rel=0.02)]
    assert found["bounce_fall_mv"] == [pytest.approx(250, rel=0.02)]
    assert found["bounce_rise_mv"] == [pytest.approx(0, abs=1)]
    assert found["quiet_mv"] == [pytest.approx(20, rel=0.02), pytest.approx(30, rel=0.02)]
    assert found["kick_mv"] == [pytest.approx(4, rel=0.02), pytest.approx(0, abs=1e-6)]
    # pad 0's fall, then pad 1's; a factor of 2 or a swapped ramp and landing fails
    assert found["didt_ramp"] == [pytest.approx(10, rel=0.02), pytest.approx(4 * np.pi, rel=0.02)]
    assert found["didt_land"] == [pytest.approx(20, rel=0.02), pytest.approx(6 * np.pi, rel=0.02)]
    assert found["undershoot_v"] == [pytest.approx(-0.25, abs=0.005), pytest.approx(0.0, abs=0.005)]
    assert found["overshoot_v"] == [pytest.approx(VDD + 0.15, abs=0.005), pytest.approx(VDD, abs=0.005)]


@pytest.mark.parametrize("ring", [(-0.25, -0.4), (-0.4, -0.25)])
def test_switching_undershoot_of_each_edge(tmp_path, capsys, ring):
    # each pad's lowest load after its own fall, whichever pad rings deeper
    columns = switching_record(4 * NS, 4 * NS)
    t = columns["time"]
    columns["v(load0)"] = np.where(t > 90 * NS, 0.0, columns["v(load0)"]) + ring[0] * np.exp(-((t - 100 * NS) / NS) ** 2)
    columns["v(load1)"] = columns["v(load1)"] + ring[1] * np.exp(-((t - 180 * NS) / NS) ** 2)
    write_wrdata(tmp_path / "switching.txt", columns)
    post.switching(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    assert found["undershoot_v"] == [pytest.approx(ring[0], abs=0.005), pytest.approx(ring[1], abs=0.005)]
    assert min(found["undershoot_v"]) == pytest.approx(-0.4, abs=0.005)


def test_switching_undershoot_ends_at_the_next_edge(tmp_path, capsys):
    # pad 1's dip before its own rise belongs to no falling edge of pad 1 and pad 0 never sees it
    columns = switching_record(4 * NS, 4 * NS)
    t = columns["time"]
    columns["v(load1)"] = columns["v(load1)"] - 0.3 * np.exp(-((t - 110 * NS) / NS) ** 2)
    write_wrdata(tmp_path / "switching.txt", columns)
    post.switching(str(tmp_path), VDD, VCCD)
    assert figures(capsys)["undershoot_v"] == [pytest.approx(-0.25, abs=0.005), pytest.approx(0.0, abs=0.005)]


def test_switching_dead_stack_fails(tmp_path):
    # a pad that falls with no current at its own VSSIO pin reads the wrong pin: no zero slope
    columns = switching_record(4 * NS, 4 * NS)
    columns["vi_vssio1#branch"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "switching.txt", columns)
    with pytest.raises(MeasureError):
        post.switching(str(tmp_path), VDD, VCCD)


def test_switching_missing_edge_fails(tmp_path):
    columns = switching_record(4 * NS, 4 * NS)
    columns["v(load1)"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "switching.txt", columns)
    with pytest.raises(MeasureError):
        post.switching(str(tmp_path), VDD, VCCD)


@pytest.mark.parametrize("column", ["v(xdut.xdq1.xpd.ngm)", "vi_vssio1#branch", "v(load0)"])
def test_switching_missing_column_fails(tmp_path, column):
    columns = switching_record(4 * NS, 4 * NS)
    del columns[column]
    write_wrdata(tmp_path / "switching.txt", columns)
    with pytest.raises(MeasureError):
        post.switching(str(tmp_path), VDD, VCCD)


def test_switching_garbled_file_fails(tmp_path):
    write_wrdata(tmp_path / "switching.txt", switching_record(4 * NS, 4 * NS))
    lines = (tmp_path / "switching.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 3)
    (tmp_path / "switching.txt").write_text("\n".join(lines[:6000]) + "\n")
    with pytest.raises(MeasureError):
        post.switching(str(tmp_path), VDD, VCCD)


def test_switching_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.switching(str(tmp_path), VDD, VCCD)


# PRBS

def prbs_record(delay, flip=None):
    d0, d1 = prbs.streams()
    t = np.arange(0, (prbs.LEAD_NS + (len(d0) + 1) * prbs.BIT_NS) * NS, 0.1 * NS)
    columns = {"time": t, "v(vss_die)": 0.2 * np.sin(2 * np.pi * t / (7 * NS)) * (t > 500 * NS) * (t < 520 * NS)}
    for n, bits in enumerate((d0, d1)):
        sent = list(bits)
        if flip is not None and n == 1:
            sent[flip] = 1 - sent[flip]
        times = [(prbs.LEAD_NS + k * prbs.BIT_NS) * NS + delay for k in range(1, len(sent)) if sent[k] != sent[k - 1]]
        columns[f"v(load{n})"] = steps(t, times, 0.0, VDD, 4 * NS)
    return columns


def test_prbs_clean_and_flipped(tmp_path, capsys):
    write_wrdata(tmp_path / "prbs.txt", prbs_record(12 * NS))
    post.prbs_bench(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    assert found["bit_errors"] == [0, 0]
    assert found["bounce_mv"] == [pytest.approx(200, rel=0.02)]
    assert found["latency_ns"][0] == pytest.approx(14, rel=0.02)     # 12 ns plus half the 4 ns edge
    write_wrdata(tmp_path / "prbs.txt", prbs_record(12 * NS, flip=40))
    post.prbs_bench(str(tmp_path), VDD, VCCD)
    assert figures(capsys)["bit_errors"] == [0, 1]


# SUPPLY

def test_supply_figures(tmp_path, capsys):
    t = np.arange(0, 2000 * NS, 0.5 * NS)
    current = np.where(t < 400 * NS, 0.2e-6, np.where(t < 1200 * NS, 40e-6, 55e-6))
    columns = {"time": t, "i(vboard)": -current,
               "v(pd)": VCCD * (t < 400 * NS), "v(d0)": VCCD * (t > 1200 * NS), "v(load0)": np.zeros_like(t)}
    write_wrdata(tmp_path / "supply.txt", columns)
    post.supply(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    assert found["leak_ua"] == [pytest.approx(0.2, rel=0.02)]
    assert found["idle_ua"] == [pytest.approx(40, rel=0.02), pytest.approx(55, rel=0.02)]


# BIAS START-UP

def bias_record(stuck_event=None, bumps=()):
    """Four start-up events; bumps adds (event, delay, height) peaks on top of the rise."""
    t = np.arange(0, 8000 * NS, 1 * NS)
    starts = [1000 * NS, 3000 * NS, 5000 * NS, 7000 * NS]
    event = sum(((t >= start) & (t < start + 1900 * NS)).astype(float) for start in starts)
    running = 10e-6
    current = np.zeros_like(t)
    for k, start in enumerate(starts):
        rise = running * (1 - np.exp(-(t - start) / (50 * NS)))
        level = 0.0 if k == stuck_event else 1.0
        current = np.where(t >= start, rise * level, current)
    for k, delay, height in bumps:
        current = current + running * height * np.exp(-((t - starts[k] - delay) / (10 * NS)) ** 2)
    columns = {"time": t, "v(event)": event}
    for probe in post.BIAS_PROBES:
        columns[probe] = current
        columns[post.reference_of(probe)] = np.full_like(t, running)
    return columns


def test_bias_start_settles(tmp_path, capsys):
    write_wrdata(tmp_path / "bias_start.txt", bias_record())
    post.bias_start(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    # within 2 % after 50 ns x ln(50), each event on VBN and on VBP
    assert found["settle_ns"] == [pytest.approx(50 * np.log(50), rel=0.03)] * 8
    assert found["i_ref_ua"] == [pytest.approx(10, rel=0.01)] * 2


@pytest.mark.parametrize("slow", [0, 1])
def test_bias_start_judges_each_line(tmp_path, capsys, slow):
    # one line (VBN, then VBP) settles with a 100 ns time constant on event 1, the other with 50 ns
    columns = bias_record()
    t = columns["time"]
    start = 3000 * NS
    window = (t >= start) & (t < 4900 * NS)
    columns[post.BIAS_PROBES[slow]] = np.where(window, 10e-6 * (1 - np.exp(-(t - start) / (100 * NS))),
                                               columns[post.BIAS_PROBES[slow]])
    write_wrdata(tmp_path / "bias_start.txt", columns)
    post.bias_start(str(tmp_path), VDD, VCCD)
    settle = figures(capsys)["settle_ns"]
    assert settle[2 + slow] == pytest.approx(100 * np.log(50), rel=0.03)
    assert settle[3 - slow] == pytest.approx(50 * np.log(50), rel=0.03)


def test_bias_start_never_started_fails_the_row(tmp_path, capsys):
    # a bias left in its zero-current state settles to leakage at once: it must
    # read as unsettled against the started current, not as quick
    write_wrdata(tmp_path / "bias_start.txt", bias_record(stuck_event=2))
    post.bias_start(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    assert found["settle_ns"][4:6] == [pytest.approx(1900, rel=0.01)] * 2
    assert found["final_error_pct"][4:6] == [pytest.approx(-100, rel=0.01)] * 2
    assert found["settle_ns"][6] < 500


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_bias_start_overshoot_takes_the_peak(tmp_path, capsys, first, second):
    # two peaks on event 1, at 300 ns and 500 ns, in both orders: the larger one counts
    write_wrdata(tmp_path / "bias_start.txt", bias_record(bumps=[(1, 300 * NS, first), (1, 500 * NS, second)]))
    post.bias_start(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    assert found["overshoot_pct"][2:4] == [pytest.approx(50, abs=0.5)] * 2
    # a plain rise to the started current has none
    assert found["overshoot_pct"][0] == pytest.approx(0, abs=0.01)
    # the peak at 500 ns leaves the band: settled only after it
    assert found["settle_ns"][2] > 500


def test_bias_settled_late_and_missing():
    t = np.arange(0, 1000 * NS, 1 * NS)
    current = 10e-6 * (t >= 600 * NS)
    # outside the band when the window ends at 400 ns
    with pytest.raises(MeasureError):
        post.bias_settled(t, current, 100 * NS, 400 * NS, 10e-6)
    assert post.bias_settled(t, current, 100 * NS, 400 * NS, 10e-6, late_until=900 * NS) == pytest.approx(600 * NS)
    with pytest.raises(MeasureError):
        post.bias_settled(t, current, 100 * NS, 400 * NS, 10e-6, late_until=500 * NS)
    assert post.bias_settled(t, current, 100 * NS, 900 * NS, 10e-6) == pytest.approx(600 * NS)


# WAKE

def wake_record(enable_late):
    t = np.arange(0, 2000 * NS, 0.05 * NS)
    pd = VCCD * ((t < 100 * NS) | ((t > 1000 * NS) & (t < 1010 * NS)))
    enable = {100 * NS: 400 * NS, 1010 * NS: 1310 * NS - enable_late}
    enh = np.zeros_like(t)
    current = np.zeros_like(t)
    for release, on in enable.items():
        stop = 1000 * NS if release < 1000 * NS else t[-1] + 1
        enh = np.where((t >= on) & (t < stop), VDD, enh)
        current = np.where((t >= release) & (t < stop), 10e-6 * (1 - np.exp(-(t - release) / (40 * NS))), current)
    # data toggles every 20 ns from 410 ns; the first edge after enabling is 2 ns (too fast)
    loads = []
    for n in (0, 1):
        times = [410 * NS + k * 20 * NS for k in range(29)] + [1320 * NS + k * 20 * NS for k in range(30)]
        v = steps(t, times, 0.0, VDD, 5 * NS / 0.6)
        loads.append(v)
    # a 0.4 V glitch on ENH 2 ns after each release enables nothing
    for release in enable:
        enh = enh + 0.4 * np.exp(-((t - release - 2 * NS) / (0.5 * NS)) ** 2)
    # RDY rises through VCCD/2 15 ns after each release (a 2 ns ramp centred there)
    rdy = np.zeros_like(t)
    for release in enable:
        # RDY falls 3 ns after PD rises
        stop = 1003 * NS if release < 1000 * NS else t[-1] + 1
        rdy = np.where((t < stop) & (t >= release), VCCD * np.clip((t - release - 14 * NS) / (2 * NS), 0, 1), rdy)
    columns = {"time": t, "v(pd)": pd, "v(rdy)": rdy, "v(xdut.enh)": enh, "v(load0)": loads[0], "v(load1)": loads[1],
               post.BIAS_PROBE: current, post.reference_of(post.BIAS_PROBE): np.full_like(t, 10e-6)}
    columns[post.BIAS_PROBES[1]] = current
    columns[post.reference_of(post.BIAS_PROBES[1])] = np.full_like(t, 10e-6)
    return columns


@pytest.mark.parametrize("slow", [0, 1])
def test_wake_margin_follows_the_later_line(tmp_path, capsys, slow):
    # one line (VBN, then VBP) is 100 ns late on the first release: the margin follows it
    columns = wake_record(enable_late=0)
    t = columns["time"]
    late = (t >= 100 * NS) & (t < 1000 * NS)
    columns[post.BIAS_PROBES[slow]] = np.where(late, 10e-6 * (1 - np.exp(-np.maximum(t - 200 * NS, 0) / (40 * NS))),
                                               columns[post.BIAS_PROBES[slow]])
    write_wrdata(tmp_path / "wake.txt", columns)
    post.wake(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    settled = 40 * np.log(50)
    assert found["hold_margin_ns"] == [pytest.approx(200 - settled, rel=0.03), pytest.approx(300 - settled, rel=0.02)]


def test_wake_figures(tmp_path, capsys):
    write_wrdata(tmp_path / "wake.txt", wake_record(enable_late=0))
    post.wake(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    settled = 40 * np.log(50)
    assert found["hold_margin_ns"] == [pytest.approx(300 - settled, rel=0.02)] * 2
    assert len(found["overshoot_pct"]) == 4
    # first edge at 410 ns + half the 8.3 ns ramp, after the release at 100 ns
    assert found["wake_ns"][:2] == [pytest.approx(410 + 5 / 0.6 / 2 - 100, rel=0.01)] * 2
    assert found["rdy_ns"] == [pytest.approx(15, abs=0.1)] * 2


def test_wake_short_release_does_not_judge_rdy(tmp_path, capsys):
    # PD low for only 15 ns between two pulses: RDY has no time to rise there
    columns = wake_record(enable_late=0)
    t = columns["time"]
    pulse = (t > 1500 * NS) & (t < 1505 * NS) | (t > 1520 * NS) & (t < 1525 * NS)
    columns["v(pd)"] = np.where(pulse, VCCD, columns["v(pd)"])
    columns["v(rdy)"] = np.where((t > 1500 * NS) & (t < 1560 * NS), 0.0, columns["v(rdy)"])
    # the pads go off at the first pulse and come back 300 ns after the last release
    columns["v(xdut.enh)"] = np.where((t > 1500 * NS) & (t < 1825 * NS), 0.0, columns["v(xdut.enh)"])
    write_wrdata(tmp_path / "wake.txt", columns)
    post.wake(str(tmp_path), VDD, VCCD)
    out = capsys.readouterr().out
    assert "PD low for 15.0 ns, RDY not judged" in out
    # RDY after the release at 1525 ns never rises in this record: a long window must fail
    columns["v(rdy)"] = np.where(t > 1500 * NS, 0.0, columns["v(rdy)"])
    write_wrdata(tmp_path / "wake.txt", columns)
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path), VDD, VCCD)


def test_wake_release_longer_than_the_limit_must_enable(tmp_path, capsys):
    # the release at 1010 ns never enables: PD back high 390 ns later is a rightly short window,
    # 590 ns later a wake-up over the limit, which must fail rather than be passed over
    columns = wake_record(enable_late=0)
    t = columns["time"]
    columns["v(xdut.enh)"] = np.where(t > 1000 * NS, 0.0, columns["v(xdut.enh)"])
    for again, fails in ((1400 * NS, False), (1600 * NS, True)):
        columns["v(pd)"] = np.where(t > again, VCCD, wake_record(enable_late=0)["v(pd)"])
        write_wrdata(tmp_path / "wake.txt", columns)
        if fails:
            with pytest.raises(MeasureError):
                post.wake(str(tmp_path), VDD, VCCD)
        else:
            post.wake(str(tmp_path), VDD, VCCD)
            assert len(figures(capsys)["hold_margin_ns"]) == 1


def test_wake_without_rdy_fails(tmp_path):
    columns = wake_record(enable_late=0)
    del columns["v(rdy)"]
    write_wrdata(tmp_path / "wake.txt", columns)
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path), VDD, VCCD)


def test_rdy_delay_takes_the_last_rise():
    t = np.arange(0, 300 * NS, 0.1 * NS)
    release, stop = 100 * NS, 290 * NS
    # a glitch high at 110-112 ns, then the real rise through VCCD/2 at 130 ns
    rdy = VCCD * (((t > 110 * NS) & (t < 112 * NS)) | (t > 130 * NS))
    assert post.rdy_delay(t, rdy.astype(float), VCCD, release, stop) == pytest.approx(30 * NS, abs=0.2 * NS)
    assert post.rdy_delay(t, np.full_like(t, VCCD), VCCD, release, stop) == 0.0
    with pytest.raises(MeasureError):
        post.rdy_delay(t, np.zeros_like(t), VCCD, release, stop)

def test_wake_enabled_before_bias_settles_is_negative(tmp_path, capsys):
    write_wrdata(tmp_path / "wake.txt", wake_record(enable_late=250 * NS))
    post.wake(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    margins = found["hold_margin_ns"]
    # enabled 50 ns after the release, 106.5 ns before the bias reaches 2 %
    assert margins == [pytest.approx(300 - 40 * np.log(50), rel=0.02), pytest.approx(50 - 40 * np.log(50), rel=0.02)]
    # a rise from below never overshoots
    assert found["overshoot_pct"] == [0, 0, 0, 0]


# POWER EVENTS

def events_record(rdy_late=0.0, pin_currents=(1e-6, 3e-6)):
    """Two events: a wake from PD at 100 ns, then the core lost from 1000 to 1300 ns.

    The bias settles 40 ns after each start (a step), ENH rises 200 ns after RDY. rdy_late keeps
    RDY high that long after RDYH falls at 1000 ns. pin_currents are pad 0's VDDIO and VSSIO
    pin currents while the core is absent.
    """
    t = np.arange(0, 2000 * NS, 0.1 * NS)
    event = ((t >= 100 * NS) & (t < 999.9 * NS)) | (t >= 1000 * NS)
    vccd_t = np.where((t >= 1000 * NS) & (t < 1300 * NS), 0.0, VCCD)
    rdyh = VDD * (((t >= 120 * NS) & (t < 1005 * NS)) | (t >= 1320 * NS))
    rdy = np.where(rdyh > 0, np.maximum(vccd_t, VCCD * (t < 1005 * NS)), 0.0)
    rdy = np.where((t >= 1005 * NS) & (t < 1005 * NS + rdy_late), VCCD, rdy)
    vccd_t = np.where(rdy > vccd_t, VCCD, vccd_t)
    current = 10e-6 * (((t >= 140 * NS) & (t < 1000 * NS)) | (t >= 1340 * NS))
    enh = np.zeros_like(t)
    for on, off in ((320 * NS, 1000 * NS), (1520 * NS, t[-1] + 1)):
        enh = np.where((t >= on) & (t < off), VDD * np.clip((t - on) / (1 * NS), 0, 1), enh)
    absent = (t >= 1000 * NS) & (t < 1300 * NS)
    columns = {"time": t, "v(event)": event.astype(float), "v(vccd)": vccd_t, "v(vddio_q)": np.full_like(t, VDD),
               "v(pd)": VCCD * (t < 100 * NS), "v(rdy)": rdy, "v(xdut.rdyh)": rdyh, "v(xdut.enh)": enh,
               "v(load0)": np.full_like(t, VDD), "v(load1)": np.zeros_like(t),
               "vi_vddio0#branch": pin_currents[0] * absent, "vi_vssio0#branch": pin_currents[1] * absent,
               "vi_vddio1#branch": np.zeros_like(t), "vi_vssio1#branch": np.zeros_like(t),
               post.BIAS_PROBE: current, post.reference_of(post.BIAS_PROBE): np.full_like(t, 10e-6)}
    columns[post.BIAS_PROBES[1]] = current
    columns[post.reference_of(post.BIAS_PROBES[1])] = np.full_like(t, 10e-6)
    return columns


def test_power_events_figures(tmp_path, capsys):
    write_wrdata(tmp_path / "power_events.txt", events_record())
    post.power_events(str(tmp_path), VDD, VCCD)
    found = figures(capsys)
    # enabled 180 ns after the bias settled, after both events
    assert found["hold_margin_ns"] == [pytest.approx(180, abs=0.2)] * 2
    assert found["final_error_pct"] == [pytest.approx(0, abs=1e-6)] * 4
    assert found["rdy_stuck_ns"] == [0, 0]
    assert found["absent_pad_ua"] == [pytest.approx(3, rel=0.01), 0]
    assert found["absent_enh_v"] == [0]
    assert found["rdy_drops"] == [0, 0]


def test_power_events_rdy_drop_after_enable(tmp_path, capsys):
    columns = events_record()
    t = columns["time"]
    # RDY falls for 10 ns at 1700 ns, after the second enable
    columns["v(rdy)"] = np.where((t > 1700 * NS) & (t < 1710 * NS), 0.0, columns["v(rdy)"])
    write_wrdata(tmp_path / "power_events.txt", columns)
    post.power_events(str(tmp_path), VDD, VCCD)
    assert figures(capsys)["rdy_drops"] == [0, 1]


@pytest.mark.parametrize("pins", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_power_events_pad_current_takes_the_larger_pin(tmp_path, capsys, pins):
    write_wrdata(tmp_path / "power_events.txt", events_record(pin_currents=pins))
    post.power_events(str(tmp_path), VDD, VCCD)
    assert figures(capsys)["absent_pad_ua"][0] == pytest.approx(3, rel=0.01)


def test_power_events_rdy_high_while_rdyh_low(tmp_path, capsys):
    # RDY stays high 40 ns after RDYH falls: 25 ns beyond the down-shifter's 15 ns
    write_wrdata(tmp_path / "power_events.txt", events_record(rdy_late=40 * NS))
    post.power_events(str(tmp_path), VDD, VCCD)
    assert figures(capsys)["rdy_stuck_ns"] == [0, pytest.approx(25, abs=0.2)]


@pytest.mark.parametrize("slow", [0, 1])
def test_power_events_enabled_before_the_bias_is_negative(tmp_path, capsys, slow):
    columns = events_record()
    t = columns["time"]
    # the second start-up of one line (VBN, then VBP) takes 400 ns: enabled 220 ns too early
    probe = post.BIAS_PROBES[slow]
    columns[probe] = np.where((t >= 1300 * NS) & (t < 1740 * NS), 0.0, columns[probe])
    write_wrdata(tmp_path / "power_events.txt", columns)
    post.power_events(str(tmp_path), VDD, VCCD)
    assert figures(capsys)["hold_margin_ns"][1] == pytest.approx(-220, abs=0.2)


def test_power_events_garbled_and_missing_fail(tmp_path):
    columns = events_record()
    del columns["v(xdut.rdyh)"]
    write_wrdata(tmp_path / "power_events.txt", columns)
    with pytest.raises(MeasureError):
        post.power_events(str(tmp_path), VDD, VCCD)
    write_wrdata(tmp_path / "power_events.txt", events_record())
    with open(tmp_path / "power_events.txt", "a") as handle:
        handle.write("2.1e-06 nan-ish 1 2\n")
    with pytest.raises(MeasureError):
        post.power_events(str(tmp_path), VDD, VCCD)
    columns = events_record()
    columns["v(event)"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "power_events.txt", columns)
    with pytest.raises(MeasureError):
        post.power_events(str(tmp_path), VDD, VCCD)
