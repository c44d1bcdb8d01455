# Gate centroid measurement

import klayout.db as db
import pytest

from ilistack import centroid
from ilistack.centroid import CentroidError

FINGER = 150
STRIP = (-500, 500)


def write_combs(path, first, second, rows=(0,), label_layer=(66, 5)):
    """Write two poly combs over diffusion strips, their fingers at the given x in nm, labelled a1 and a2."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    poly = top.shapes(layout.layer(66, 20))
    diff = top.shapes(layout.layer(65, 20))
    labels = top.shapes(layout.layer(*label_layer))
    span = (min(first + second) - 2000, max(first + second) + 2000)
    for row in rows:
        diff.insert(db.Box(span[0], row + STRIP[0], span[1], row + STRIP[1]))
    low, high = min(rows) - 3000, max(rows) + 3000
    for name, fingers, bar in (("a1", first, high), ("a2", second, low)):
        poly.insert(db.Box(span[0], bar - 200, span[1], bar + 200))
        for x in fingers:
            poly.insert(db.Box(x - FINGER // 2, min(bar, low + 1000), x + FINGER // 2, max(bar, high - 1000)))
        labels.insert(db.Text(name, db.Trans(db.Vector(span[0] + 100, bar))))
    layout.write(str(path))
    return path


def results(path):
    return list(centroid.check_pair(path))


def test_equal_centroids_pass(tmp_path):
    print("centroid: two combs with one centroid pass")
    path = write_combs(tmp_path / "equal.gds", [0, 3000], [1000, 2000])
    checks = results(path)
    for passed, message in checks:
        print(("PASS " if passed else "FAIL ") + message)
    assert all(passed for passed, _ in checks)


@pytest.mark.parametrize("moved", ["first", "second"])
@pytest.mark.parametrize("shift, passes", [(10, True), (11, False), (-11, False)])
def test_centroid_shift_at_the_grid_step(tmp_path, moved, shift, passes):
    # Move one of two fingers, which moves that net's centroid by half the shift.
    print(f"centroid: {moved} comb moved by {shift} nm, centroid by {shift / 2} nm")
    first, second = [0, 3000], [1000, 2000]
    if moved == "first":
        first = [0, 3000 + shift]
    else:
        second = [1000, 2000 + shift]
    checks = results(write_combs(tmp_path / "moved.gds", first, second))
    x_check = checks[0]
    print(x_check[1])
    assert x_check[0] is passes
    assert ("no common centroid" in x_check[1]) is not passes
    assert checks[1][0]


@pytest.mark.parametrize("raised", ["a1", "a2"])
@pytest.mark.parametrize("shift, passes", [(5.0, True), (5.5, False)])
def test_centroid_shift_in_y(monkeypatch, raised, shift, passes):
    # Hand the measured gates straight to the check, since the combs' fingers cross every row alike.
    print(f"centroid: {raised} centroid {shift} nm above the other")
    gates = {label: centroid.Gates(label=label, area=100, x=0.0, y=1000.0 + (shift if label == raised else 0.0),
                                   columns={1.0: 2}, units=2)
             for label in ("a1", "a2")}
    monkeypatch.setattr(centroid, "gates_by_label", lambda path, labels: gates)
    checks = list(centroid.check_pair("unused.gds"))
    y_check = checks[1]
    print(y_check[1])
    assert "apart in y" in y_check[1]
    assert y_check[0] is passes
    assert ("no common centroid" in y_check[1]) is not passes
    assert checks[0][0]


@pytest.mark.parametrize("extra", ["first", "second"])
def test_unequal_columns_fail(tmp_path, extra):
    print(f"centroid: one more column in the {extra} comb")
    first, second = [0, 3000], [1000, 2000]
    if extra == "first":
        first = [0, 1500, 3000]
    else:
        second = [1000, 1500, 2000]
    checks = results(write_combs(tmp_path / "extra.gds", first, second))
    row = [check for check in checks if "columns" in check[1]]
    area = [check for check in checks if "gate areas" in check[1]]
    print(row, area)
    assert len(row) == 1 and not row[0][0]
    assert not area[0][0]


def test_rows_are_counted_apart(tmp_path):
    print("centroid: two rows of gates are counted one by one")
    path = write_combs(tmp_path / "rows.gds", [0, 3000], [1000, 2000], rows=(0, 5000))
    gates = centroid.gates_by_label(path, ("a1", "a2"))
    print(gates["a1"].columns, gates["a2"].columns)
    assert gates["a1"].columns == {0.0: 2, 5.0: 2}
    assert gates["a1"].units == 4


def test_label_on_a_layer_that_is_not_traced_fails(tmp_path):
    print("centroid: a label on a layer with no conductor fails")
    path = write_combs(tmp_path / "nwell.gds", [0, 3000], [1000, 2000], label_layer=(64, 5))
    with pytest.raises(CentroidError, match="no traced conductor"):
        results(path)


def test_missing_label_fails(tmp_path):
    print("centroid: a label that is not in the cell fails")
    path = write_combs(tmp_path / "equal.gds", [0, 3000], [1000, 2000])
    with pytest.raises(CentroidError, match="no label 'b1'"):
        list(centroid.check_pair(path, labels=("a1", "b1")))


def test_net_without_gates_fails(tmp_path):
    print("centroid: a labelled net that reaches no gate fails")
    path = write_combs(tmp_path / "bare.gds", [0, 3000], [])
    with pytest.raises(CentroidError, match="reaches no gate"):
        results(path)


def test_missing_file_fails(tmp_path):
    print("centroid: a GDS that does not exist fails")
    with pytest.raises(CentroidError, match="no such GDS"):
        results(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    print("centroid: random bytes under a GDS name fail")
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(CentroidError):
        results(path)


def test_command_line_fails_on_a_shifted_pair(tmp_path, capsys):
    print("centroid: the command exits 1 on a shifted pair and 0 on a good one")
    good = write_combs(tmp_path / "good.gds", [0, 3000], [1000, 2000])
    bad = write_combs(tmp_path / "bad.gds", [0, 3000], [1000, 2100])
    assert centroid.main([str(good)]) == 0
    assert centroid.main([str(bad)]) == 1
    assert centroid.main([str(tmp_path / "absent.gds")]) == 1
    out = capsys.readouterr().out
    print(out)
    summaries = [line for line in out.splitlines() if line.startswith("centroid: 1 file(s)")]
    assert summaries == ["centroid: 1 file(s), 4 checks, 0 failed", "centroid: 1 file(s), 4 checks, 1 failed",
                         "centroid: 1 file(s), 1 checks, 1 failed"]
