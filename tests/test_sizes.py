# Size list of the primitives configuration

import os
import re
import tomllib
from pathlib import Path

import pytest

from ilistack import cells, tech
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "primitives.toml"
MODELS = {"nfet_01v8_lvt": "nlowvt_model", "pfet_01v8_lvt": "plowvt_model"}
MODEL_BLOCK = re.compile(r"^\.model\s+(\w+)\.\d+\s+[np]mos\s*\n((?:\+.*\n)+)", re.MULTILINE)


def model_bins(device):
    """Return the L and W edges of the kit's bins for one device, in nm."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    lengths, widths = set(), set()
    for name, body in MODEL_BLOCK.findall(path.read_text()):
        if name != MODELS[device]:
            continue
        values = {key.lower(): round(float(value) * 1e9)
                  for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", body)}
        lengths.add((values["lmin"], values["lmax"]))
        widths.add((values["wmin"], values["wmax"]))
    if not lengths:
        raise ValueError(f"no bins of {MODELS[device]} in {path}")
    return sorted(lengths), sorted(widths)


def matrices(cell_list):
    for cell in cell_list:
        if isinstance(cell, MatchedInverter):
            yield cell.nmos
            yield cell.pmos
        elif isinstance(cell, MatrixTransistor):
            yield cell


def uncovered(cell_list, device, bins):
    """Return the L and W bins of one device that no matrix of the list falls in."""
    lengths, widths = bins
    sizes = [(m.l_nm, m.w_nm) for m in matrices(cell_list) if m.device == device]
    missing = []
    for low, high in lengths:
        if not any(low <= length < high or length == high == lengths[-1][1] for length, _ in sizes):
            missing.append(f"L {low / 1000:g} to {high / 1000:g} um")
    for low, high in widths:
        if not any(low <= width < high or width == high == widths[-1][1] for _, width in sizes):
            missing.append(f"W {low / 1000:g} to {high / 1000:g} um")
    return missing


def test_configuration_lists_every_cell():
    listed = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    names = [cell.name for cell in cells.CELLS]
    print(f"  {len(names)} cells in ilistack.cells, {len(listed)} in {CONFIG.name}")
    assert sorted(listed) == sorted(names)
    assert len(set(names)) == len(names)


def test_configured_ports_match_the_cells():
    entries = {entry["name"]: entry["ports"].split() for entry in tomllib.loads(CONFIG.read_text())["cell"]}
    print(f"  {len(entries)} [[cell]] entries, {len(cells.RINGS)} guard rings among the cells")
    for cell in cells.CELLS:
        if cell.name in entries:
            assert entries[cell.name] == list(cell.ports), cell.name
    for ring in cells.RINGS:
        assert ring.name in entries, f"{ring.name} has no [[cell]] ports"


@pytest.mark.parametrize("device", sorted(MODELS))
def test_sizes_cover_every_model_bin(device):
    bins = model_bins(device)
    print(f"  {device}: {len(bins[0])} L bins, {len(bins[1])} W bins")
    assert uncovered(cells.SIZES, device, bins) == []


@pytest.mark.parametrize("device", sorted(MODELS))
def test_a_size_list_short_of_one_bin_fails(device):
    bins = model_bins(device)
    shortest = bins[0][0]
    kept = [m for m in matrices(cells.SIZES) if not (m.device == device and m.l_nm < shortest[1])]
    print(f"  {device} without the shortest L bin")
    assert uncovered(kept, device, bins) == [f"L {shortest[0] / 1000:g} to {shortest[1] / 1000:g} um"]


def test_missing_model_file_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(FileNotFoundError):
        model_bins("nfet_01v8_lvt")


def test_sizes_hold_the_edge_cases():
    sizes = list(matrices(cells.SIZES))
    print(f"  {len(sizes)} matrices in the size list")
    for device in MODELS:
        own = [m for m in sizes if m.device == device]
        assert any(m.columns == 1 for m in own)
        assert any(m.series == 1 for m in own)
        assert min(m.l_nm for m in own) == tech.MIN_LENGTH[device]
        assert min(m.w_nm for m in own) == tech.MIN_WIDTH[device]
    assert max(m.l_nm for m in sizes) == tech.MAX_LENGTH
    assert max(m.w_nm for m in sizes) == tech.MAX_WIDTH
    one_column_pfets = [c for c in cells.SIZES if isinstance(c, MatchedInverter) and c.pmos.columns == 1]
    assert len(one_column_pfets) >= 2


def test_sizes_hold_arrays_with_inner_tap_strips():
    for device in MODELS:
        split = [m.name for m in matrices(cells.SIZES) if m.device == device and len(m.group_sizes()) > 1]
        print(f"  {device}: {', '.join(split)} drawn with inner tap strips")
        assert split
