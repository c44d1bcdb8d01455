# Sizing study checks

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import sizing  # noqa: E402
from ilistack import cells  # noqa: E402
from ilistack.spice import SimulationError  # noqa: E402

NFET, PFET = sizing.NFET, sizing.PFET
CHOICE = sizing.CHOICE


def column(device=NFET, **figures):
    values = dict(current=100e-12, body=0.0, gm=3e-9, gds=5e-11, cgg=5e-15, cdd=1e-15, cgd=2e-16)
    values.update(figures)
    return sizing.Column(device, 4.0, 1, 0.2, 6.0, **values)


@pytest.fixture(scope="module")
def chosen_columns(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing_columns")
    print("measuring the chosen nfet and pfet columns")
    n = sizing.measure_column(NFET, CHOICE["nfet"]["l"], CHOICE["nfet"]["series"], CHOICE["nfet"]["bias"],
                              run_dir=folder / "n")
    p = sizing.measure_column(PFET, CHOICE["pfet"]["l"], CHOICE["pfet"]["series"], CHOICE["pfet"]["bias"],
                              run_dir=folder / "p")
    return n, p


@pytest.fixture(scope="module")
def small_run(chosen_columns, tmp_path_factory):
    n, p = chosen_columns
    cell = sizing.small_inverter("small", n, p)
    print(f"running a centred inverter of {cell.nmos.columns} nfet and {cell.pmos.columns} pfet columns")
    return cell, sizing.run_inverter(cell, n.bias, p.bias, tmp_path_factory.mktemp("sizing_inverter"))


# Second calculations

def test_gain_from_the_columns_matches_an_inverter_run(chosen_columns, small_run):
    n, p = chosen_columns
    _, run = small_run
    expected = sizing.centred_gain(n, p)
    print(f"gain {expected:.2f} V/V from the columns, {abs(run.gain):.2f} V/V from .tf on the inverter")
    assert run.gain < 0
    assert abs(run.gain) == pytest.approx(expected, rel=0.05)


def test_current_per_um_matches_the_inverter_current(chosen_columns, small_run):
    n, p = chosen_columns
    cell, run = small_run
    nfet = n.current * cell.nmos.columns * cell.nmos.w
    pfet = p.current * cell.pmos.columns * cell.pmos.w
    expected = math.sqrt(nfet * pfet)
    print(f"short-circuit current {run.current * 1e9:.3f} nA, columns give {nfet * 1e9:.3f} nA (nfet)"
          f" and {pfet * 1e9:.3f} nA (pfet)")
    assert run.current == pytest.approx(expected, rel=0.05)


def test_current_per_um_matches_the_plan_device_figure(tmp_path):
    # The plan's table gives 18.6 pA for a lone nfet_01v8_lvt of 1/2 um at VGS = VDS = 0.15 V
    device = sizing.measure_column(NFET, 2.0, 1, 0.0, w=1.0, run_dir=tmp_path)
    print(f"nfet 1/2 um: {device.current * 1e12:.2f} pA against the plan's 18.6 pA")
    assert device.current * 1e12 == pytest.approx(18.6, rel=0.15)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_capacitance_per_um_matches_the_charge_of_a_step(device, chosen_columns, tmp_path):
    n, p = chosen_columns
    ac = n if device == NFET else p
    assert ac.series == 1
    charge = sizing.charge_capacitances(device, ac.l, ac.bias, run_dir=tmp_path)
    for name in ("cgg", "cdd", "cgd"):
        print(f"{device} {name}: {getattr(ac, name) * 1e15:.4f} fF/um from AC,"
              f" {charge[name] * 1e15:.4f} fF/um from the charge")
        assert getattr(ac, name) == pytest.approx(charge[name], rel=0.05)


def test_mismatch_estimate_matches_monte_carlo(chosen_columns, tmp_path):
    n, p = chosen_columns
    cell = sizing.inverter("sample", n, p, 2, 2)
    samples = sizing.switching_point_samples(cell, n.bias, p.bias, sizing.MISMATCH_SAMPLES, tmp_path)
    sampled = sizing.sample_sigma(samples)
    estimate = sizing.inverter_sigma(cell, n, p, sizing.mismatch_coefficients())
    print(f"switching-point sigma {sampled:.3f} mV over {len(samples)} samples, Pelgrom {estimate:.3f} mV")
    assert len(set(samples)) == len(samples)
    assert sampled == pytest.approx(estimate, rel=0.35)


def test_mismatch_coefficients_are_the_kits():
    found = sizing.mismatch_coefficients()
    print(f"kit coefficients: {found}")
    assert found[NFET] == pytest.approx(5.456)
    assert found[PFET] == pytest.approx(10.89)


# Figures from the columns, by hand

def test_centred_gain_by_hand():
    n = column(current=100e-12, gm=3e-9, gds=4e-11)
    p = column(PFET, current=200e-12, gm=5e-9, gds=1e-10)
    # gm/I of 30 and 25, gds/I of 0.4 and 0.5
    assert sizing.centred_gain(n, p) == pytest.approx(55 / 0.9)
    assert sizing.centred_gain(p, n) == pytest.approx(55 / 0.9)
    assert sizing.width_ratio(n, p) == pytest.approx(2.0)
    assert sizing.width_ratio(p, n) == pytest.approx(0.5)


def test_size_for_gm_by_hand():
    n = column(current=100e-12, gm=3e-9, gds=4e-11, cgg=5e-15, cdd=1e-15, cgd=2e-16)
    p = column(PFET, current=200e-12, gm=5e-9, gds=1e-10, cgg=8e-15, cdd=0.5e-15, cgd=1e-16)
    coefficients = {NFET: 6.0, PFET: 12.0}
    sized = sizing.size_for_gm(n, p, coefficients, target=2.75e-6, w=5.0)

    # 2.75 uS over 55 per V is 50 nA: 100 um of nfet and 50 um of pfet
    assert (sized.nfet_columns, sized.pfet_columns) == (100, 50)
    assert sized.current == pytest.approx(50e-9)
    assert sized.devices == 102 + 52
    assert sized.nfet_area == pytest.approx(2000.0)
    assert sized.pfet_area == pytest.approx(1000.0)
    gmn, gmp = 3e-9 * 500, 5e-9 * 250
    sigma = math.hypot(gmn * 6.0 / math.sqrt(2000), gmp * 12.0 / math.sqrt(1000)) / (gmn + gmp)
    assert sized.sigma_mv == pytest.approx(sigma)
    assert sized.ota_sigma_mv == pytest.approx(math.sqrt(6) * sigma)
    gate, drain, gate_drain = 500 * 5e-15 + 250 * 8e-15, 500 * 1e-15 + 250 * 0.5e-15, 500 * 2e-16 + 250 * 1e-16
    assert sized.gate_pf == pytest.approx(gate * 1e12)
    assert sized.node_pf == pytest.approx((2 * gate + 3 * drain) * 1e12)
    assert sized.unity_gain_hz == pytest.approx(2.75e-6 / (2 * math.pi * (10e-12 + 2 * gate + 3 * drain)))
    assert sized.zero_hz == pytest.approx(2.75e-6 / (2 * math.pi * gate_drain))


def test_pelgrom_sigma_by_hand():
    assert sizing.pelgrom_sigma(10.89, 4.0) == pytest.approx(5.445)
    with pytest.raises(ValueError):
        sizing.pelgrom_sigma(10.89, 0.0)


# Budgets just past each limit

def passing():
    return sizing.Sizing(nfet_columns=10, pfet_columns=10, current=50e-9, gm=3e-6, gain_db=34.0, devices=250,
                         nfet_area=5.0, pfet_area=15.0, sigma_mv=0.1, ota_sigma_mv=0.3, gate_pf=1.0, drain_pf=0.1,
                         gate_drain_pf=0.01, node_pf=2.3, unity_gain_hz=10e3, zero_hz=100e3)


def test_budgets_pass_on_their_limits():
    checks = sizing.budget_checks(passing(), corner_hz=2999.0)
    print(checks)
    assert all(checks.values())


@pytest.mark.parametrize("field,value", [
    ("gain_db", 33.99), ("nfet_area", 4.99), ("pfet_area", 14.99), ("unity_gain_hz", 9999.0),
    ("zero_hz", 99999.0), ("devices", 251),
])
def test_budget_fails_just_past_its_limit(field, value):
    checks = sizing.budget_checks(replace(passing(), **{field: value}), corner_hz=2999.0)
    failed = [label for label, passed in checks.items() if not passed]
    print(f"{field} = {value}: fails {failed}")
    assert len(failed) == 1


@pytest.mark.parametrize("corner", [3000.0, None, math.nan])
def test_flicker_budget_fails_at_its_limit_or_unmeasured(corner):
    checks = sizing.budget_checks(passing(), corner_hz=corner)
    assert [label for label, passed in checks.items() if not passed] == ["flicker corner under 3 kHz"]


# Measurement code

def test_whole_columns_in_both_orders():
    assert sizing.whole_columns(1.5) == (3, 2)
    assert sizing.whole_columns(1 / 1.5) == (2, 3)
    assert sizing.whole_columns(1.0) == (1, 1)


def test_whole_columns_beyond_the_small_inverter():
    assert sizing.whole_columns(150.2) == (150, 1)
    assert sizing.whole_columns(1 / 150.2) == (1, 150)


@pytest.mark.parametrize("ratio", [0.0, -2.0, math.nan, math.inf, 401.0, 1 / 401.0, "2"])
def test_whole_columns_refuses_bad_ratios(ratio):
    with pytest.raises(ValueError):
        sizing.whole_columns(ratio)


def spectrum(corner_hz, white=100e-9):
    frequencies = sizing.noise_frequencies()
    return frequencies, [white * math.sqrt(1 + corner_hz / f) for f in frequencies]


@pytest.mark.parametrize("corner", [40.0, 700.0, 2500.0])
def test_flicker_corner_of_a_known_spectrum(corner):
    found = sizing.flicker_corner(*spectrum(corner))
    print(f"corner {corner:g} Hz found at {found:.1f} Hz")
    assert found == pytest.approx(corner, rel=0.05)


def test_flicker_corner_below_the_sweep_is_its_first_point():
    assert sizing.flicker_corner(*spectrum(0.01)) == sizing.NOISE_START_HZ


def test_flicker_corner_refuses_a_garbled_spectrum():
    frequencies, densities = spectrum(100.0)
    with pytest.raises(ValueError):
        sizing.flicker_corner(frequencies[:-1], densities)
    with pytest.raises(ValueError):
        sizing.flicker_corner(frequencies, densities[:20] + [math.nan] + densities[21:])
    with pytest.raises(ValueError):
        sizing.flicker_corner(frequencies, [0.0] * len(frequencies))
    with pytest.raises(ValueError):
        sizing.flicker_corner(list(reversed(frequencies)), densities)
    with pytest.raises(ValueError):
        sizing.flicker_corner(frequencies[:2], densities[:2])


def test_white_floor_lies_below_the_feedthrough_fall():
    frequencies, densities = spectrum(200.0)
    fallen = [d / math.sqrt(1 + (f / 5e4) ** 2) for f, d in zip(frequencies, densities)]
    index = sizing.white_floor(frequencies, fallen)
    found = sizing.flicker_corner(frequencies, fallen)
    print(f"floor at {frequencies[index]:.0f} Hz, corner {found:.0f} Hz")
    assert 1e3 < frequencies[index] < 2e4
    assert found == pytest.approx(200.0, rel=0.1)


def test_white_floor_takes_the_higher_of_equally_flat_points():
    frequencies = sizing.noise_frequencies()
    assert sizing.white_floor(frequencies, [1e-7] * len(frequencies)) == len(frequencies) - 2


def test_flicker_corner_refuses_a_rising_spectrum():
    frequencies = sizing.noise_frequencies()
    rising = [1e-9 * f ** 0.5 if f < 1e3 else 1e-9 * 1e3 ** 0.5 for f in frequencies]
    with pytest.raises(ValueError):
        sizing.flicker_corner(frequencies, rising)


def test_flicker_corner_takes_the_last_crossing_below_the_floor():
    frequencies, densities = spectrum(10.0)
    bumped = [d * (3.0 if 900 < f < 1100 else 1.0) for f, d in zip(frequencies, densities)]
    found = sizing.flicker_corner(frequencies, bumped)
    print(f"a bump at 1 kHz moves the corner to {found:.0f} Hz")
    assert 1000 < found < 1300


def test_flicker_corner_accepts_a_floor_just_inside_its_tolerance():
    frequencies, densities = spectrum(0.01)
    dipped = [d * (0.951 if 10 < f < 1e3 else 1.0) for f, d in zip(frequencies, densities)]
    assert sizing.flicker_corner(frequencies, dipped) == sizing.NOISE_START_HZ
    dipped = [d * (0.949 if 10 < f < 1e3 else 1.0) for f, d in zip(frequencies, densities)]
    with pytest.raises(ValueError):
        sizing.flicker_corner(frequencies, dipped)


def test_checked_refuses_missing_or_garbled_figures():
    assert sizing.checked({"gm": 1.0, "gds": 2.0}, ["gm", "gds"]) == {"gm": 1.0, "gds": 2.0}
    for output in ({"gm": 1.0}, {"gm": 1.0, "gds": math.nan}, {"gm": 1.0, "gds": True}, {"gm": 1.0, "gds": "2"},
                   "gm = 1", None):
        with pytest.raises(SimulationError):
            sizing.checked(output, ["gm", "gds"])


def test_sample_sigma():
    assert sizing.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert sizing.sample_sigma([3.0, 1.0]) == pytest.approx(math.sqrt(2))
    for values in ([1.0], [], [1.0, math.nan], [1.0, None]):
        with pytest.raises(ValueError):
            sizing.sample_sigma(values)


@pytest.mark.parametrize("ours,flagged", [(1.19, False), (1.21, True), (0.81, False), (0.79, True)])
def test_ratio_flag_just_inside_and_past_twenty_percent(ours, flagged):
    assert sizing.ratio_flag(ours, 1.0)[1] is flagged


def test_ratio_flag_refuses_a_missing_figure():
    for ours, theirs in ((1.0, 0.0), (math.nan, 1.0), (1.0, None)):
        with pytest.raises(ValueError):
            sizing.ratio_flag(ours, theirs)


def test_bias_voltages():
    assert sizing.bias_voltages(0.2, 0.2) == (0.2, 0.1)
    assert sizing.bias_voltages(0.0, 0.3) == (0.0, 0.0)
    for biases in ((-0.01, 0.0), (0.0, 0.31)):
        with pytest.raises(ValueError):
            sizing.bias_voltages(*biases)


def test_run_budget_refuses_one_run_past_its_limit():
    budget = sizing.Budget(limit=3)
    budget.take(3)
    with pytest.raises(RuntimeError):
        budget.take()


def test_mismatch_coefficients_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(SimulationError):
        sizing.mismatch_coefficients(tmp_path)
    (tmp_path / "models_global.spice").write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n")
    with pytest.raises(SimulationError):
        sizing.mismatch_coefficients(tmp_path)


# Testbench decks

def test_every_bench_fills_without_a_brace_left():
    n = column(current=100e-12)
    p = column(PFET, current=200e-12)
    cell = sizing.inverter("deck", n, p, 2, 2)
    matrix = sizing.column_matrix(NFET, 4.0, 2)
    decks = {"column": sizing.column_deck(matrix, 0.2), "charge": sizing.charge_deck(matrix, 0.2),
             "inverter": sizing.inverter_deck(cell, 0.2, 0.2), "ota": sizing.ota_deck(cell, 0.2, 0.2),
             "switching_point": sizing.switching_point_deck(cell, 0.2, 0.2)}
    assert sorted(decks) == sorted(sizing.BENCH_NAMES)
    for name, deck in decks.items():
        print(f"{name}: {len(deck.splitlines())} lines")
        assert ".control" in deck and ".endc" in deck
        assert "{" not in deck and "}" not in deck
    assert "Vb b 0 0.2\n" in decks["column"]
    assert "noise v(y) vin dec 10 1 1e+06\n" in decks["inverter"]


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        sizing.read_bench("column", tmp_path)


def test_the_study_stops_on_a_missing_bench(tmp_path, monkeypatch, capsys):
    for name in sizing.BENCH_NAMES[:-1]:
        (tmp_path / f"{name}.spice").write_text(sizing.read_bench(name))
    monkeypatch.setattr(sizing, "BENCHES", tmp_path)
    assert sizing.main(["--workers", "1"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{sizing.BENCH_NAMES[-1]}.spice does not exist" in error


@pytest.mark.parametrize("old,new", [
    ("Vb b 0 {body}", "Vb b 0 {body"), ("Vb b 0 {body}", "Vb b 0 body}"), ("Vb b 0 {body}", "Vb b 0 {body-1}"),
    ("Vb b 0 {body}", "Vb b 0 {{body}}"),
])
def test_a_garbled_placeholder_fails(tmp_path, old, new):
    text = sizing.read_bench("column")
    assert old in text
    (tmp_path / "column.spice").write_text(text.replace(old, new))
    with pytest.raises(SimulationError, match="garbled placeholder"):
        sizing.bench("column", tmp_path, subcircuit="", cell="c", half=0.15, source=0.0, body=0.2)


def test_a_placeholder_without_its_value_fails(tmp_path):
    text = sizing.read_bench("column").replace("Vb b 0 {body}", "Vb b 0 {bulk}")
    (tmp_path / "column.spice").write_text(text)
    with pytest.raises(SimulationError, match="bulk"):
        sizing.bench("column", tmp_path, subcircuit="", cell="c", half=0.15, source=0.0, body=0.2)


def test_a_value_without_its_placeholder_fails(tmp_path):
    text = sizing.read_bench("column").replace("Vb b 0 {body}", "Vb b 0 0.2")
    (tmp_path / "column.spice").write_text(text)
    with pytest.raises(SimulationError, match="body"):
        sizing.bench("column", tmp_path, subcircuit="", cell="c", half=0.15, source=0.0, body=0.2)


# Rounding to even columns

def test_rounding_figures_by_hand():
    n = column(gm=3e-9)
    p = column(PFET, gm=5e-9)
    drawn = sizing.inverter("drawn", n, p, 10, 4)
    nearest = sizing.inverter("nearest", n, p, 10, 5)
    # 60 um of nfet and 24 or 30 um of pfet: 0.18 uS + 0.12 or 0.15 uS
    assert sizing.inverter_gm(drawn, n, p) == pytest.approx(0.30e-6)
    assert sizing.inverter_gm(nearest, n, p) == pytest.approx(0.33e-6)
    runs = [sizing.InverterRun(10, k, error, 50e-9, -60.0, 10.0, 100.0) for k, error in ((4, -0.5), (5, 0.25))]
    figures = sizing.rounding_figures(drawn, nearest, runs[0], runs[1], n, p)
    assert (figures["nfet_columns"], figures["pfet_columns"]) == (10, 5)
    assert figures["vsp_shift_mv"] == pytest.approx(-0.75)
    assert figures["gm_change"] == pytest.approx(0.30 / 0.33 - 1)


def test_column_counts_by_hand():
    n = column(current=100e-12, gm=3e-9)
    p = column(PFET, current=200e-12, gm=5e-9)
    # 2.75 uS over 55 per V is 50 nA: 500 um of nfet and 250 um of pfet
    assert sizing.column_counts(n, p, target=2.75e-6, w=5.0) == pytest.approx((100.0, 50.0))
    assert sizing.column_counts(p, n, target=2.75e-6, w=5.0) == pytest.approx((50.0, 100.0))


# The committed run and the drawn cell

def committed():
    return json.loads((ROOT / "study" / "sizing.json").read_text())


def test_drawn_inverter_is_the_studys_choice():
    choice = committed()["choice"]
    for matrix, key in ((cells.NMATRIX, "nmos"), (cells.PMATRIX, "pmos")):
        drawn = {"w": matrix.w, "l": matrix.l, "columns": matrix.columns, "series": matrix.series}
        print(f"{matrix.name}: drawn {drawn}, study {choice[key]}")
        assert drawn == choice[key]
    assert cells.INVERTER.body_bias
    assert (choice["nfet_bias"], choice["pfet_bias"]) == (CHOICE["nfet"]["bias"], CHOICE["pfet"]["bias"])


def test_switching_point_bench_biases_the_wells_as_chosen():
    well_p, well_n = committed()["choice"]["well_voltages"]
    bench = (ROOT / "xschem" / "vsp.sch").read_text()
    assert f"name=Vpw value={well_p:g}}}" in bench
    assert f"name=Vnw value=\\{{vdd-{sizing.VDD - well_n:g}\\}}}}" in bench


def test_committed_run_meets_every_budget():
    result = committed()
    print(result["checks"])
    assert result["checks"] and all(result["checks"].values())
    assert result["inverter"]["vsp_error_mv"] == pytest.approx(0.0, abs=sizing.TRIM_MV)


def test_body_current_per_um_matches_the_ota_well_currents():
    result = committed()
    choice, ota = result["choice"], result["ota"]
    for device, key, well in (("nfet", "nmos", "well_p_a"), ("pfet", "pmos", "well_n_a")):
        matrix = choice[key]
        expected = sizing.OTA_INVERTERS * matrix["columns"] * matrix["w"] * result[device]["body"]
        print(f"{device} wells: {ota[well] * 1e9:.3f} nA in the OTA run, {expected * 1e9:.3f} nA from the columns")
        assert ota[well] == pytest.approx(expected, rel=0.05)


def test_report_quotes_the_committed_run():
    result = committed()
    report = (ROOT / "doc" / "sizing.md").read_text()
    sized, run, ota, mismatch = result["sizing"], result["inverter"], result["ota"], result["mismatch"]
    quoted = [
        f"| {sized['nfet_columns']} x 1 |", f"| {sized['pfet_columns']} x 1 |", f"{sized['devices']} transistors",
        f"{sized['gain_db']:.2f} dB", f"{sized['unity_gain_hz'] / 1e3:.2f} kHz", f"{sized['zero_hz'] / 1e6:.2f} MHz",
        f"{sized['node_pf']:.1f} pF", f"{run['current'] * 1e9:.1f} nA", f"{run['vsp_error_mv']:.3f} mV",
        f"{sizing.corner_text(run['corner_hz'])} Hz", f"{ota['gm_ota'] * 1e6:.3f} uS",
        f"{20 * math.log10(abs(ota['gain_ota'])):.2f} dB", f"{ota['unity_gain_hz'] / 1e3:.2f} kHz",
        f"{ota['noise_10k'] * 1e9:.1f} nV/rtHz", f"{ota['power_nw']:.1f} nW", f"{mismatch['ota_estimate_mv']:.3f} mV",
        f"{mismatch['sigma_mv']:.3f} mV", f"{mismatch['estimate_mv']:.3f} mV", f"| {ota['devices']} |",
        f"{result['run']['runs']} ngspice runs", f"`{result['run']['command']}` on {result['run']['date']} "
        f"at commit {result['run']['commit']}",
    ]
    rounding, junction = result["rounding"], result["junction"]
    quoted += [
        f"{rounding['nfet_columns']} and {rounding['pfet_columns']} columns",
        f"by {rounding['vsp_shift_mv']:.3f} mV, from {rounding['vsp_error_mv']:+.3f} to {run['vsp_error_mv']:+.3f} mV",
        f"by {-rounding['gm_change'] * 100:.2f}%",
        f"{junction['bare_body_pa_um']:.1f} pA per um of body current without them and "
        f"{junction['body_pa_um']:.1f} pA per um with them",
    ]
    missing = [text for text in quoted if text not in report]
    print(f"{len(quoted) - len(missing)} of {len(quoted)} figures of the run are quoted in doc/sizing.md")
    assert missing == []


def test_guide_quotes_the_alternative_pair_from_the_report():
    report = (ROOT / "study" / "sizing.md").read_text()
    row = next(line for line in report.splitlines() if line.startswith("| 1 x 2 um, 0.2 V | 1 x 4 um, 0.2 V |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    header = ["nfet column", "pfet column", *sizing.SIZING_HEADER]
    figures = dict(zip(header, cells))
    quote = (f"reaches {figures['Gain, columns (dB)']} dB and {figures['Unity gain (kHz)']} kHz, "
             f"with {figures['Devices']} transistors")
    print(f"the report's alternative: {quote}")
    assert quote in (ROOT / "doc" / "sizing.md").read_text()
