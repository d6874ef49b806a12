"""Synthesis of the serial Z ladder, the parallel Y network and the multisegment line."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from .fields import EPSILON_0, SILICON_PERMITTIVITY
from .targets import scale_for_series

FIT_RESIDUAL = 0.02
LARGEST_Z_ORDER = 6
LARGEST_Y_ORDER = 4
SECTIONS_PER_WAVELENGTH = 20
BAND_START_HZ = 1e6
POINTS_PER_DECADE = 10


class SynthesisError(ValueError):
    pass


# frequency grids


def fit_grid(f_top: float) -> np.ndarray:
    """10 points a decade above 1 MHz, and one between the last proof point and the band top."""
    count = int(math.floor(POINTS_PER_DECADE * math.log10(f_top / BAND_START_HZ) + 1e-9))
    grid = BAND_START_HZ * 10 ** (np.arange(1, count + 1) / POINTS_PER_DECADE)
    grid = grid[grid < f_top * (1 - 1e-9)]
    last_proof = proof_grid(f_top)[-2]
    return np.append(grid, math.sqrt(last_proof * f_top)) if last_proof > grid[-1] else grid


def proof_grid(f_top: float) -> np.ndarray:
    """Geometric midpoints of the fit grid plus both band edges."""
    count = int(math.floor(POINTS_PER_DECADE * math.log10(f_top / BAND_START_HZ) - 0.5 + 1e-9))
    middle = BAND_START_HZ * 10 ** ((np.arange(0, count + 1) + 0.5) / POINTS_PER_DECADE)
    middle = middle[middle < f_top * (1 - 1e-9)]
    return np.concatenate([[BAND_START_HZ], middle, [f_top]])


def report_grid(f_top: float) -> np.ndarray:
    """Dense grid for plots, offset from the other two."""
    count = int(math.floor(40 * math.log10(f_top / BAND_START_HZ)))
    grid = BAND_START_HZ * 10 ** ((np.arange(count) + 0.25) / 40)
    return grid[grid < f_top]


# serial Z element


@dataclass
class ZLadder:
    """L_inf in series with R1 || (L1 + R2 || (L2 + ... + R_n+1)); per unit length (ohm/m, H/m)."""

    l_inf: float
    resistors: np.ndarray
    inductors: np.ndarray

    @property
    def order(self):
        return len(self.inductors)

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        z = np.full(s.shape, self.resistors[-1], dtype=complex)
        for resistor, inductor in zip(self.resistors[-2::-1], self.inductors[::-1]):
            branch = s * inductor + z
            z = resistor * branch / (resistor + branch)
        return s * self.l_inf + z

    def dc(self):
        """DC resistance and inductance from the series expansion of the ladder."""
        resistance = self.resistors[-1]
        inductance = 0.0
        for resistor, inductor in zip(self.resistors[-2::-1], self.inductors[::-1]):
            branch_r, branch_l = resistance, inductance + inductor
            resistance = resistor * branch_r / (resistor + branch_r)
            inductance = branch_l * (resistance / branch_r) ** 2
        return resistance, self.l_inf + inductance


def _foster_columns(frequency, poles):
    """R and L of each Foster term k s / (s + sigma) for unit k."""
    omega = 2 * np.pi * np.asarray(frequency)[:, None]
    denominator = omega**2 + poles[None, :] ** 2
    return omega**2 / denominator, poles[None, :] / denominator


def _foster_fit(poles, targets, grid, r_t, l_t):
    """Non-negative Foster residues for fixed poles, with L_0 held by a heavy row."""
    r_columns, l_columns = _foster_columns(grid, poles)
    matrix = np.vstack([r_columns / r_t[:, None], l_columns / l_t[:, None], 1e3 * (1 / poles)[None, :] / (targets.l_0 - targets.l_inf)])
    right = np.concatenate([(r_t - targets.r_dc) / r_t, (l_t - targets.l_inf) / l_t, [1e3]])
    solution = optimize.lsq_linear(matrix, right, bounds=(0, np.inf), method="bvls")
    return solution.x


def foster_to_cauer(l_inf, r_dc, residues, poles, scale):
    """Cauer ladder of sL_inf + R_dc + sum k s / (s + sigma), by continued fraction at infinity."""
    from numpy.polynomial import polynomial as P

    # Z1(p) = N(p) / D(p) with p = s / scale to keep the coefficients in range
    denominator = np.array([1.0])
    for pole in poles:
        denominator = P.polymul(denominator, [pole / scale, 1.0])
    numerator = r_dc * denominator
    for index, (residue, pole) in enumerate(zip(residues, poles)):
        others = np.array([1.0])
        for other_index, other in enumerate(poles):
            if other_index != index:
                others = P.polymul(others, [other / scale, 1.0])
        numerator = P.polyadd(numerator, residue * P.polymul([0.0, 1.0], others))

    def sized(coefficients, length):
        out = np.zeros(length)
        out[: min(length, len(coefficients))] = coefficients[:length]
        return out

    order = len(poles)
    top, bottom = sized(numerator, order + 1), sized(denominator, order + 1)
    resistors, inductors = [], []
    for degree in range(order, 0, -1):
        # R at infinity is the ratio of the leading coefficients
        resistor = top[degree] / bottom[degree]
        resistors.append(resistor)
        # 1/Z - 1/R = (R D - N) / (R N), whose inverse is p L + Z_next
        remainder = (resistor * bottom - top)[:degree]
        scaled_top = resistor * top
        inductor_scaled = scaled_top[degree] / remainder[degree - 1]
        inductors.append(inductor_scaled / scale)
        rest = scaled_top - inductor_scaled * np.concatenate([[0.0], remainder])
        top, bottom = rest[:degree], remainder
    resistors.append(top[0] / bottom[0])
    return ZLadder(l_inf, np.array(resistors), np.array(inductors))


def _z_residual(ladder, targets, grid):
    z = ladder.impedance(grid)
    z_t = targets.z(grid)
    omega = 2 * np.pi * grid
    return np.concatenate([z.real / z_t.real - 1, (z.imag / omega) / (z_t.imag / omega) - 1])


def _exact_dc(ladder, targets):
    """Scale the resistors for R_dc and the lump inductors for L_0, both exactly."""
    resistance, _ = ladder.dc()
    ladder.resistors = ladder.resistors * targets.r_dc / resistance
    _, inductance = ladder.dc()
    ladder.inductors = ladder.inductors * (targets.l_0 - targets.l_inf) / (inductance - targets.l_inf)
    return ladder


def starting_poles(targets, order: int, f_top: float) -> np.ndarray:
    """Foster poles (rad/s) to start the Z fit, geometric from the onset of crowding or skin effect to twice the band top."""
    onset = min(targets.f_delta, 1 / (2 * np.pi * targets.crowd_time))
    return 2 * np.pi * np.geomspace(onset, 2 * f_top, order)


def fit_z(targets, order: int, f_top: float) -> tuple[ZLadder, float]:
    """Z ladder of the given order fitted on the fit grid; returns it with its worst relative error."""
    grid = fit_grid(f_top)
    if order == 0:
        ladder = ZLadder(targets.l_0, np.array([targets.r_dc]), np.array([]))
        return ladder, float(np.max(np.abs(_z_residual(ladder, targets, grid))))
    z_t = targets.z(grid)
    r_t, l_t = z_t.real, z_t.imag / (2 * np.pi * grid)

    start = np.log(starting_poles(targets, order, f_top))
    lower = np.full(order, np.log(2 * np.pi * BAND_START_HZ))
    upper = np.full(order, np.log(2 * np.pi * 20 * f_top))

    def residual(log_poles):
        poles = np.exp(log_poles)
        residues = _foster_fit(poles, targets, grid, r_t, l_t)
        r_columns, l_columns = _foster_columns(grid, poles)
        r_fit = targets.r_dc + r_columns @ residues
        l_fit = targets.l_inf + l_columns @ residues
        return np.concatenate([r_fit / r_t - 1, l_fit / l_t - 1])

    result = optimize.least_squares(residual, start, bounds=(lower, upper), method="trf", xtol=1e-10, ftol=1e-10, max_nfev=200 * order)
    poles = np.exp(result.x)
    residues = _foster_fit(poles, targets, grid, r_t, l_t)
    kept = residues > 0
    if not kept.any():
        raise SynthesisError(f"Z order {order}: every Foster residue is zero")
    # terms with no residue are dropped, so the ladder may come out below the order asked for
    ladder = foster_to_cauer(targets.l_inf, targets.r_dc, residues[kept], poles[kept], scale=float(np.exp(np.mean(result.x))))
    if np.any(ladder.resistors <= 0) or np.any(ladder.inductors <= 0):
        raise SynthesisError(f"Z order {order}: the Cauer expansion gave a non-positive element")
    ladder = _exact_dc(ladder, targets)
    return ladder, float(np.max(np.abs(_z_residual(ladder, targets, grid))))


# parallel Y element


@dataclass
class YNetwork:
    """C_oxo in parallel with lumps of C_ox in series with (C_si || G_si); per unit length (F/m, S/m)."""

    c_oxo: float
    c_ox: np.ndarray
    c_si: np.ndarray
    g_si: np.ndarray
    note: str = ""

    @property
    def order(self):
        return len(self.c_ox)

    def admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        y = s * self.c_oxo
        for c_ox, c_si, g_si in zip(self.c_ox, self.c_si, self.g_si):
            oxide = s * c_ox
            silicon = g_si + s * c_si
            y = y + oxide * silicon / (oxide + silicon)
        return y



def relaxation_conductance(f_rel: float, c_si):
    """G of a silicon lump from its capacitance, G = 2 pi Frel C."""
    return 2 * np.pi * f_rel * np.asarray(c_si, dtype=float)


def _silicon_for(c_ox, high_frequency):
    """C_si that puts C_ox in series with it at the given capacitance."""
    if not 0 < high_frequency < c_ox:
        raise SynthesisError(f"no silicon capacitance gives {high_frequency:.4g} F/m in series with {c_ox:.4g} F/m")
    return c_ox * high_frequency / (c_ox - high_frequency)


def first_order_y(targets) -> YNetwork:
    c_si = _silicon_for(targets.c_ox, targets.c_inf - targets.c_oxo)
    return YNetwork(targets.c_oxo, np.array([targets.c_ox]), np.array([c_si]), relaxation_conductance(targets.f_rel, [c_si]))


def y_without_coxo(targets) -> YNetwork:
    c_si = _silicon_for(targets.c_0, targets.c_inf)
    return YNetwork(0.0, np.array([targets.c_0]), np.array([c_si]), relaxation_conductance(targets.f_rel, [c_si]))


def y_without_csi(targets) -> YNetwork:
    first = first_order_y(targets)
    note = "C_si dropped, so this lump no longer obeys G = 2 pi Frel C"
    return YNetwork(first.c_oxo, first.c_ox, np.array([0.0]), first.g_si, note=note)


def _y_from_parameters(parameters, order, targets):
    """A fitted network: the direct capacitance, and lumps scaled to meet C_0 at DC and C_inf at high frequency."""
    c_ox = np.exp(parameters[:order])
    c_si = np.exp(parameters[order:])
    c_ox = c_ox * (targets.c_0 - targets.c_direct) / c_ox.sum()
    c_si = scale_for_series(c_ox, c_si, targets.c_inf - targets.c_direct)
    return YNetwork(targets.c_direct, c_ox, c_si, relaxation_conductance(targets.f_rel, c_si))


def _y_residual(network, targets, grid):
    y = network.admittance(grid)
    y_t = targets.y(grid)
    return np.concatenate([y.imag / y_t.imag - 1, y.real / y_t.real - 1])


def fit_y(targets, order: int, f_top: float) -> tuple[YNetwork, float]:
    grid = fit_grid(f_top)
    if order == 0:
        network = YNetwork(targets.c_0, np.array([]), np.array([]), np.array([]))
        error = np.max(np.abs(network.admittance(grid).imag / targets.y(grid).imag - 1))
        # no G at all, so G is wholly missed
        return network, float(max(error, 1.0))
    if order == 1:
        network = first_order_y(targets)
        return network, float(np.max(np.abs(_y_residual(network, targets, grid))))

    # group the target's flux tubes by their relaxation poles for a start
    silicon_c = EPSILON_0 * SILICON_PERMITTIVITY * targets.tube_factor
    poles = targets.conductivity * targets.tube_factor / (silicon_c + targets.tube_c_ox)
    groups = np.array_split(np.argsort(poles), order)
    c_ox = np.array([targets.tube_c_ox[group].sum() for group in groups])
    c_si = []
    for group, group_c_ox in zip(groups, c_ox):
        series = np.sum(targets.tube_c_ox[group] * silicon_c[group] / (targets.tube_c_ox[group] + silicon_c[group]))
        c_si.append(_silicon_for(group_c_ox, series))
    start = np.log(np.concatenate([c_ox, c_si]))

    def residual(parameters):
        return _y_residual(_y_from_parameters(parameters, order, targets), targets, grid)

    bounds = (start - 8, start + 8)
    result = optimize.least_squares(residual, start, bounds=bounds, method="trf", xtol=1e-10, ftol=1e-10, max_nfev=400 * order)
    network = _y_from_parameters(result.x, order, targets)
    return network, float(np.max(np.abs(_y_residual(network, targets, grid))))


# order search


@dataclass
class Choice:
    z: ZLadder
    y: YNetwork
    z_residual: float
    y_residual: float
    notes: list = field(default_factory=list)

    @property
    def orders(self):
        return (self.z.order, self.y.order)


def _search(fit, largest, targets, f_top, label):
    """Lowest order under the fit residual; else the best order, with a note."""
    best, notes = None, []
    for order in range(largest + 1):
        try:
            network, residual = fit(targets, order, f_top)
        except (SynthesisError, ValueError, np.linalg.LinAlgError, FloatingPointError) as error:
            notes.append(f"{label} order {order} failed to fit: {error}")
            continue
        if residual < FIT_RESIDUAL:
            return network, residual, notes
        if best is None or residual < best[1]:
            best = (network, residual)
    if best is None:
        raise SynthesisError(f"no {label} order could be fitted: {'; '.join(notes)}")
    network, residual = best
    notes.append(
        f"no {label} order up to {largest} reached {FIT_RESIDUAL:.0%} on the fit grid; "
        f"kept order {network.order} at {residual:.2%}"
    )
    return network, residual, notes


def choose_orders(targets, f_top: float) -> Choice:
    """Lowest Z and Y orders under the fit residual, or the best up to the largest orders."""
    z, z_residual, z_notes = _search(fit_z, LARGEST_Z_ORDER, targets, f_top, "Z")
    y, y_residual, y_notes = _search(fit_y, LARGEST_Y_ORDER, targets, f_top, "Y")
    return Choice(z, y, z_residual, y_residual, z_notes + y_notes)


# segmentation and netlist


def rule_sections(targets, length_m: float, f_top: float, per_wavelength: int = SECTIONS_PER_WAVELENGTH) -> int:
    """Sections for the given count per wavelength at the band top.

    20 is the rule of "Modeling Methodology for On-Chip Coplanar Transmission Lines over the Lossy Silicon
    Substrate", section "General modeling considerations".
    """
    if not (isinstance(per_wavelength, int) and per_wavelength >= 1):
        raise SynthesisError(f"sections per wavelength must be a positive whole number, got {per_wavelength!r}")
    wavelength = float(targets.wavelength(f_top))
    return max(1, math.ceil(per_wavelength * length_m / wavelength - 1e-9))


def _value(number):
    return f"{number:.12g}"


def line_subcircuit(name: str, z: ZLadder, y: YNetwork, length_m: float, sections: int) -> str:
    """A line of symmetric Y/2-Z-Y/2 sections as a subcircuit with ports in, out and ref."""
    if sections < 1:
        raise SynthesisError(f"a line needs at least one section, got {sections}")
    if not length_m > 0:
        raise SynthesisError(f"line length must be positive, got {length_m}")
    step = length_m / sections
    lines = [f".subckt {name} in out ref"]
    nodes = ["in"] + [f"n{index}" for index in range(1, sections)] + ["out"]

    def shunt(node, tag, share):
        if y.c_oxo > 0:
            lines.append(f"c{tag}o {node} ref {_value(y.c_oxo * step * share)}")
        for index, (c_ox, c_si, g_si) in enumerate(zip(y.c_ox, y.c_si, y.g_si), start=1):
            inner = f"{tag}s{index}"
            lines.append(f"c{tag}x{index} {node} {inner} {_value(c_ox * step * share)}")
            if c_si > 0:
                lines.append(f"c{tag}s{index} {inner} ref {_value(c_si * step * share)}")
            if g_si > 0:
                lines.append(f"r{tag}g{index} {inner} ref {_value(1 / (g_si * step * share))}")
            else:
                raise SynthesisError("a Y lump without conductance leaves a floating node")

    for index, node in enumerate(nodes):
        share = 0.5 if index in (0, sections) else 1.0
        shunt(node, f"y{index}_", share)

    if z.l_inf < 0 or (z.l_inf == 0 and len(z.inductors)):
        raise SynthesisError(f"a Z ladder with lumps needs a positive L_inf, got {z.l_inf}")
    for index in range(sections):
        left, right = nodes[index], nodes[index + 1]
        tag = f"z{index + 1}_"
        if z.l_inf == 0:
            # a plain RC section
            lines.append(f"r{tag}1 {left} {right} {_value(z.resistors[0] * step)}")
            continue
        inner = f"{tag}m0"
        lines.append(f"l{tag}inf {left} {inner} {_value(z.l_inf * step)}")
        chain = [f"{tag}m{k}" for k in range(len(z.inductors) + 1)]
        for k, resistor in enumerate(z.resistors):
            lines.append(f"r{tag}{k + 1} {chain[k]} {right} {_value(resistor * step)}")
        for k, inductor in enumerate(z.inductors):
            lines.append(f"l{tag}{k + 1} {chain[k]} {chain[k + 1]} {_value(inductor * step)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
