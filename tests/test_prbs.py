from pathlib import Path

from leoquietpad import prbs


def test_prbs7_is_maximal_length():
    bits = prbs.prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64
    # every nonzero 7-bit window appears once over the period
    doubled = bits + bits[:6]
    windows = {tuple(doubled[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_dq1_is_dq0_three_bits_later():
    d0, d1 = prbs.streams()
    assert d1[prbs.OFFSET_BITS:] == d0[:-prbs.OFFSET_BITS]
    assert d0[:len(prbs.PREAMBLE)] == prbs.PREAMBLE


def test_committed_stimulus_is_generated():
    committed = Path(__file__).parent.parent / "benches" / "prbs7_stimulus.spice"
    assert committed.read_text() == "\n".join(prbs.deck_lines()) + "\n"
