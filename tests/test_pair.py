# Common-centroid pair, parameters and netlist

import dataclasses
import re

import pytest

from ilistack import build, cells, schematic
from ilistack.primitives.pair import CentroidPair, folded_pair, pair_groups

SMALL_N = dict(w=1.0, l=0.5, columns=4, series=2)
SMALL_P = dict(w=0.42, l=0.35, columns=2, series=1)


def small_pair(name="pair", nmos=SMALL_N, pmos=SMALL_P, **options):
    return cells.pair(name, nmos, pmos, **options)


@pytest.mark.parametrize("pair", cells.PAIRS, ids=lambda p: p.name)
def test_groups_mirror_and_share(pair):
    print(f"{pair.name}: each row's owners mirror about its centre and share its columns")
    for matrix, rows, split in zip((pair.first.nmos, pair.first.pmos), pair.fold, pair.groups()):
        assert len(split) == rows
        for index, (sizes, owners) in enumerate(split):
            print(f"  {matrix.device} row {index}: {list(zip(sizes, owners))}")
            assert sizes == sizes[::-1] and owners == owners[::-1]
            first = sum(s for s, o in zip(sizes, owners) if o == 0)
            assert first == sum(s for s, o in zip(sizes, owners) if o == 1) and first % 2 == 0
            assert all(a != b for a, b in zip(owners, owners[1:]))
            if index:
                assert owners[0] != split[index - 1][1][0], "owners do not swap between rows"
        assert sum(sum(sizes) for sizes, _ in split) == 2 * matrix.columns


def test_interleave_bounds_the_groups():
    print("pair: interleave 1 alternates single columns, a larger one takes bigger groups")
    matrix = cells.NMATRIX
    sizes, owners = pair_groups(matrix, 1)
    assert max(sizes) == 2 and sizes.count(2) == 1
    sizes, owners = pair_groups(matrix, 8)
    print(sizes)
    assert max(s for i, s in enumerate(sizes) if i != len(sizes) // 2) <= 8


def test_ota_pair_is_the_ota_inverter_twice():
    print("pair: the OTA's pair copies the sized inverter")
    assert cells.PAIR.first == cells.INVERTER == cells.PAIR.second
    assert cells.PAIR.body_bias


def test_netlist_counts_each_inverter_once():
    pair = cells.PAIR
    text = schematic.cell_netlist(pair)
    print(text.splitlines()[-7:])
    for device, matrix in (("nfet", pair.first.nmos), ("pfet", pair.first.pmos)):
        for owner in (1, 2):
            units = re.findall(rf"^XI{owner}C\d+U\d+ \S+ g{owner} .*{device}_01v8_lvt", text, re.M)
            assert len(units) == matrix.columns * matrix.series
    for device_rows in pair.fold:
        assert text.count(f"XDL{device_rows}U1 ") >= 1
    assert text.count("XDL1U1 ") == 2 and text.count("XDR1U1 ") == 2
    assert len(re.findall(r"^XD[LR]\d+U1 ", text, re.M)) == 2 * sum(pair.fold)
    assert f".subckt {pair.name} a1 y1 a2 y2 vdd vss vpw vnw\n" in text
    assert "XN y1 y2 a1 a2 vss vpw inverter_pair_n\n" in text
    assert "XP y1 y2 a1 a2 vdd vnw inverter_pair_p\n" in text


def test_plain_pair_ties_bodies_to_rails():
    text = schematic.cell_netlist(small_pair())
    print(text.splitlines()[-4:])
    assert ".subckt pair a1 y1 a2 y2 vdd vss\n" in text
    assert "XN y1 y2 a1 a2 vss vss pair_n\n" in text


# Bad input

def test_unequal_inverters_are_refused():
    print("pair: two inverters of different sizes are refused")
    first = cells.inverter("first", SMALL_N, SMALL_P)
    second = cells.inverter("second", {**SMALL_N, "columns": 6}, SMALL_P)
    with pytest.raises(ValueError, match="differ in size"):
        CentroidPair("pair", first, second)
    biased = cells.inverter("second", SMALL_N, SMALL_P, body_bias=True)
    with pytest.raises(ValueError, match="differ in size or body bias"):
        CentroidPair("pair", first, biased)


@pytest.mark.parametrize("which", ["nmos", "pmos"])
def test_odd_columns_are_refused(which):
    print(f"pair: an odd {which} column count is refused")
    nmos, pmos = dict(SMALL_N), dict(SMALL_P)
    (nmos if which == "nmos" else pmos)["columns"] = 3
    with pytest.raises(ValueError, match="even count"):
        small_pair(nmos=nmos, pmos=pmos)


@pytest.mark.parametrize("interleave", [0, -1, 1.5, True, "2"])
def test_bad_interleave_is_refused(interleave):
    with pytest.raises(ValueError, match="interleave"):
        small_pair(interleave=interleave)


def test_pair_needs_inverters():
    with pytest.raises(ValueError, match="two MatchedInverter"):
        CentroidPair("pair", cells.NMATRIX, cells.PMATRIX)


def test_bad_pair_name_is_refused():
    first = cells.inverter("x", SMALL_N, SMALL_P)
    with pytest.raises(ValueError, match="SPICE identifier"):
        CentroidPair("9pair", first, first)


def test_bad_pair_writes_no_file(tmp_path):
    print("pair: a pair changed after its checks stops the build before any file")
    bad = small_pair("bad")
    object.__setattr__(bad, "second", cells.inverter("other", {**SMALL_N, "columns": 6}, SMALL_P))
    with pytest.raises(ValueError, match="differ in size"):
        build.build_cells([cells.RINGS[0], bad], tmp_path / "build")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("fold, message", [
    ((0, 1), "fold must be two whole numbers"),
    ((1,), "fold must be two whole numbers"),
    ([2, 2], "fold must be two whole numbers"),
    ((3, 1), "3 rows of .* leave a row without a mirror pair"),
])
def test_bad_fold_is_refused(fold, message):
    print(f"pair: refusing fold {fold!r} of 4 nfet columns an inverter")
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(small_pair(), fold=fold)
    dataclasses.replace(small_pair(), fold=(2, 1))


def test_folded_pair_picks_the_configured_fold():
    print("searching the near-square fold of the OTA's pair again")
    assert folded_pair(dataclasses.replace(cells.PAIR, fold=(1, 1))).fold == cells.PAIR.fold
