"""Closed-form per-unit-length targets R(f), L(f), C(f) and G(f) of a coplanar line."""

from __future__ import annotations

import functools
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from .fields import EPSILON_0, MU_0, SILICON_PERMITTIVITY, CrossSection, solve_statics

CASES = ("narrow", "wide", "paper")
RESISTIVITIES_OHM_CM = (1.0, 13.5)
TUBES = 48


class TargetError(ValueError):
    pass


def cross_section(stack, case: str) -> CrossSection:
    """The cross-section of a study case on the route layer of a stack."""
    w, s = stack.min_width_um, stack.min_spacing_um
    sizes = {
        "narrow": (w, s, w),
        "wide": (4 * w, 2 * s, 2 * w),
        "paper": (6.0, 6.0, 6.0),
    }
    if case not in sizes:
        raise TargetError(f"unknown case {case!r}; cases are {', '.join(CASES)}")
    width, spacing, shield = sizes[case]
    layers = tuple((layer.bottom_um, layer.top_um, layer.permittivity) for layer in stack.dielectrics)
    return CrossSection(width, spacing, shield, stack.thickness_um, stack.height_um, layers)


@functools.lru_cache(maxsize=64)
def statics(section: CrossSection):
    return solve_statics(section)


# loop inductance of rectangular bars


def log_antiderivative(x, y):
    """Fourth antiderivative of ln(r) over x and y, so that its mixed differences give the bar integrals."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    square = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        log_term = np.where(square > 0, np.log(np.where(square > 0, square, 1.0)), 0.0)
        x_term = np.where(x != 0, x**3 * y / 6 * np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        y_term = np.where(y != 0, x * y**3 / 6 * np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return (x * x * y * y / 8 - x**4 / 48 - y**4 / 48) * log_term + x_term + y_term - 25 * x * x * y * y / 48


def scale_for_series(c_ox, c_si, total):
    """c_si times the one factor that makes the sum of c_ox in series with c_si equal total."""
    c_ox, c_si = np.asarray(c_ox, dtype=float), np.asarray(c_si, dtype=float)
    if not 0 < total < c_ox.sum():
        raise TargetError(f"no silicon scale gives {total:.4g} F/m in series with {c_ox.sum():.4g} F/m of oxide")

    def excess(log_scale):
        scaled = c_si * np.exp(log_scale)
        return np.sum(c_ox * scaled / (c_ox + scaled)) - total

    return c_si * np.exp(optimize.brentq(excess, -80, 80, xtol=1e-14))


def log_distance_integral(first, second):
    """Integral of ln(distance) over two rectangles (x0, x1, z0, z1), both in the same unit."""
    a1, a2, c1, c2 = first
    b1, b2, d1, d2 = second
    total = 0.0
    for du, sign_x in ((a2 - b1, 1), (a2 - b2, -1), (a1 - b1, -1), (a1 - b2, 1)):
        for dv, sign_z in ((c2 - d1, 1), (c2 - d2, -1), (c1 - d1, -1), (c1 - d2, 1)):
            total += sign_x * sign_z * log_antiderivative(du, dv)
    return float(total)


def partial_inductance(first, second):
    """Partial inductance per unit length (H/m) of two bars in um, up to a constant that loops cancel."""
    area = (first[1] - first[0]) * (first[3] - first[2]) * (second[1] - second[0]) * (second[3] - second[2])
    return -MU_0 / (2 * np.pi) * log_distance_integral(first, second) / area


def loop_inductance(section: CrossSection) -> float:
    """Low-frequency loop inductance (H/m) with uniform current, returning equally in both shields."""
    bars = section.conductors()
    currents = {"signal": 1.0, "left": -0.5, "right": -0.5}
    return sum(
        current_first * current_second * partial_inductance(bars[first], bars[second])
        for first, current_first in currents.items()
        for second, current_second in currents.items()
    )


def _u_coth_u(u):
    u = np.asarray(u, dtype=complex)
    small = np.abs(u) < 1e-4
    safe = np.where(small, 1.0, u)
    return np.where(small, 1 + u * u / 3, safe / np.tanh(safe))


@dataclass(frozen=True)
class Slab:
    """A conductor as a flat slab with its own perimeter and cross-section area (m)."""

    width: float
    thickness: float
    conductivity: float

    @classmethod
    def equivalent(cls, width_um, thickness_um, sheet_ohm):
        # slab of the bar's half-perimeter and area, so DC and uniform high-frequency loss are both right
        conductivity = 1.0 / (sheet_ohm * thickness_um * 1e-6)
        half_perimeter = (width_um + thickness_um) * 1e-6
        area = width_um * thickness_um * 1e-12
        return cls(width=half_perimeter, thickness=area / half_perimeter, conductivity=conductivity)

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        k = np.sqrt(1j * omega * MU_0 * self.conductivity)
        resistance = 1 / (self.conductivity * self.width * self.thickness)
        return resistance * _u_coth_u(k * self.thickness / 2)

    @property
    def internal_inductance(self):
        return MU_0 * self.thickness / (12 * self.width)

    @property
    def surface_factor(self):
        """High-frequency resistance over sqrt(f), current on both faces."""
        return np.sqrt(np.pi * MU_0 / self.conductivity) / (2 * self.width)


@dataclass(frozen=True)
class Targets:
    section: CrossSection
    sheet_ohm: float
    resistivity_ohm_cm: float
    r_dc: float
    r_signal: float
    l_0: float
    l_inf: float
    k_s: float
    f_delta: float
    f_half_skin: float
    c_air: float
    c_direct: float
    c_oxo: float
    c_ox: float
    c_0: float
    c_inf: float
    conductivity: float
    f_rel: float
    tube_c_ox: np.ndarray
    tube_factor: np.ndarray
    crowd_inductance: float
    crowd_time: float
    signal_slab: Slab
    shield_slab: Slab

    def z(self, frequency):
        """Series impedance per unit length (ohm/m)."""
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        skin = self.signal_slab.impedance(frequency) + self.shield_slab.impedance(frequency) / 2
        crowd = 1j * omega * self.crowd_inductance / np.sqrt(1 + 1j * omega * self.crowd_time)
        return 1j * omega * self.l_inf + skin + crowd

    def y(self, frequency):
        """Shunt admittance per unit length (S/m), the direct capacitance plus the flux tubes."""
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency[..., None]
        silicon = self.tube_factor * (self.conductivity + 1j * omega * EPSILON_0 * SILICON_PERMITTIVITY)
        oxide = 1j * omega * self.tube_c_ox
        tubes = (oxide * silicon / (oxide + silicon)).sum(axis=-1)
        return 1j * omega[..., 0] * self.c_direct + tubes


    def wavelength(self, frequency):
        gamma = np.sqrt(self.z(frequency) * self.y(frequency))
        return 2 * np.pi / gamma.imag


def _tube_shapes(section: CrossSection, count: int):
    """Oxide and silicon shape factors of flux tubes from the thin-strip coplanar charge density."""
    a = section.width_um / 2
    b = a + section.spacing_um
    c = b + section.shield_um
    h = section.height_um

    # cumulative flux along the signal from its centre and along the shield from its inner edge, with
    # x = a sin(theta) and x = b cosh(phi) taking out the square-root edge singularities
    theta = np.linspace(0, np.pi / 2, 4001)
    x_signal = a * np.sin(theta)
    signal_flux = _cumulative(theta, 1 / np.sqrt(b * b - x_signal**2))
    phi = np.linspace(0, np.arccosh(c / b), 4001)
    x_shield = b * np.cosh(phi)
    shield_flux = _cumulative(phi, 1 / np.sqrt(x_shield**2 - a * a))
    signal_flux /= signal_flux[-1]
    shield_flux /= shield_flux[-1]

    # equal-flux tubes; the flux leaving the signal edge lands on the shield's inner edge
    edges = np.linspace(0, 1, count + 1)
    signal_edges = np.interp(1 - edges, signal_flux, x_signal)
    shield_edges = np.interp(edges, shield_flux, x_shield)
    down = np.abs(np.diff(signal_edges))
    up = np.abs(np.diff(shield_edges))
    start = 0.5 * (signal_edges[:-1] + signal_edges[1:])
    end = 0.5 * (shield_edges[:-1] + shield_edges[1:])
    path = np.pi / 2 * (end - start)
    oxide = down * up / ((down + up) * h)
    silicon = 0.5 * (down + up) / path
    return oxide, silicon


def _cumulative(variable, integrand):
    steps = np.diff(variable) * 0.5 * (integrand[:-1] + integrand[1:])
    return np.concatenate([[0.0], np.cumsum(steps)])


def build_targets(stack, case: str, resistivity_ohm_cm: float, tubes: int = TUBES) -> Targets:
    if not resistivity_ohm_cm > 0:
        raise TargetError(f"substrate resistivity must be positive, got {resistivity_ohm_cm}")
    if tubes < 32:
        raise TargetError(f"the flux-tube target needs at least 32 tubes, got {tubes}")
    section = cross_section(stack, case)
    fields = statics(section)
    sheet = stack.sheet_ohm

    signal_slab = Slab.equivalent(section.width_um, section.thickness_um, sheet)
    shield_slab = Slab.equivalent(section.shield_um, section.thickness_um, sheet)
    # the shields carry the return current, so R_dc is the loop and an extractor's net holds r_signal alone
    r_signal = sheet / (section.width_um * 1e-6)
    r_dc = r_signal + sheet / (2 * section.shield_um * 1e-6)
    l_0 = loop_inductance(section)
    l_inf = MU_0 * EPSILON_0 / fields.c_air
    if l_inf >= l_0:
        raise TargetError(f"{case}: L_inf {l_inf * 1e6:.4f} nH/mm is not below L_0 {l_0 * 1e6:.4f} nH/mm")

    # surface resistance over the crowded current of the air solve
    resistivity_metal = sheet * section.thickness_um * 1e-6
    k_s = np.sqrt(np.pi * MU_0 * resistivity_metal) * fields.crowding_per_m
    k_slab = signal_slab.surface_factor + shield_slab.surface_factor / 2
    crowd_inductance = l_0 - l_inf - signal_slab.internal_inductance - shield_slab.internal_inductance / 2
    if crowd_inductance <= 0:
        raise TargetError(f"{case}: L_0 - L_inf leaves no inductance for current crowding")
    if k_s <= k_slab:
        raise TargetError(f"{case}: crowded surface factor {k_s:.4g} is not above the uniform one {k_slab:.4g}")
    crowd_time = np.pi * crowd_inductance**2 / (k_s - k_slab) ** 2
    f_delta = (r_dc / k_s) ** 2
    f_half_skin = resistivity_metal / (np.pi * MU_0 * (section.thickness_um * 0.5e-6) ** 2)

    c_0 = fields.c_oxo + fields.c_ox
    if fields.c_inf >= c_0:
        raise TargetError(f"{case}: C_inf {fields.c_inf:.4g} F/m is not below C_0 {c_0:.4g} F/m")
    if fields.c_inf <= fields.c_oxo:
        raise TargetError(f"{case}: C_inf {fields.c_inf:.4g} F/m is not above C_oxo {fields.c_oxo:.4g} F/m")
    if fields.c_inf <= fields.c_direct:
        raise TargetError(f"{case}: C_inf {fields.c_inf:.4g} F/m is not above C_direct {fields.c_direct:.4g} F/m")

    conductivity = 100.0 / resistivity_ohm_cm
    f_rel = conductivity / (2 * np.pi * EPSILON_0 * SILICON_PERMITTIVITY)
    # the tubes carry what the direct capacitance does not: all of C_0 - C_direct at DC and C_inf - C_direct at
    # high frequency, with C_direct from a solve in which the silicon takes no flux
    oxide_shape, silicon_shape = _tube_shapes(section, tubes)
    tube_c_ox = oxide_shape * (c_0 - fields.c_direct) / oxide_shape.sum()
    silicon = scale_for_series(tube_c_ox, EPSILON_0 * SILICON_PERMITTIVITY * silicon_shape, fields.c_inf - fields.c_direct)
    tube_factor = silicon / (EPSILON_0 * SILICON_PERMITTIVITY)

    return Targets(
        section=section,
        sheet_ohm=sheet,
        resistivity_ohm_cm=resistivity_ohm_cm,
        r_dc=r_dc,
        r_signal=r_signal,
        l_0=l_0,
        l_inf=l_inf,
        k_s=k_s,
        f_delta=f_delta,
        f_half_skin=f_half_skin,
        c_air=fields.c_air,
        c_direct=fields.c_direct,
        c_oxo=fields.c_oxo,
        c_ox=fields.c_ox,
        c_0=c_0,
        c_inf=fields.c_inf,
        conductivity=conductivity,
        f_rel=f_rel,
        tube_c_ox=tube_c_ox,
        tube_factor=tube_factor,
        crowd_inductance=crowd_inductance,
        crowd_time=crowd_time,
        signal_slab=signal_slab,
        shield_slab=shield_slab,
    )
