import numpy as np
import pytest

import cmp_mm_post
import measure

VDD = 1.8
PERIOD = 10e-6
START = 100e-9
FIRST = 8e-3
COLUMNS = ["time", "v(p2e)", "v(strobe)", "v(trip1)", "v(trip2)", "v(inp1)", "v(inn1)", "v(inp2)", "v(inn2)",
           "v(refps1)", "v(refns1)", "v(refps2)", "v(refns2)"]


def bisection(trip, steps=cmp_mm_post.STEPS):
    """Tested values and decisions of the bench's bisection around a comparator tripping at trip."""
    tested, decisions = [], []
    value = 0.0
    for step in range(steps):
        above = value > trip
        tested.append(value)
        decisions.append(above)
        value += -FIRST / 2 ** step if above else FIRST / 2 ** step
    return np.array(tested), np.array(decisions)


def test_trip_point_of_a_known_offset():
    tested, decisions = bisection(3.1e-3)
    assert cmp_mm_post.trip_point(0.4 + tested, np.full(tested.size, 0.4), decisions) == pytest.approx(3.25e-3)


@pytest.mark.parametrize("trip", [-5.3e-3, 0.1e-3, 12.2e-3])
def test_trip_point_is_within_the_last_step(trip):
    tested, decisions = bisection(trip)
    found = cmp_mm_post.trip_point(0.2 + tested, np.full(tested.size, 0.2), decisions)
    assert abs(found - trip) <= FIRST / 2 ** (cmp_mm_post.STEPS - 2) / 2


@pytest.mark.parametrize("order", [1, -1])
def test_trip_point_does_not_depend_on_the_order(order):
    inputs = np.array([-2.0, -1.0, 1.5, 3.0]) * 1e-3
    decisions = inputs > 0
    thresholds = np.zeros(inputs.size)
    assert cmp_mm_post.trip_point(inputs[::order], thresholds, decisions[::order]) == pytest.approx(0.25e-3)


@pytest.mark.parametrize("trip", [-20e-3, 20e-3])
def test_trip_point_beyond_the_span_fails(trip):
    tested, decisions = bisection(trip)
    with pytest.raises(measure.MeasureError):
        cmp_mm_post.trip_point(tested, np.zeros(tested.size), decisions)


def test_trip_point_refuses_decisions_out_of_order():
    inputs = np.array([-2.0, -1.0, 1.0, 2.0]) * 1e-3
    with pytest.raises(measure.MeasureError):
        cmp_mm_post.trip_point(inputs, np.zeros(4), np.array([False, True, False, True]))


def record(trips, threshold=0.2):
    """A cmp_mm.dat of the bench's timing, one comparator tripping at each of trips."""
    time = np.arange(0, START + (cmp_mm_post.WARM + cmp_mm_post.STEPS - 0.4) * PERIOD, 5e-9)
    phase = (time - START) % PERIOD
    running = time >= START
    period = np.floor((time - START + PERIOD / 2) / PERIOD).astype(int)
    columns = {
        "time": time,
        "v(p2e)": np.where(~running | (phase >= PERIOD / 2), VDD, 0.0),
        "v(strobe)": np.where(running & (phase >= 25e-9) & (phase < PERIOD / 2), VDD, 0.0),
    }
    for k, trip in enumerate(trips, start=1):
        tested, decisions = bisection(trip)
        tested = np.concatenate(([0.0] * cmp_mm_post.WARM, tested))
        decisions = np.concatenate(([False] * cmp_mm_post.WARM, decisions))
        index = np.clip(period, 0, tested.size - 1)
        decided = np.clip(np.floor((time - START - 25e-9) / PERIOD).astype(int), 0, tested.size - 1)
        columns[f"v(trip{k})"] = np.where(decisions[decided] & (time > START + 25e-9), VDD, 0.0)
        difference = threshold + tested[index]
        columns[f"v(inp{k})"] = VDD / 2 + difference / 2
        columns[f"v(inn{k})"] = VDD / 2 - difference / 2
        columns[f"v(refps{k})"] = np.full(time.size, VDD / 2 + threshold / 2)
        columns[f"v(refns{k})"] = np.full(time.size, VDD / 2 - threshold / 2)
    return columns


def write_record(folder, columns):
    rows = np.column_stack([columns[name] for name in COLUMNS])
    with open(folder / "cmp_mm.dat", "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


@pytest.mark.parametrize("trips, expected", [((3.1e-3, -5.3e-3), (3.25, -5.25)), ((-5.3e-3, 3.1e-3), (-5.25, 3.25))])
def test_main_reports_each_comparator(run_folder, capsys, trips, expected):
    write_record(run_folder, record(trips))
    cmp_mm_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["pos_mv"]) == pytest.approx(expected[0], abs=0.01)
    assert float(printed["neg_mv"]) == pytest.approx(expected[1], abs=0.01)


def test_main_fails_when_one_comparator_is_not_bracketed(run_folder):
    write_record(run_folder, record((1e-3, 30e-3)))
    with pytest.raises(measure.MeasureError):
        cmp_mm_post.main()


def test_main_fails_on_a_short_record(run_folder):
    columns = record((1e-3, 2e-3))
    keep = columns["time"] < START + 4 * PERIOD
    write_record(run_folder, {name: values[keep] for name, values in columns.items()})
    with pytest.raises(measure.MeasureError):
        cmp_mm_post.main()


def test_main_fails_without_a_record(run_folder):
    with pytest.raises(measure.MeasureError):
        cmp_mm_post.main()


def test_main_fails_on_a_garbled_record(run_folder):
    (run_folder / "cmp_mm.dat").write_text("time v(p2e)\n0 1.8\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        cmp_mm_post.main()
