# Common-centroid pair, parameters and netlist

import re

import pytest

from ilistack import build, cells, schematic
from ilistack.primitives.pair import CentroidPair, pair_groups

SMALL_N = dict(w=1.0, l=0.5, columns=4, series=2)
SMALL_P = dict(w=0.42, l=0.35, columns=2, series=1)


def small_pair(name="pair", nmos=SMALL_N, pmos=SMALL_P, **options):
    return cells.pair(name, nmos, pmos, **options)


@pytest.mark.parametrize("pair", cells.PAIRS, ids=lambda p: p.name)
def test_groups_mirror_and_share(pair):
    print(f"{pair.name}: group owners mirror about the centre and share the columns")
    for matrix, (sizes, owners) in zip((pair.first.nmos, pair.first.pmos), pair.groups()):
        print(f"  {matrix.device}: {list(zip(sizes, owners))}")
        assert sizes == sizes[::-1] and owners == owners[::-1]
        assert sum(s for s, o in zip(sizes, owners) if o == 0) == matrix.columns
        assert sum(s for s, o in zip(sizes, owners) if o == 1) == matrix.columns
        assert all(a != b for a, b in zip(owners, owners[1:]))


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
    assert text.count("XDL1U1 ") == 2 and text.count("XDR1U1 ") == 2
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
