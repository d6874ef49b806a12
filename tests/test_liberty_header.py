import dataclasses
import os
import re
from pathlib import Path

import pytest

from whirl import corners, devices
from whirl.kits import LIBERTY_ATTRIBUTES, LIBERTY_THRESHOLDS, KitError, read_liberty_header

CASES = Path(__file__).parent / "cases" / "liberty"
GOOD = CASES / "good_header.lib"

# header field and edge of each threshold attribute
THRESHOLD_FIELDS = {
    attribute: (field, edge)
    for field, pair in LIBERTY_THRESHOLDS.items()
    for attribute, edge in zip(pair, ("rise", "fall"))
}


def numbered(path, text):
    # 1-based numbers of the lines that start with `text` once stripped
    lines = Path(path).read_text().splitlines()
    return [index + 1 for index, line in enumerate(lines) if line.strip().startswith(text)]


def variant(target, old, new):
    # Copy of the good case with the library-level statement starting `old`,
    # continued lines and all, replaced by the lines of `new`. Library-level
    # lines are the ones indented by two spaces.
    lines = GOOD.read_text().splitlines()
    (line,) = [index + 1 for index, text in enumerate(lines) if text.startswith(f"  {old}")]
    end = line
    while lines[end - 1].endswith("\\"):
        end += 1
    lines[line - 1:end] = new.splitlines()
    target.write_text("\n".join(lines) + "\n")
    return line


def cell_line(path):
    (line,) = numbered(path, "cell (")
    return line


def attribute_on(text, attribute):
    return re.match(rf"\s*{attribute}\s*[:(]", text) is not None


# kit headers

@pytest.mark.parametrize("kit, volts", [("sky130A", 1.8), ("ihp-sg13g2", 1.2)])
def test_kit_header(kit, volts):
    header = devices.liberty_header(kit)
    assert header.input_threshold == {"rise": 0.5, "fall": 0.5}
    assert header.output_threshold == {"rise": 0.5, "fall": 0.5}
    assert header.slew_lower == pytest.approx({"rise": 0.2, "fall": 0.2})
    assert header.slew_upper == pytest.approx({"rise": 0.8, "fall": 0.8})
    assert header.slew_derate == 1.0
    assert header.time_unit_s == pytest.approx(1e-9)
    assert header.capacitance_unit_f == pytest.approx(1e-12)
    assert header.voltage_unit_v == 1.0
    assert header.nom_voltage == pytest.approx(volts)
    assert header.nom_temperature == 25.0
    assert devices.nominal_voltage(kit) == header.nom_voltage


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_kit_sources_point_at_attributes(kit):
    header = devices.liberty_header(kit)
    assert set(header.sources) == set(LIBERTY_ATTRIBUTES)
    for attribute, source in header.sources.items():
        path, line = source.rsplit(":", 1)
        assert path == corners.corner(kit).liberty
        text = (Path(os.environ["PDK_ROOT"]) / path).read_text().splitlines()[int(line) - 1]
        assert attribute_on(text, attribute), f"{source} reads '{text}'"


# good case

def test_good_case():
    header = read_liberty_header(GOOD)
    assert header.path == GOOD
    assert header.input_threshold == {"rise": 0.4, "fall": 0.6}
    assert header.output_threshold == {"rise": 0.45, "fall": 0.55}
    assert header.slew_lower == {"rise": 0.1, "fall": 0.3}
    assert header.slew_upper == {"rise": 0.9, "fall": 0.7}
    assert header.slew_derate == 0.5
    assert header.time_unit_s == pytest.approx(1e-12)
    assert header.capacitance_unit_f == pytest.approx(1e-15)
    assert header.voltage_unit_v == 1.0
    assert header.nom_voltage == 1.5
    assert header.nom_temperature == -40.0


def test_good_case_sources():
    header = read_liberty_header(GOOD)
    lines = GOOD.read_text().splitlines()
    for attribute, source in header.sources.items():
        path, line = source.rsplit(":", 1)
        assert path == str(GOOD)
        assert attribute_on(lines[int(line) - 1], attribute)
    assert header.sources["nom_temperature"] == f"{GOOD}:{numbered(GOOD, 'nom_temperature')[0]}"


def test_cell_without_space(tmp_path):
    target = tmp_path / "tight.lib"
    variant(target, "cell (whirl_inv) {", "cell(whirl_inv){")
    header = read_liberty_header(target)
    assert dataclasses.replace(header, path=GOOD, sources={}) == dataclasses.replace(read_liberty_header(GOOD), sources={})


def test_binary_after_header_is_not_read(tmp_path):
    target = tmp_path / "binary.lib"
    target.write_bytes(GOOD.read_bytes() + b"\xff\xfe\x00\x81 } } {{ \"\n" * 1000)
    assert read_liberty_header(target).nom_voltage == 1.5


def test_millivolt_unit(tmp_path):
    target = tmp_path / "millivolt.lib"
    text = GOOD.read_text().replace('voltage_unit : "1V";', 'voltage_unit : "1mV";')
    target.write_text(text.replace("nom_voltage : 1.5;", "nom_voltage : 1500;"))
    header = read_liberty_header(target)
    assert header.voltage_unit_v == 1e-3
    assert header.nom_voltage == pytest.approx(1.5)


# committed bad cases

def test_missing_threshold_case():
    path = CASES / "missing_threshold.lib"
    message = f"{path}:{cell_line(path)}: header has no output_threshold_pct_fall"
    with pytest.raises(KitError, match=re.escape(message)):
        read_liberty_header(path)


def test_garbled_threshold_case():
    path = CASES / "garbled_threshold.lib"
    (line,) = numbered(path, "slew_lower_threshold_pct_rise")
    with pytest.raises(KitError, match=re.escape(f"{path}:{line}: slew_lower_threshold_pct_rise 'abc'")):
        read_liberty_header(path)


# missing attributes

@pytest.mark.parametrize("attribute", LIBERTY_ATTRIBUTES)
def test_missing_attribute(tmp_path, attribute):
    target = tmp_path / "missing.lib"
    variant(target, f"{attribute} ", "")
    message = f"{target}:{cell_line(target)}: header has no {attribute}"
    with pytest.raises(KitError, match=re.escape(message)):
        read_liberty_header(target)


def test_missing_attribute_without_cells(tmp_path):
    # the header then runs to the last line of the file
    target = tmp_path / "nocells.lib"
    lines = GOOD.read_text().splitlines()
    lines = lines[:cell_line(GOOD) - 1] + ["}", ""]
    target.write_text("\n".join(line for line in lines if "slew_derate" not in line) + "\n")
    last = len(target.read_text().splitlines())
    with pytest.raises(KitError, match=re.escape(f"{target}:{last}: header has no slew_derate_from_library")):
        read_liberty_header(target)


# threshold limits

@pytest.mark.parametrize("attribute, value, passes", [
    ("input_threshold_pct_rise", "0", False),
    ("input_threshold_pct_rise", "0.001", True),
    ("input_threshold_pct_rise", "99.999", True),
    ("input_threshold_pct_rise", "100", False),
    ("output_threshold_pct_fall", "-5", False),
    ("slew_lower_threshold_pct_fall", "0", False),
    ("slew_lower_threshold_pct_fall", "0.001", True),
    ("slew_upper_threshold_pct_rise", "99.999", True),
    ("slew_upper_threshold_pct_rise", "100", False),
])
def test_threshold_limits(tmp_path, attribute, value, passes):
    target = tmp_path / "limit.lib"
    line = variant(target, f"{attribute} ", f"  {attribute} : {value};")
    if passes:
        field, edge = THRESHOLD_FIELDS[attribute]
        assert getattr(read_liberty_header(target), field)[edge] == pytest.approx(float(value) / 100)
        return
    with pytest.raises(KitError, match=re.escape(f"{target}:{line}: {attribute} {value} is not between 0 and 100")):
        read_liberty_header(target)


@pytest.mark.parametrize("lower, value", [
    ("slew_lower_threshold_pct_rise", "90"),
    ("slew_lower_threshold_pct_rise", "95"),
    ("slew_lower_threshold_pct_fall", "70"),
])
def test_lower_slew_not_below_upper(tmp_path, lower, value):
    target = tmp_path / "window.lib"
    line = variant(target, f"{lower} ", f"  {lower} : {value};")
    (upper_line,) = numbered(target, lower.replace("lower", "upper"))
    with pytest.raises(KitError, match=re.escape(f"{target}:{line}: {lower}") + f".* at line {upper_line}$"):
        read_liberty_header(target)


# garbled values

@pytest.mark.parametrize("old, new", [
    ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise : abc;"),
    ("input_threshold_pct_fall", "input_threshold_pct_fall : 50 60;"),
    ("input_threshold_pct_fall", "input_threshold_pct_fall : nan;"),
    ("output_threshold_pct_rise", "output_threshold_pct_rise : ;"),
    ("output_threshold_pct_rise", "output_threshold_pct_rise (45);"),
    ("time_unit", 'time_unit : "1xs";'),
    ("time_unit", 'time_unit : "ns";'),
    ("time_unit", 'time_unit : "0ns";'),
    ("voltage_unit", 'voltage_unit : "1kV";'),
    ("capacitive_load_unit", "capacitive_load_unit (1, uf);"),
    ("capacitive_load_unit", "capacitive_load_unit (0, pf);"),
    ("capacitive_load_unit", "capacitive_load_unit (1);"),
    ("capacitive_load_unit", "capacitive_load_unit : 1pf;"),
    ("slew_derate_from_library", "slew_derate_from_library : 0;"),
    ("slew_derate_from_library", "slew_derate_from_library : -1;"),
    ("nom_voltage", "nom_voltage : 0;"),
    ("nom_voltage", "nom_voltage : -1.5;"),
    ("nom_voltage", "nom_voltage : 1.5V;"),
    ("nom_temperature", "nom_temperature : hot;"),
])
def test_garbled_value(tmp_path, old, new):
    target = tmp_path / "garbled.lib"
    line = variant(target, f"{old} ", "  " + new)
    with pytest.raises(KitError, match=re.escape(f"{target}:{line}: ") + f".*{old}"):
        read_liberty_header(target)


# duplicates and structure

def test_attribute_twice(tmp_path):
    target = tmp_path / "twice.lib"
    first = variant(target, "time_unit ", '  time_unit : "1ps";\n  time_unit : "1ns";')
    message = f"{target}:{first + 1}: time_unit given again, first at line {first}"
    with pytest.raises(KitError, match=re.escape(message)):
        read_liberty_header(target)


def test_attribute_twice_in_nested_groups_is_ignored(tmp_path):
    target = tmp_path / "nested.lib"
    variant(target, "operating_conditions", "  operating_conditions (decoy) {\n    nom_temperature : 9;\n    slew_derate_from_library : 7;")
    header = read_liberty_header(target)
    assert (header.nom_voltage, header.nom_temperature, header.slew_derate) == (1.5, -40.0, 0.5)


def test_missing_file(tmp_path):
    with pytest.raises(KitError, match=r"absent\.lib: file not found"):
        read_liberty_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("text", [
    "",
    "/* only a comment */\n",
    'time_unit : "1ns";\nnom_voltage : 1.8;\n',
    "cell (whirl_inv) {\n}\n",
])
def test_no_library_group(tmp_path, text):
    target = tmp_path / "nolibrary.lib"
    target.write_text(text)
    with pytest.raises(KitError, match=re.escape(f"{target}") + r".*no library group"):
        read_liberty_header(target)


def test_string_left_open(tmp_path):
    target = tmp_path / "open.lib"
    line = variant(target, "date ", '  date : "$Date: noon $;')
    with pytest.raises(KitError, match=re.escape(f"{target}:{line}: string without a closing quote")):
        read_liberty_header(target)


def test_comment_left_open(tmp_path):
    target = tmp_path / "open.lib"
    lines = GOOD.read_text().splitlines()[:cell_line(GOOD) - 1] + ["  /* never closed", "}"]
    target.write_text("\n".join(lines) + "\n")
    message = f"{target}:{len(lines) - 1}: comment without a closing '*/'"
    with pytest.raises(KitError, match=re.escape(message)):
        read_liberty_header(target)
