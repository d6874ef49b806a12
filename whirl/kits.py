import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom_um: float
    top_um: float
    permittivity: float


@dataclass(frozen=True)
class Stack:
    kit: str
    layer: str
    corner: str
    thickness_um: float
    height_um: float
    sheet_ohm: float
    permittivity: float
    min_width_um: float
    min_spacing_um: float
    dielectrics: tuple[Dielectric, ...]
    sources: dict
    area_cap_af_um2: float | None = None
    fringe_cap_af_um: float | None = None
    sidewall_cap: tuple[float, float] | None = None


KITS: tuple[str, ...] = ("sky130A", "ihp-sg13g2")

ROUTE_LAYERS = {"sky130A": "met5", "ihp-sg13g2": "TopMetal2"}
CORNERS = {
    "sky130A": ("typical", "hrhc", "hrlc", "lrhc", "lrlc"),
    "ihp-sg13g2": ("typical",),
}

# vacuum permittivity in aF/um (8.8541878128e-12 F/m)
EPSILON_0_AF_UM = 8.8541878128

LEF_TOLERANCE = 0.05

KIT_FILES = {
    "sky130A": {
        "magic": "libs.tech/magic/sky130A.tech",
        "lef_nom": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
        "lef_min": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef",
        "lef_max": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef",
    },
    "ihp-sg13g2": {
        "itf": "libs.tech/parasitics/itf/sg13g2_typ.itf",
    },
}

# magic names the corners as extract style variants, "()" being the default
MAGIC_VARIANTS = {"typical": "", "hrhc": "hrhc", "hrlc": "hrlc", "lrhc": "lrhc", "lrlc": "lrlc"}

# sheet resistance corner of each magic corner in the hd tech LEFs
LEF_CORNERS = {"typical": "lef_nom", "hrhc": "lef_max", "hrlc": "lef_max", "lrhc": "lef_min", "lrlc": "lef_min"}


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {value} is not a folder")
    return root


def read_stack(kit: str, corner: str = "typical", files: dict | None = None) -> Stack:
    """Read the route-layer stack of a kit from its files under $PDK_ROOT.

    Tests can point single files elsewhere with `files`, a dict from role to
    path. The roles are "magic", "lef_nom", "lef_min" and "lef_max" for
    sky130A and "itf" for ihp-sg13g2; roles left out are read from the kit.
    Each entry of `sources` is "path:line", with the path relative to
    $PDK_ROOT when the file lies under it. A value summed over several lines
    (the ihp-sg13g2 height and permittivity) gives "path:first-last", and the
    sky130A permittivity cites its area capacitance line. For sky130A the
    extra key "lef_sheet_ohm" names the LEF line the sheet resistance was
    checked against.
    """
    _check_kit(kit)
    if corner not in CORNERS[kit]:
        raise KitError(f"unknown corner '{corner}' for {kit}; known corners: {', '.join(CORNERS[kit])}")
    paths = _kit_files(kit, files)
    if kit == "sky130A":
        return _read_sky130(corner, paths)
    return _read_ihp(corner, paths)


def lef_sheet_resistance(kit: str = "sky130A", files: dict | None = None) -> dict[str, float]:
    """Sheet resistance of met5 in ohm per square from the nom, min and max hd tech LEFs.

    `files` overrides the "lef_nom", "lef_min" and "lef_max" paths as in read_stack.
    """
    _check_kit(kit)
    if kit != "sky130A":
        raise KitError(f"no tech LEF sheet resistance is read for {kit}; only sky130A has one")
    paths = _kit_files(kit, files)
    return {name: _read_lef_layer(paths[f"lef_{name}"], "met5")["rpersq"][0] for name in ("nom", "min", "max")}


def _check_kit(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}'; known kits: {', '.join(KITS)}")


def _kit_files(kit, files):
    files = dict(files or {})
    unknown = set(files) - set(KIT_FILES[kit])
    if unknown:
        raise KitError(f"unknown file roles for {kit}: {', '.join(sorted(unknown))}; known: {', '.join(KIT_FILES[kit])}")
    paths = {}
    for role, relative in KIT_FILES[kit].items():
        if role in files:
            paths[role] = Path(files[role])
            continue
        folder = pdk_root() / kit
        if not folder.is_dir():
            raise KitError(f"kit folder {folder} is missing")
        paths[role] = folder / relative
    return paths


def _display(path):
    path = Path(path)
    value = os.environ.get("PDK_ROOT", "")
    if value:
        try:
            return str(path.resolve().relative_to(Path(value).resolve()))
        except ValueError:
            pass
    return str(path)


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{_display(path)}: file not found")
    return path.read_text(encoding="utf-8", errors="replace").splitlines()


def _number(text, path, line, what):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{_display(path)}:{line}: {what} '{text}' is not a number") from None


# sky130A

def _read_sky130(corner, paths):
    magic = paths["magic"]
    values = _read_magic_extract(magic, MAGIC_VARIANTS[corner])
    height, thickness = values["height"][0]
    height_line = values["height"][1]
    sheet_mohm, sheet_line = values["resist"]
    area_cap, area_line = values["areacap"]
    fringe_cap, fringe_line = values["perimeter"]
    sidewall, sidewall_line = values["sidewall"]

    lef_role = LEF_CORNERS[corner]
    lef_path = paths[lef_role]
    lef_rpersq, lef_line = _read_lef_layer(lef_path, "met5")["rpersq"]
    sheet_ohm = sheet_mohm / 1000.0
    if abs(sheet_ohm - lef_rpersq) > LEF_TOLERANCE * lef_rpersq:
        raise KitError(
            f"met5 sheet resistance of corner {corner} disagrees by more than {LEF_TOLERANCE:.0%}: "
            f"{sheet_mohm:g} mohm at {_display(magic)}:{sheet_line} against RPERSQ {lef_rpersq:g} ohm "
            f"at {_display(lef_path)}:{lef_line}"
        )

    nominal = _read_lef_layer(paths["lef_nom"], "met5")
    min_width, width_line = nominal["width"]
    min_spacing, spacing_line = nominal["spacing"]

    permittivity = area_cap * height / EPSILON_0_AF_UM
    magic_name = _display(magic)
    nominal_name = _display(paths["lef_nom"])
    sources = {
        "height_um": f"{magic_name}:{height_line}",
        "thickness_um": f"{magic_name}:{height_line}",
        "sheet_ohm": f"{magic_name}:{sheet_line}",
        "permittivity": f"{magic_name}:{area_line}",
        "area_cap_af_um2": f"{magic_name}:{area_line}",
        "fringe_cap_af_um": f"{magic_name}:{fringe_line}",
        "sidewall_cap": f"{magic_name}:{sidewall_line}",
        "min_width_um": f"{nominal_name}:{width_line}",
        "min_spacing_um": f"{nominal_name}:{spacing_line}",
        "lef_sheet_ohm": f"{_display(lef_path)}:{lef_line}",
    }
    return Stack(
        kit="sky130A",
        layer="met5",
        corner=corner,
        thickness_um=thickness,
        height_um=height,
        sheet_ohm=sheet_ohm,
        permittivity=permittivity,
        min_width_um=min_width,
        min_spacing_um=min_spacing,
        dielectrics=(Dielectric("oxide", 0.0, height + thickness, permittivity),),
        sources=sources,
        area_cap_af_um2=area_cap,
        fringe_cap_af_um=fringe_cap,
        sidewall_cap=sidewall,
    )


def _magic_statements(path):
    lines = _read_lines(path)
    statement, start = "", None
    for number, line in enumerate(lines, 1):
        if start is None:
            if line.lstrip().startswith("#"):
                continue
            start = number
        if line.endswith("\\"):
            statement += line[:-1] + " "
            continue
        yield start, (statement + line).split()
        statement, start = "", None
    if start is not None:
        yield start, statement.split()


def _parse_variants(words, path, line):
    text = "".join(words)
    if text == "*":
        return None
    names = []
    for item in text.split(","):
        match = re.fullmatch(r"\((\w*)\)", item)
        if not match:
            raise KitError(f"{_display(path)}:{line}: garbled variants list '{text}'")
        names.append(match.group(1))
    return set(names)


MAGIC_KEYS = {
    # keyword: (leading words that select met5, count of values)
    "height": (["allm5"], 2),
    "resist": (["(allm5)/metal5"], 1),
    "defaultareacap": (["allm5", "metal5"], 1),
    "defaultperimeter": (["allm5", "metal5"], 1),
    "defaultsidewall": (["allm5", "metal5"], 2),
}
MAGIC_NAMES = {"height": "height", "resist": "resist", "defaultareacap": "areacap",
               "defaultperimeter": "perimeter", "defaultsidewall": "sidewall"}


def _read_magic_extract(path, variant):
    # sections are flat: a name line, its body and a closing "end"
    section = None
    extract_seen = False
    style = None
    style_seen = False
    active = None
    found = {}
    for line, words in _magic_statements(path):
        if not words:
            continue
        if section is None:
            section = words[0]
            if section == "extract":
                if extract_seen:
                    raise KitError(f"{_display(path)}:{line}: second extract section")
                extract_seen = True
            continue
        if words == ["end"]:
            section = None
            style = None
            continue
        if section != "extract":
            continue

        if words[0] == "style":
            style = words[1] if len(words) > 1 else None
            active = None
            if style != "ngspice":
                continue
            if style_seen:
                raise KitError(f"{_display(path)}:{line}: second extract style ngspice")
            style_seen = True
            if len(words) > 2:
                if words[2] != "variants":
                    raise KitError(f"{_display(path)}:{line}: garbled style line")
                offered = _parse_variants(words[3:], path, line)
                if offered is not None and variant not in offered:
                    raise KitError(f"{_display(path)}:{line}: style ngspice has no variant ({variant})")
            elif variant:
                raise KitError(f"{_display(path)}:{line}: style ngspice has no variant ({variant})")
            continue
        if style != "ngspice":
            continue

        if words[0] == "variants":
            active = _parse_variants(words[1:], path, line)
            continue
        if words[0] not in MAGIC_KEYS:
            continue
        selector, count = MAGIC_KEYS[words[0]]
        if words[1:1 + len(selector)] != selector:
            continue
        arguments = words[1 + len(selector):]
        if len(arguments) != count:
            raise KitError(f"{_display(path)}:{line}: garbled {words[0]} line, expected {count} values")
        numbers = tuple(_number(text, path, line, words[0]) for text in arguments)
        if active is not None and variant not in active:
            continue
        name = MAGIC_NAMES[words[0]]
        if name in found:
            raise KitError(
                f"{_display(path)}:{line}: met5 {words[0]} given again for variant ({variant}), "
                f"first at line {found[name][1]}"
            )
        found[name] = (numbers if len(numbers) > 1 else numbers[0], line)

    if not extract_seen:
        raise KitError(f"{_display(path)}: no extract section")
    if not style_seen:
        raise KitError(f"{_display(path)}: no extract style ngspice")
    for keyword, name in MAGIC_NAMES.items():
        if name not in found:
            raise KitError(f"{_display(path)}: no met5 {keyword} line for variant ({variant}) in style ngspice")
    return found


def _read_lef_layer(path, layer):
    lines = _read_lines(path)
    cleaned = [line.split("#", 1)[0].split() for line in lines]

    # a layer definition opens with "LAYER name" and no semicolon; the
    # "LAYER name ;" lines inside via definitions are references only
    starts = [number for number, words in enumerate(cleaned, 1) if words == ["LAYER", layer]]
    if not starts:
        raise KitError(f"{_display(path)}: no LAYER {layer} block")
    if len(starts) > 1:
        raise KitError(f"{_display(path)}:{starts[1]}: second LAYER {layer} block, first at line {starts[0]}")
    start_line = starts[0]
    ends = [number for number, words in enumerate(cleaned, 1) if number > start_line and words == ["END", layer]]
    if not ends:
        raise KitError(f"{_display(path)}:{start_line}: LAYER {layer} block has no END {layer}")

    # statements end at a semicolon and can span lines
    statements, current = [], []
    for number in range(start_line + 1, ends[0]):
        for word in cleaned[number - 1]:
            pieces = word.split(";")
            for index, piece in enumerate(pieces):
                if piece:
                    current.append((number, piece))
                if index < len(pieces) - 1 and current:
                    statements.append(current)
                    current = []
    if current:
        raise KitError(f"{_display(path)}:{current[0][0]}: statement without ';' in LAYER {layer}")

    found = {}

    def keep(name, value, number):
        if name in found:
            raise KitError(f"{_display(path)}:{number}: {name} of {layer} given again, first at line {found[name][1]}")
        found[name] = (value, number)

    for statement in statements:
        words = [word for _, word in statement]
        number = statement[0][0]
        if words[0] == "WIDTH":
            if len(words) != 2:
                raise KitError(f"{_display(path)}:{number}: garbled WIDTH statement")
            keep("width", _number(words[1], path, number, "WIDTH"), number)
        elif words[0] == "SPACINGTABLE":
            if "WIDTH" not in words or len(words) < words.index("WIDTH") + 3:
                raise KitError(f"{_display(path)}:{number}: SPACINGTABLE without a WIDTH row")
            index = words.index("WIDTH")
            row_line = statement[index][0]
            if _number(words[index + 1], path, row_line, "SPACINGTABLE width") != 0:
                raise KitError(f"{_display(path)}:{row_line}: first SPACINGTABLE row is not WIDTH 0")
            keep("spacing", _number(words[index + 2], path, row_line, "SPACINGTABLE spacing"), row_line)
        elif words[:2] == ["RESISTANCE", "RPERSQ"]:
            if len(words) != 3:
                raise KitError(f"{_display(path)}:{number}: garbled RESISTANCE RPERSQ statement")
            keep("rpersq", _number(words[2], path, number, "RPERSQ"), number)
    for name, keyword in (("width", "WIDTH"), ("spacing", "SPACINGTABLE"), ("rpersq", "RESISTANCE RPERSQ")):
        if name not in found:
            raise KitError(f"{_display(path)}:{start_line}: LAYER {layer} has no {keyword}")
    return found


# ihp-sg13g2

ITF_IGNORED = {"TECHNOLOGY", "VIA"}
ITF_NUMBERS = {"THICKNESS", "ER", "WMIN", "SMIN", "RPSQ"}


def _read_itf(path):
    layers = []
    for number, line in enumerate(_read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith("$"):
            continue
        keyword = text.split()[0]
        if keyword == "TECHNOLOGY":
            if not re.fullmatch(r"TECHNOLOGY\s*=\s*\S+", text):
                raise KitError(f"{_display(path)}:{number}: garbled TECHNOLOGY line")
            continue
        if keyword not in ITF_IGNORED | {"DIELECTRIC", "CONDUCTOR"}:
            raise KitError(f"{_display(path)}:{number}: unknown keyword '{keyword}'")
        match = re.fullmatch(r"(\w+)\s+(\S+)\s*\{([^{}]*)\}", text)
        if not match:
            raise KitError(f"{_display(path)}:{number}: garbled {keyword} line, expected '{keyword} name {{...}}'")
        if keyword in ITF_IGNORED:
            continue
        body = match.group(3)
        if not re.fullmatch(r"\s*(\w+\s*=\s*[^\s=]+\s*)*", body):
            raise KitError(f"{_display(path)}:{number}: garbled parameters in {keyword} {match.group(2)}")
        parameters = {}
        for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", body):
            if key in parameters:
                raise KitError(f"{_display(path)}:{number}: {key} given twice")
            parameters[key] = _number(value, path, number, key) if key in ITF_NUMBERS else value
        required = ("THICKNESS", "ER") if keyword == "DIELECTRIC" else ("THICKNESS",)
        for key in required:
            if key not in parameters:
                raise KitError(f"{_display(path)}:{number}: {keyword} {match.group(2)} has no {key}")
        layers.append((keyword, match.group(2), parameters, number))
    return layers


def _read_ihp(corner, paths):
    path = paths["itf"]
    name = _display(path)
    layer = ROUTE_LAYERS["ihp-sg13g2"]
    layers = _read_itf(path)

    # the ITF lists the stack from the top down
    positions = [index for index, entry in enumerate(layers) if entry[:2] == ("CONDUCTOR", layer)]
    if not positions:
        raise KitError(f"{name}: no CONDUCTOR {layer}")
    if len(positions) > 1:
        raise KitError(f"{name}:{layers[positions[1]][3]}: CONDUCTOR {layer} given again, first at line {layers[positions[0]][3]}")
    position = positions[0]
    _, _, conductor, conductor_line = layers[position]
    for key in ("WMIN", "SMIN", "RPSQ"):
        if key not in conductor:
            raise KitError(f"{name}:{conductor_line}: CONDUCTOR {layer} has no {key}")

    below = [entry for entry in layers[position + 1:] if entry[0] == "DIELECTRIC"]
    above = [entry for entry in layers[:position] if entry[0] == "DIELECTRIC"]
    if not below:
        raise KitError(f"{name}:{conductor_line}: no DIELECTRIC below CONDUCTOR {layer}")
    height = sum(entry[2]["THICKNESS"] for entry in below)
    for entry in below:
        if entry[2]["ER"] <= 0 or entry[2]["THICKNESS"] <= 0:
            raise KitError(f"{name}:{entry[3]}: DIELECTRIC {entry[1]} needs positive THICKNESS and ER")
    permittivity = height / sum(entry[2]["THICKNESS"] / entry[2]["ER"] for entry in below)

    # air at the top of the listing is the default above the stack
    while above and above[0][2]["ER"] == 1.0:
        above = above[1:]
    dielectrics = [Dielectric("below", 0.0, height, permittivity)]
    bottom = height
    for _, dielectric_name, parameters, _ in reversed(above):
        top = bottom + parameters["THICKNESS"]
        dielectrics.append(Dielectric(dielectric_name, bottom, top, parameters["ER"]))
        bottom = top

    span = f"{name}:{below[0][3]}-{below[-1][3]}"
    sources = {
        "thickness_um": f"{name}:{conductor_line}",
        "height_um": span,
        "sheet_ohm": f"{name}:{conductor_line}",
        "permittivity": span,
        "min_width_um": f"{name}:{conductor_line}",
        "min_spacing_um": f"{name}:{conductor_line}",
    }
    return Stack(
        kit="ihp-sg13g2",
        layer=layer,
        corner=corner,
        thickness_um=conductor["THICKNESS"],
        height_um=height,
        sheet_ohm=conductor["RPSQ"],
        permittivity=permittivity,
        min_width_um=conductor["WMIN"],
        min_spacing_um=conductor["SMIN"],
        dielectrics=tuple(dielectrics),
        sources=sources,
    )


# Liberty headers

LIBERTY_THRESHOLDS = {
    "input_threshold": ("input_threshold_pct_rise", "input_threshold_pct_fall"),
    "output_threshold": ("output_threshold_pct_rise", "output_threshold_pct_fall"),
    "slew_lower": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
    "slew_upper": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
}
LIBERTY_PERCENTS = tuple(attribute for pair in LIBERTY_THRESHOLDS.values() for attribute in pair)
# read where given, as the corner of a library is checked against it
LIBERTY_OPTIONAL = ("default_operating_conditions",)
LIBERTY_ATTRIBUTES = LIBERTY_PERCENTS + (
    "slew_derate_from_library",
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "nom_voltage",
    "nom_temperature",
)

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
VOLTAGE_UNITS = {"mV": 1e-3, "V": 1.0}

LIBERTY_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LIBERTY_PUNCTUATION = "(){}:;,"


@dataclass(frozen=True)
class LibertyHeader:
    path: Path
    input_threshold: dict[str, float]
    output_threshold: dict[str, float]
    slew_lower: dict[str, float]
    slew_upper: dict[str, float]
    slew_derate: float
    time_unit_s: float
    capacitance_unit_f: float
    voltage_unit_v: float
    nom_voltage: float
    nom_temperature: float
    sources: dict[str, str]
    operating_conditions: str | None = None  # default_operating_conditions, where given

    def ramp_s(self, edge: str, transition_s: float) -> float:
        """Full swing time of a straight ramp whose time between the slew thresholds is the transition."""
        return transition_s * self.slew_derate / (self.slew_upper[edge] - self.slew_lower[edge])


def read_liberty_header(path) -> LibertyHeader:
    """Read the library attributes of a Liberty file that come before its first cell group.

    Thresholds are fractions of the swing, nom_voltage is in volts and
    nom_temperature in degrees Celsius. `sources` maps each Liberty attribute
    name to "path:line", with the path shown as in read_stack.
    """
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{_display(path)}: file not found")
    with path.open(encoding="utf-8", errors="replace") as handle:
        found, end_line = _liberty_library_attributes(_liberty_tokens(handle, path), path)
    name = _display(path)
    for attribute in LIBERTY_ATTRIBUTES:
        if attribute not in found:
            raise KitError(f"{name}:{end_line}: header has no {attribute}")

    # thresholds in percent
    percent = {}
    for attribute in LIBERTY_PERCENTS:
        text, line = _liberty_value(found[attribute], path, attribute)
        value = _liberty_number(text, path, line, attribute)
        if not 0.0 < value < 100.0:
            raise KitError(f"{name}:{line}: {attribute} {text} is not between 0 and 100")
        percent[attribute] = value
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if percent[lower] >= percent[upper]:
            raise KitError(
                f"{name}:{found[lower][2]}: {lower} {percent[lower]:g} is not below "
                f"{upper} {percent[upper]:g} at line {found[upper][2]}"
            )

    # derate and units
    text, line = _liberty_value(found["slew_derate_from_library"], path, "slew_derate_from_library")
    slew_derate = _liberty_number(text, path, line, "slew_derate_from_library")
    if slew_derate <= 0.0:
        raise KitError(f"{name}:{line}: slew_derate_from_library {text} is not positive")
    time_unit_s = _liberty_unit(found["time_unit"], path, "time_unit", TIME_UNITS)
    voltage_unit_v = _liberty_unit(found["voltage_unit"], path, "voltage_unit", VOLTAGE_UNITS)
    capacitance_unit_f = _liberty_capacitance_unit(found["capacitive_load_unit"], path)

    # nominal corner
    text, line = _liberty_value(found["nom_voltage"], path, "nom_voltage")
    nom_voltage = _liberty_number(text, path, line, "nom_voltage")
    if nom_voltage <= 0.0:
        raise KitError(f"{name}:{line}: nom_voltage {text} is not positive")
    text, line = _liberty_value(found["nom_temperature"], path, "nom_temperature")
    nom_temperature = _liberty_number(text, path, line, "nom_temperature")
    operating_conditions = None
    if "default_operating_conditions" in found:
        operating_conditions = _liberty_value(found["default_operating_conditions"], path,
                                              "default_operating_conditions")[0].strip('"')

    # Liberty gives nom_voltage in units of voltage_unit, so we scale it to volts
    return LibertyHeader(
        path=path,
        slew_derate=slew_derate,
        time_unit_s=time_unit_s,
        capacitance_unit_f=capacitance_unit_f,
        voltage_unit_v=voltage_unit_v,
        nom_voltage=nom_voltage * voltage_unit_v,
        nom_temperature=nom_temperature,
        sources={attribute: f"{name}:{found[attribute][2]}" for attribute in LIBERTY_ATTRIBUTES},
        operating_conditions=operating_conditions,
        **{
            field: {"rise": percent[rise] / 100.0, "fall": percent[fall] / 100.0}
            for field, (rise, fall) in LIBERTY_THRESHOLDS.items()
        },
    )


def _liberty_tokens(handle, path):
    # Tokens are (kind, text, line). The kinds are "word", "string",
    # "newline", each character of LIBERTY_PUNCTUATION, and a final "end"
    # that carries the last line number.
    name = _display(path)
    comment_line = None
    string_line, string_text = None, ""
    number = 0
    for number, raw in enumerate(handle, 1):
        line = raw.rstrip("\r\n")
        continued = line.rstrip().endswith("\\")
        if continued:
            line = line.rstrip()[:-1]
        i = 0
        while i < len(line):
            if comment_line is not None:
                close = line.find("*/", i)
                if close < 0:
                    break
                comment_line = None
                i = close + 2
                continue

            char = line[i]
            if string_line is not None:
                if char == "\\" and i + 1 < len(line):
                    string_text += line[i + 1]
                    i += 2
                elif char == '"':
                    yield "string", string_text, string_line
                    string_line, string_text = None, ""
                    i += 1
                else:
                    string_text += char
                    i += 1
            elif line.startswith("/*", i):
                comment_line = number
                i += 2
            elif char.isspace():
                i += 1
            elif char in LIBERTY_PUNCTUATION:
                yield char, char, number
                i += 1
            elif char == '"':
                string_line = number
                i += 1
            else:
                start = i
                while i < len(line) and not (
                    line[i].isspace() or line[i] in LIBERTY_PUNCTUATION or line[i] == '"' or line.startswith("/*", i)
                ):
                    i += 1
                yield "word", line[start:i], number

        if string_line is not None and not continued:
            raise KitError(f"{name}:{string_line}: string without a closing quote")
        if comment_line is None and not continued:
            yield "newline", "", number
    if comment_line is not None:
        raise KitError(f"{name}:{comment_line}: comment without a closing '*/'")
    yield "end", "", number


def _liberty_library_attributes(tokens, path):
    # Gives the LIBERTY_ATTRIBUTES that sit directly in the library group,
    # each as (form, value tokens, line), and the line where the header ends.
    # We return on the first cell group so the cell bodies are never read.
    name = _display(path)
    ahead = []

    def take():
        return ahead.pop() if ahead else next(tokens)

    def take_past_newlines():
        token = take()
        while token[0] == "newline":
            token = take()
        return token

    depth = 0
    library_line = None
    found = {}
    while True:
        kind, text, line = take()
        if kind in ("newline", ";"):
            continue
        if kind == "end":
            if library_line is None:
                raise KitError(f"{name}: no library group")
            return found, line
        if kind == "}":
            if depth == 0:
                raise KitError(f"{name}:{line}: '}}' closes no group")
            depth -= 1
            continue
        if kind != "word":
            raise KitError(f"{name}:{line}: expected an attribute or group name, found '{text}'")

        # simple attribute, complex attribute or group
        follow = take_past_newlines()
        if follow[0] == ":":
            form = "simple"
            values = []
            token = take()
            while token[0] not in (";", "newline", "}", "end"):
                values.append(token)
                token = take()
            if token[0] in ("}", "end"):
                ahead.append(token)
        elif follow[0] == "(":
            if depth == 1 and text == "cell":
                return found, line
            form = "complex"
            values = []
            token = take_past_newlines()
            while token[0] != ")":
                if token[0] in ("{", "}", ";", "end"):
                    raise KitError(f"{name}:{line}: {text} has no closing ')'")
                values.append(token)
                token = take_past_newlines()
            token = take_past_newlines()
            if token[0] == "{":
                if depth == 0 and text == "library" and library_line is None:
                    library_line = line
                elif depth == 0:
                    _outside_library(name, line, text, library_line)
                depth += 1
                continue
            if token[0] != ";":
                ahead.append(token)
        else:
            raise KitError(f"{name}:{line}: garbled statement at '{text}'")

        if depth == 0:
            _outside_library(name, line, text, library_line)
        if depth > 1 or text not in LIBERTY_ATTRIBUTES + LIBERTY_OPTIONAL:
            continue
        if text in found:
            raise KitError(f"{name}:{line}: {text} given again, first at line {found[text][2]}")
        found[text] = (form, values, line)


def _outside_library(name, line, text, library_line):
    if library_line is None:
        raise KitError(f"{name}:{line}: no library group before {text}")
    raise KitError(f"{name}:{line}: {text} after the library group that closed")


def _liberty_value(entry, path, attribute):
    form, values, line = entry
    if form != "simple":
        raise KitError(f"{_display(path)}:{line}: {attribute} is written as a complex attribute")
    if len(values) != 1 or values[0][0] not in ("word", "string"):
        written = " ".join(token[1] for token in values)
        raise KitError(f"{_display(path)}:{line}: {attribute} needs one value, found '{written}'")
    return values[0][1].strip(), line


def _liberty_number(text, path, line, attribute):
    if not re.fullmatch(LIBERTY_NUMBER, text):
        raise KitError(f"{_display(path)}:{line}: {attribute} '{text}' is not a number")
    return float(text)


def _liberty_unit(entry, path, attribute, units):
    text, line = _liberty_value(entry, path, attribute)
    scales = {unit.lower(): scale for unit, scale in units.items()}
    match = re.fullmatch(rf"({LIBERTY_NUMBER})\s*([a-zA-Z]+)", text)
    if not match or match.group(2).lower() not in scales or float(match.group(1)) <= 0.0:
        known = ", ".join(units)
        raise KitError(f"{_display(path)}:{line}: {attribute} '{text}' is not a positive number of {known}")
    return float(match.group(1)) * scales[match.group(2).lower()]


def _liberty_capacitance_unit(entry, path):
    form, values, line = entry
    kinds = [token[0] for token in values]
    if form != "complex" or len(kinds) != 3 or kinds[1] != "," or {kinds[0], kinds[2]} - {"word", "string"}:
        raise KitError(f"{_display(path)}:{line}: garbled capacitive_load_unit, expected (number, unit)")
    scale, unit = values[0][1].strip(), values[2][1].strip()
    value = _liberty_number(scale, path, line, "capacitive_load_unit")
    if unit.lower() not in CAPACITANCE_UNITS or value <= 0.0:
        known = ", ".join(CAPACITANCE_UNITS)
        raise KitError(f"{_display(path)}:{line}: capacitive_load_unit ({scale}, {unit}) is not a positive number of {known}")
    return value * CAPACITANCE_UNITS[unit.lower()]
