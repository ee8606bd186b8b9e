import dataclasses

import pytest

from eggstack import spec as specmodule
from eggstack.errors import EggstackError
from eggstack.spec import KEYS, UNITS, limit, load_spec, lscales

from conftest import ROOT, with_values

SPEC = ROOT / "specs" / "l1_lowif.toml"
LIMITS = ROOT / "signoff" / "qlmv.limits.toml"
CASES = ROOT / "tests" / "cases"


def edited(tmp_path, *changes, source=SPEC, name="spec_edited.toml"):
    """Copy of a file with each (old, new) substituted once."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def with_value(tmp_path, table, key, value):
    return with_values(tmp_path, {(table, key): value}, design=SPEC)


def held_to(tmp_path, *changes):
    """The real spec, held to a copy of the limits file with some changes."""
    limits = edited(tmp_path, *changes, source=LIMITS, name="limits.toml")
    return edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"', f'limits = "{limits}"'))


def fails(path, *words):
    """Loading path fails with a message that names the file and each of words."""
    with pytest.raises(EggstackError) as caught:
        load_spec(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    for word in words:
        assert word in message, message
    return message


# the real file

def test_real_spec_loads_in_si_units():
    spec = load_spec(SPEC)
    assert spec.path == SPEC
    assert spec.limits_path == LIMITS
    assert spec.limits["kit"] == "ihp-sg13g2"
    assert spec.rf_hz == pytest.approx(1575.42e6, abs=1)
    assert spec.lo_hz == pytest.approx(1572.42e6, abs=1)
    assert spec.if_hz == pytest.approx(3e6, abs=1)
    assert spec.match_band_hz == pytest.approx((1565e6, 1585e6), abs=1)
    assert spec.source_ohm == 100.0
    assert spec.vdd == 1.2
    assert spec.if_load_c_f == pytest.approx(1e-12)
    assert spec.if_load_r_across_ohm == pytest.approx(20e3)
    assert spec.headroom_v == 0.6
    assert spec.tail_a == pytest.approx(2.16e-3)
    assert spec.bias_a == pytest.approx(60e-6)
    assert spec.cmfb_a == pytest.approx(60e-6)
    assert spec.iref_a == pytest.approx(20e-6)
    assert spec.supply_a == pytest.approx(2.28e-3)


def test_real_spec_keeps_hand_and_bounds_in_file_units():
    spec = load_spec(SPEC)
    assert spec.hand["input_q"] == 2.5
    assert spec.hand["a_node_pf"] == 22.0
    assert len(spec.hand) == len([key for key in KEYS if key.table == "hand"])
    assert spec.bounds["lna_w_um"] == (40.0, 400.0)
    assert spec.bounds["cex_pf"] == (0.0, 1.0)
    assert spec.bounds["lg_turns"] == (2, 8) and isinstance(spec.bounds["lg_turns"][0], int)
    assert isinstance(spec.bounds["mirror_ratio"][0], float)
    assert len(spec.bounds) == 15


def test_spec_is_read_only():
    spec = load_spec(SPEC)
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.vdd = 1.5
    with pytest.raises(TypeError):
        spec.hand["input_q"] = 3.0
    with pytest.raises(TypeError):
        spec.bounds["lna_w_um"] = (1.0, 2.0)


def test_rows_of_the_limits_file():
    spec = load_spec(SPEC)
    row = limit(spec, "supply_current")
    assert (row.max, row.min, row.unit) == (2.5, None, "mA")
    assert spec.limit("lo_high").min == 1619.5926
    assert limit(spec, "lo_low").at["lscale"] == [0.9, 1.0, 1.1]
    assert lscales(spec) == (0.9, 1.0, 1.1)


def test_absent_row_fails_clearly():
    spec = load_spec(SPEC)
    pattern = r"l1_lowif.toml: .*qlmv.limits.toml has no \[\[spec\]\] row named 'lo_mid'"
    with pytest.raises(EggstackError, match=pattern):
        limit(spec, "lo_mid")


def test_lscales_without_a_list_fail(tmp_path):
    spec = load_spec(held_to(tmp_path, ("max = 1525.2474\nunit = \"MHz\"\nat = {lscale = [0.9, 1.0, 1.1]}",
                                        "max = 1525.2474\nunit = \"MHz\"\nat = {lscale = []}")))
    with pytest.raises(EggstackError, match=r"row 'lo_low' .* at.lscale = \[\], not a list of positive numbers"):
        lscales(spec)


def test_declarations_are_whole():
    names = [(key.table, key.key) for key in KEYS]
    assert len(names) == len(set(names))
    assert all(key.unit in UNITS for key in KEYS)
    assert all(key.least < key.greatest for key in KEYS)


def test_no_band_of_its_own(tmp_path):
    """A spec and limits file for another band load: every frequency comes from the files."""
    limits = edited(tmp_path, ("max = 1525.2474", "max = 2364.86"), ("min = 1619.5926", "min = 2511.14"),
                    source=LIMITS, name="limits.toml")
    path = edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"', f'limits = "{limits}"'),
                  ("rf_mhz = 1575.42", "rf_mhz = 2441.0"), ("lo_mhz = 1572.42", "lo_mhz = 2438.0"),
                  ("match_low_mhz = 1565.0", "match_low_mhz = 2400.0"),
                  ("match_high_mhz = 1585.0", "match_high_mhz = 2483.5"))
    spec = load_spec(path)
    assert spec.lo_hz == pytest.approx(2438e6, abs=1)
    assert spec.match_band_hz == pytest.approx((2400e6, 2483.5e6), abs=1)


# files that cannot be read

def test_missing_file_fails(tmp_path):
    with pytest.raises(EggstackError, match="nothere.toml: file not found"):
        load_spec(tmp_path / "nothere.toml")


def test_invalid_toml_fails():
    fails(CASES / "spec_garbled.toml", "not valid TOML")


# tables and keys

def test_missing_table_fails(tmp_path):
    fails(edited(tmp_path, ("[headroom]\nlna_mixer_max_v = 0.6\n", "")), "missing table [headroom]")


def test_table_given_as_a_value_fails(tmp_path):
    path = edited(tmp_path, ("[source]\ndifferential_ohm = 100.0\n", ""),
                  ('limits = "signoff/qlmv.limits.toml"', 'limits = "signoff/qlmv.limits.toml"\nsource = 100.0'))
    fails(path, "source = 100.0 is not a table [source]")


@pytest.mark.parametrize("line, table, key", [
    ("a_node_pf = 22.0\n", "hand", "a_node_pf"),
    ("rf_mhz = 1575.42\n", "band", "rf_mhz"),
    ("iref_ua = 20.0\n", "budget", "iref_ua"),
    ("mirror_ratio = [50.0, 150.0]\n", "bounds", "mirror_ratio"),
])
def test_missing_key_fails(tmp_path, line, table, key):
    fails(edited(tmp_path, (line, "")), f"[{table}] has no '{key}'")


def test_missing_limits_key_fails(tmp_path):
    fails(edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"\n', "")), "has no 'limits'")


def test_typo_in_a_key_fails(tmp_path):
    fails(edited(tmp_path, ("margin_lna_v =", "margin_lan_v =")), "[hand] margin_lan_v is not a known key",
          "did you mean 'margin_lna_v'")


def test_extra_key_fails(tmp_path):
    fails(edited(tmp_path, ("tail_ma = 2.16\n", "tail_ma = 2.16\nspare_ma = 0.1\n")),
          "[budget] spare_ma is not a known key")


def test_unknown_table_fails(tmp_path):
    fails(edited(tmp_path, ("[bounds]", "[bound]")), "unknown table [bound]", "did you mean 'bounds'")


def test_unknown_top_level_key_fails(tmp_path):
    fails(edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"',
                            'limits = "signoff/qlmv.limits.toml"\nkit = "ihp-sg13g2"')), "unknown key 'kit'")


# values

@pytest.mark.parametrize("table, key, value", [
    ("band", "rf_mhz", "'1575.42'"),
    ("supply", "vdd", "true"),
    ("hand", "input_q", "'high'"),
    ("budget", "tail_ma", "[2.1]"),
    ("if_load", "c_per_side_pf", "false"),
    ("hand", "core_loop_gain", "nan"),
])
def test_value_that_is_not_a_number_fails(tmp_path, table, key, value):
    fails(with_value(tmp_path, table, key, value), f"[{table}] {key} = ", "is not a")


def test_boolean_is_not_a_number(tmp_path):
    fails(with_value(tmp_path, "supply", "vdd", "true"), "[supply] vdd = true is not a number")


def test_fraction_for_a_whole_number_fails(tmp_path):
    fails(with_value(tmp_path, "bounds", "lg_turns", "[2.5, 8]"),
          "[bounds] lg_turns = [2.5, 8]: 2.5 is not a whole number")


def test_whole_number_as_float_fails(tmp_path):
    fails(with_value(tmp_path, "bounds", "varactor_units", "[1, 6.0]"), "6.0 is not a whole number")


@pytest.mark.parametrize("table, key, value, words", [
    ("source", "differential_ohm", "0.0", "is not above the minimum 0 ohm"),
    ("if_load", "r_across_kohm", "-20.0", "is not above the minimum 0 kohm"),
    ("if_load", "c_per_side_pf", "-1.0", "is below the minimum 0 pF"),
    ("supply", "vdd", "1.6", "is above the maximum 1.5 V"),
    ("band", "if_mhz", "0.0", "is not above the minimum 0 MHz"),
    ("hand", "core_loop_gain", "0.0", "is not above the minimum 0"),
    ("hand", "lna_gm_over_id", "45.0", "is above the maximum 40 S/A"),
    ("bounds", "varactor_units", "[0, 6]", "0 is below the minimum 1"),
    ("bounds", "load_l_um", "[0.1, 2.0]", "0.1 is below the minimum 0.13 um"),
    ("bounds", "lg_turns", "[2, 12]", "12 is above the maximum 10"),
])
def test_value_out_of_range_fails(tmp_path, table, key, value, words):
    fails(with_value(tmp_path, table, key, value), f"[{table}] {key} = ", words)


@pytest.mark.parametrize("value", ["[40.0]", "[40.0, 400.0, 500.0]", "40.0", "[40.0, 'wide']", "[true, 400.0]",
                                   "[]"])
def test_bounds_not_two_numbers_fail(tmp_path, value):
    fails(with_value(tmp_path, "bounds", "lna_w_um", value), "[bounds] lna_w_um = ", "is not two numbers")


@pytest.mark.parametrize("value", ["[400.0, 40.0]", "[40.0, 40.0]"])
def test_bounds_least_not_below_greatest_fail(tmp_path, value):
    fails(with_value(tmp_path, "bounds", "lna_w_um", value), "[bounds] lna_w_um = ", "is not below the greatest")


# the limits file

def test_missing_limits_file_fails(tmp_path):
    path = edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"', 'limits = "signoff/nothere.limits.toml"'))
    fails(path, "limits = 'signoff/nothere.limits.toml'", str(ROOT / "signoff" / "nothere.limits.toml"),
          "file not found")


def test_limits_path_is_a_folder(tmp_path):
    fails(edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"', 'limits = "signoff"')),
          "limits = 'signoff'", "cannot be read")


def test_garbled_limits_file_fails(tmp_path):
    fails(held_to(tmp_path, ('kit = "ihp-sg13g2"', 'kit = ')), "limits.toml", "not valid TOML")


def test_limits_not_a_path_fails(tmp_path):
    fails(edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"', "limits = 3")), "limits = 3 is not a path")


def test_limits_for_another_kit_fail(tmp_path):
    fails(held_to(tmp_path, ('kit = "ihp-sg13g2"', 'kit = "nokit"')), "limits.toml has kit = 'nokit'")


def test_limits_corner_without_vdd_fails(tmp_path):
    path = edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"',
                             'limits = "tests/cases/limits_garbled_corner.toml"'))
    fails(path, "limits_garbled_corner.toml", "corner tt is incomplete")


def test_limits_without_tuning_rows_fail(tmp_path):
    path = edited(tmp_path, ('limits = "signoff/qlmv.limits.toml"',
                             'limits = "tests/cases/study_limits_no_tuning.toml"'))
    fails(path, "study_limits_no_tuning.toml has no [[spec]] row named 'lo_high'")


def test_supply_row_in_other_units_fails(tmp_path):
    fails(held_to(tmp_path, ('max = 2.5\nunit = "mA"', 'max = 2.5\nunit = "mW"')),
          "row 'supply_current'", "unit 'mW'")


# targets that contradict each other

def test_vdd_off_the_corners_fails(tmp_path):
    fails(with_value(tmp_path, "supply", "vdd", "1.1"), "[supply] vdd = 1.1",
          "corner tt (1.2 V), slow (1.2 V), fast (1.2 V)")


def test_vdd_off_one_corner_fails(tmp_path):
    path = held_to(tmp_path, ('process = "ss"\nvdd = 1.2', 'process = "ss"\nvdd = 1.08'))
    message = fails(path, "[supply] vdd = 1.2", "corner slow (1.08 V)")
    assert "tt" not in message.split("corner")[1]


def test_lo_outside_the_tuning_rows_fails(tmp_path):
    fails(with_value(tmp_path, "band", "lo_mhz", "1500.0"), "[band] lo_mhz = 1500.0", "lo_low (max 1525.2474 MHz)",
          "lo_high (min 1619.5926 MHz)")


def shifted(tmp_path, lo, low, high):
    """The spec moved to another LO, with RF, IF and match band kept consistent."""
    return with_values(tmp_path, {("band", "lo_mhz"): lo, ("band", "rf_mhz"): f"{float(lo) + 3:.4f}",
                                  ("band", "match_low_mhz"): low, ("band", "match_high_mhz"): high}, design=SPEC)


@pytest.mark.parametrize("lo", ["1525.2474", "1619.5926"])
def test_lo_at_the_tuning_rows_passes(tmp_path, lo):
    assert load_spec(shifted(tmp_path, lo, "1500.0", "1650.0")).lo_hz == pytest.approx(float(lo) * 1e6, abs=1)


@pytest.mark.parametrize("lo", ["1525.2", "1619.6"])
def test_lo_just_past_the_tuning_rows_fails(tmp_path, lo):
    fails(shifted(tmp_path, lo, "1500.0", "1650.0"), f"[band] lo_mhz = {lo} is outside the tuning range")


@pytest.mark.parametrize("value, off", [("3.0011", "+1.100 kHz"), ("2.9989", "-1.100 kHz")])
def test_if_off_by_just_over_1_khz_fails(tmp_path, value, off):
    fails(with_value(tmp_path, "band", "if_mhz", value), f"[band] if_mhz = {value} is not rf_mhz - lo_mhz",
          f"off by {off}")


@pytest.mark.parametrize("value", ["3.0009", "2.9991"])
def test_if_off_by_under_1_khz_passes(tmp_path, value):
    assert load_spec(with_value(tmp_path, "band", "if_mhz", value)).if_hz == pytest.approx(float(value) * 1e6)


@pytest.mark.parametrize("table, key, value", [
    ("band", "match_high_mhz", "1575.0"),
    ("band", "match_low_mhz", "1576.0"),
    ("band", "match_low_mhz", "1590.0"),
])
def test_match_band_without_the_rf_fails(tmp_path, table, key, value):
    fails(with_value(tmp_path, table, key, value), "[band] match_low_mhz", "match_high_mhz",
          "is not a band that contains rf_mhz = 1575.42")


def test_match_band_edge_at_the_rf_passes(tmp_path):
    spec = load_spec(with_value(tmp_path, "band", "match_high_mhz", "1575.42"))
    assert spec.match_band_hz[1] == pytest.approx(1575.42e6)


def test_headroom_at_the_supply_fails(tmp_path):
    fails(with_value(tmp_path, "headroom", "lna_mixer_max_v", "1.2"),
          "[headroom] lna_mixer_max_v = 1.2 is not below [supply] vdd = 1.2")


def test_headroom_just_below_the_supply_passes(tmp_path):
    assert load_spec(with_value(tmp_path, "headroom", "lna_mixer_max_v", "1.19")).headroom_v == 1.19


def test_budget_just_above_the_supply_row_fails(tmp_path):
    fails(with_value(tmp_path, "budget", "tail_ma", "2.39"),
          "[budget] tail_ma + bias_ma + cmfb_ma = 2.51 mA is not below the max 2.5 mA",
          "supply_current")


def test_budget_just_below_the_supply_row_passes(tmp_path):
    assert load_spec(with_value(tmp_path, "budget", "tail_ma", "2.37")).supply_a == pytest.approx(2.49e-3)


def test_budget_counts_the_reference_current(tmp_path):
    fails(with_value(tmp_path, "budget", "iref_ua", "300.0"), "iref_ua = 300.0 does not fit in bias_ma = 0.06")
    assert load_spec(with_value(tmp_path, "budget", "iref_ua", "60.0")).iref_a == pytest.approx(60e-6)
    fails(with_value(tmp_path, "budget", "iref_ua", "60.1"), "iref_ua = 60.1 does not fit in bias_ma = 0.06")


def test_module_has_no_band_constant():
    text = (ROOT / "eggstack" / "spec.py").read_text()
    for figure in ("1575", "1572", "1565", "1585", "1525", "1619"):
        assert figure not in text
    assert specmodule.IF_TOLERANCE_HZ == 1e3
