import numpy as np
import pytest

import fw_post
import main_post
import measure

VDD = 1.8
PERIOD = 10e-6
START = 100e-9
WARM = 4
STEP = 2e-9
VALUES = (0.42, -0.42, 0.38, -0.38, -0.42, -0.42, 0.42, -0.38, 0.38, -0.42, -0.42, -0.42)
EXPECTED = (1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1)
STROBE_DELAY = 30e-9
FW_DELAY = 16e-9


def record(fw_plan=fw_post.FW_PLAN, decisions=EXPECTED, runt_after=None, fw_delay=FW_DELAY):
    """A channel record at code 1 with ideal phases: p2 falls 10 ns into each period and the strobe
    follows at 30 ns. trip takes each decision 1 ns after its strobe, fw changes fw_delay into each period,
    and the supply draws 10 uA plus 1 uA with fw high."""
    count = WARM + len(VALUES) + 1
    end = START + count * PERIOD + 1.5e-6
    # fine steps only near the edges of each period keep the record short
    starts = START + PERIOD * np.arange(count + 1)
    fine = np.concatenate([np.arange(0, 100e-9, STEP) + edge for edge in np.concatenate((starts, starts + PERIOD / 2 - 10e-9))])
    time = np.unique(np.concatenate((np.arange(0, end, 50e-9), fine[fine < end])))
    phase = np.where(time >= START, (time - START) % PERIOD, -1.0)
    period = np.floor((time - START) / PERIOD).astype(int)
    p1e = (phase >= 2e-9) & (phase < PERIOD / 2)
    p2 = (phase >= PERIOD / 2 + 20e-9) | ((phase >= 0) & (phase < 10e-9) & (period > 0))
    strobe = (phase >= STROBE_DELAY) & (phase < PERIOD / 2)

    samples = np.concatenate((np.zeros(WARM), VALUES, [0.0]))
    held_index = np.clip(np.floor((time - START - PERIOD / 2 - 15e-9) / PERIOD).astype(int), 0, count - 1)
    vout = samples[held_index]

    levels = np.concatenate((np.ones(WARM + 1), fw_plan, [1]))
    fw_index = np.clip(np.floor((time - START - fw_delay) / PERIOD).astype(int), 0, count)
    fw = levels[fw_index]

    trips = np.concatenate((np.zeros(WARM + 1), decisions, [decisions[-1]]))
    trip_index = np.clip(np.floor((time - START - STROBE_DELAY - 1e-9) / PERIOD).astype(int), 0, count)
    trip = trips[trip_index]
    if runt_after is not None:
        strobe_at = START + (WARM + runt_after + 1) * PERIOD + STROBE_DELAY
        inside = (time > strobe_at + 3e-9) & (time < strobe_at + 7e-9)
        trip = np.where(inside, 1 - trip, trip)

    return {
        "time": time,
        "v(voutp)": VDD / 2 + vout / 2,
        "v(voutn)": VDD / 2 - vout / 2,
        "v(trip)": VDD * trip,
        "v(fw)": VDD * fw,
        "v(xdut.p2)": VDD * p2,
        "v(xdut.p1e)": VDD * p1e,
        "v(xdut.strobe)": VDD * strobe,
        "v(xdut.strobe_neg)": VDD * (strobe & (fw > 0.5)),
        "i(vdd)": -(10e-6 + 1e-6 * fw),
        "v(vthp)": np.full(time.size, VDD / 2 + 0.2),
        "v(vthn)": np.full(time.size, VDD / 2 - 0.2),
    }


def run(tmp_path, monkeypatch, capsys, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(tmp_path / "fw.dat", data, header=" ".join(names), comments="")
    (tmp_path / "run.sp").write_text("title\n.param per=10u t0=100n warm=4 nsample=12\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    fw_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_expected_decisions_in_both_modes():
    held = np.array([0.42, -0.42, 0.38, -0.38])
    assert list(fw_post.expected_decisions(held, 0.4, np.ones(4))) == [True, True, False, False]
    assert list(fw_post.expected_decisions(held, 0.4, np.zeros(4))) == [True, False, False, False]


def test_expected_decisions_refuse_a_sample_at_the_threshold():
    with pytest.raises(measure.MeasureError):
        fw_post.expected_decisions(np.array([0.42, -0.405]), 0.4, np.ones(2))


def test_known_record(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, record())
    assert figures["errors"] == 0
    assert figures["trips"] == sum(EXPECTED)
    assert figures["negative_strobes_fw0"] == 0
    assert figures["power_fw1_uw"] == pytest.approx(11e-6 * VDD * 1e6, rel=1e-3)
    assert figures["power_fw0_uw"] == pytest.approx(10e-6 * VDD * 1e6, rel=1e-3)


@pytest.mark.parametrize("index", [1, 5, 10])
def test_a_flipped_decision_is_counted(tmp_path, monkeypatch, capsys, index):
    decisions = list(EXPECTED)
    decisions[index] = 1 - decisions[index]
    figures = run(tmp_path, monkeypatch, capsys, record(decisions=decisions))
    assert figures["wrong_decisions"] == 1
    assert figures["errors"] == 1


@pytest.mark.parametrize("index", [1, 3])
def test_an_extra_transition_is_counted(tmp_path, monkeypatch, capsys, index):
    figures = run(tmp_path, monkeypatch, capsys, record(runt_after=index))
    assert figures["extra_transitions"] == 1
    assert figures["wrong_decisions"] == 0
    assert figures["errors"] == 1


def test_a_decision_lost_before_the_next_sample_is_counted(tmp_path, monkeypatch, capsys):
    table = record()
    time = table["time"]
    lost = (time > START + (WARM + 10) * PERIOD + PERIOD / 2) & (time < START + (WARM + 11) * PERIOD + 20e-9)
    table["v(trip)"] = np.where(lost, 0.0, table["v(trip)"])
    figures = run(tmp_path, monkeypatch, capsys, table)
    assert figures["dropped_decisions"] == 1
    assert figures["errors"] >= 1


def test_an_fw_edge_at_a_strobe_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, monkeypatch, capsys, record(fw_delay=STROBE_DELAY))


def test_fw_off_its_plan_fails(tmp_path, monkeypatch, capsys):
    plan = list(fw_post.FW_PLAN)
    plan[5] = 1
    with pytest.raises(measure.MeasureError):
        run(tmp_path, monkeypatch, capsys, record(fw_plan=plan))


def test_a_missing_column_fails(tmp_path, monkeypatch, capsys):
    table = record()
    del table["v(xdut.strobe)"]
    with pytest.raises(measure.MeasureError):
        run(tmp_path, monkeypatch, capsys, table)


def test_a_short_record_fails(tmp_path, monkeypatch, capsys):
    table = record()
    keep = table["time"] < START + (WARM + 8) * PERIOD
    with pytest.raises(measure.MeasureError):
        run(tmp_path, monkeypatch, capsys, {name: values[keep] for name, values in table.items()})


def test_a_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "fw.dat").write_text("time v(trip)\n0 1.8\n1e-9 nan?\n")
    (tmp_path / "run.sp").write_text("title\n.param warm=4 nsample=12\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasureError):
        fw_post.main()


def test_a_missing_record_fails(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("title\n.param warm=4 nsample=12\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasureError):
        fw_post.main()


def test_main_judge_in_full_wave_mode():
    sampled = np.array([0.0525, -0.0525, -0.0475, -0.0525])
    gains = np.full(4, 8.0)
    trip = np.array([1.8, 1.8, 0.0, 0.0])
    full_wave = np.array([True, True, True, False])
    _, wrong_decisions, _ = main_post.judge(sampled, gains * sampled, gains, trip, np.full(4, 0.4), 1.8, full_wave)
    assert wrong_decisions == 0
    _, wrong_decisions, _ = main_post.judge(sampled, gains * sampled, gains, trip[::-1], np.full(4, 0.4), 1.8, full_wave)
    assert wrong_decisions == 4
