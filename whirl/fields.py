"""Finite-difference field solve of a coplanar cross-section."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

EPSILON_0 = 8.8541878128e-12  # F/m
MU_0 = 1.25663706212e-6  # H/m
SILICON_PERMITTIVITY = 11.7


class FieldError(ValueError):
    pass


def skin_depth_m(resistivity_ohm_m: float, frequency: float) -> float:
    """Skin depth (m) of a conductor of the given resistivity (ohm m)."""
    return float(np.sqrt(resistivity_ohm_m / (np.pi * frequency * MU_0)))


@dataclass(frozen=True)
class CrossSection:
    """Signal of width w between two shields of width ws at gap s, all on one layer (um)."""

    width_um: float
    spacing_um: float
    shield_um: float
    thickness_um: float
    height_um: float
    dielectrics: tuple  # (bottom_um, top_um, permittivity) from the silicon surface upward

    def __post_init__(self):
        for name in ("width_um", "spacing_um", "shield_um", "thickness_um", "height_um"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise FieldError(f"cross-section {name} must be positive, got {value}")

    def conductors(self):
        """Rectangles (x0, x1, z0, z1) of signal, left shield and right shield."""
        w, s, ws = self.width_um, self.spacing_um, self.shield_um
        z0, z1 = self.height_um, self.height_um + self.thickness_um
        return {
            "signal": (-w / 2, w / 2, z0, z1),
            "left": (-w / 2 - s - ws, -w / 2 - s, z0, z1),
            "right": (w / 2 + s, w / 2 + s + ws, z0, z1),
        }

    @property
    def span_um(self):
        return self.width_um + 2 * (self.spacing_um + self.shield_um)


def graded_axis(keys, lower, upper, finest, coarsest, growth=1.25):
    """Grid lines through every key coordinate, fine near the keys and growing away from them."""
    keys = np.unique(np.clip(np.asarray(keys, dtype=float), lower, upper))
    keys = np.unique(np.concatenate([[lower, upper], keys]))
    lines = [keys[0]]
    for left, right in zip(keys[:-1], keys[1:]):
        gap = right - left
        steps = []
        size = finest
        position = 0.0
        # grow from both ends towards the middle of the interval
        while position + size < gap / 2:
            steps.append(size)
            position += size
            size = min(size * growth, coarsest)
        half = np.cumsum(steps)
        if half.size and gap / 2 - half[-1] < 0.3 * steps[-1]:
            half = half[:-1]
        points = np.concatenate([left + half, [left + gap / 2], right - half[::-1]])
        points = points[(points > left) & (points < right)]
        lines.extend(np.sort(points))
        lines.append(right)
    return np.unique(np.array(lines))


@dataclass
class Solution:
    charges: dict  # conductor -> charge per unit length (C/m) for the applied voltages
    surface: dict  # conductor -> (node charges, node surface lengths in m)


class Grid:
    """Node grid of the cross-section with a relative permittivity per cell."""

    def __init__(self, section: CrossSection, silicon: str, resolution: float = 1.0, silicon_permittivity=None):
        if silicon not in ("ground", "dielectric", "insulator", "none"):
            raise FieldError(f"unknown silicon treatment {silicon!r}")
        self.section = section
        self.silicon = silicon
        rectangles = section.conductors()
        span = section.span_um
        top_of_metal = section.height_um + section.thickness_um
        feature = min(section.width_um, section.spacing_um, section.shield_um, section.thickness_um)
        finest = feature / (12 * resolution)
        coarsest = max(span, section.height_um) / (4 * resolution)

        reach = 12 * max(span, top_of_metal)
        x_keys = [edge for box in rectangles.values() for edge in box[:2]] + [0.0]
        z_keys = [section.height_um, top_of_metal, 0.0]
        z_keys += [layer[0] for layer in section.dielectrics] + [layer[1] for layer in section.dielectrics]
        # an insulating silicon of vanishing permittivity takes no flux, which is a Neumann wall at its surface
        bottom = 0.0 if silicon in ("ground", "insulator") else -reach
        self.x = graded_axis(x_keys, -reach, reach, finest, coarsest) * 1e-6
        self.z = graded_axis(z_keys, bottom, top_of_metal + reach, finest, coarsest) * 1e-6

        # permittivity of each cell, from its centre
        x_mid = 0.5 * (self.x[:-1] + self.x[1:]) * 1e6
        z_mid = 0.5 * (self.z[:-1] + self.z[1:]) * 1e6
        dtype = complex if silicon_permittivity is not None and np.iscomplexobj(silicon_permittivity) else float
        eps = np.ones((x_mid.size, z_mid.size), dtype=dtype)
        for bottom_um, top_um, permittivity in section.dielectrics:
            if not (permittivity > 0 and top_um > bottom_um):
                raise FieldError(f"bad dielectric layer {bottom_um}..{top_um} um, er {permittivity}")
            inside = (z_mid >= bottom_um) & (z_mid < top_um)
            eps[:, inside] = permittivity
        if silicon == "dielectric":
            value = SILICON_PERMITTIVITY if silicon_permittivity is None else silicon_permittivity
            eps[:, z_mid < 0] = value
        self.eps = eps

        # conductor membership of each node
        xx, zz = np.meshgrid(self.x * 1e6, self.z * 1e6, indexing="ij")
        tolerance = 1e-9
        self.owner = np.full(xx.shape, -1, dtype=int)
        self.names = list(rectangles)
        for index, (x0, x1, z0, z1) in enumerate(rectangles.values()):
            inside = (xx >= x0 - tolerance) & (xx <= x1 + tolerance) & (zz >= z0 - tolerance) & (zz <= z1 + tolerance)
            self.owner[inside] = index
        self.ground = np.zeros(xx.shape, dtype=bool)
        if silicon in ("ground", "dielectric"):
            self.ground[:, 0] = True
        self._build()

    def _build(self):
        nx, nz = self.x.size, self.z.size
        dx = np.diff(self.x)
        dz = np.diff(self.z)
        eps = self.eps
        number = np.arange(nx * nz).reshape(nx, nz)

        # horizontal links: cell rows above and below the link, half heights each
        half_dz_lower = np.concatenate([[0.0], dz / 2])
        half_dz_upper = np.concatenate([dz / 2, [0.0]])
        eps_lower = np.zeros((nx - 1, nz), dtype=eps.dtype)
        eps_upper = np.zeros((nx - 1, nz), dtype=eps.dtype)
        eps_lower[:, 1:] = eps
        eps_upper[:, :-1] = eps
        horizontal = (eps_lower * half_dz_lower + eps_upper * half_dz_upper) / dx[:, None]

        half_dx_left = np.concatenate([[0.0], dx / 2])
        half_dx_right = np.concatenate([dx / 2, [0.0]])
        eps_left = np.zeros((nx, nz - 1), dtype=eps.dtype)
        eps_right = np.zeros((nx, nz - 1), dtype=eps.dtype)
        eps_left[1:, :] = eps
        eps_right[:-1, :] = eps
        vertical = (eps_left * half_dx_left[:, None] + eps_right * half_dx_right[:, None]) / dz[None, :]

        rows = np.concatenate([number[:-1, :].ravel(), number[:, :-1].ravel()])
        cols = np.concatenate([number[1:, :].ravel(), number[:, 1:].ravel()])
        values = np.concatenate([horizontal.ravel(), vertical.ravel()])
        size = nx * nz
        links = sparse.coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
        links = links + links.T
        degree = np.asarray(links.sum(axis=1)).ravel()
        self.laplacian = (sparse.diags(degree) - links).tocsr()

        # surface length of every conductor node, for the charge density
        inside = self.owner >= 0
        boundary = inside.copy()
        interior = np.zeros_like(inside)
        interior[1:-1, 1:-1] = inside[1:-1, 1:-1] & inside[:-2, 1:-1] & inside[2:, 1:-1] & inside[1:-1, :-2] & inside[1:-1, 2:]
        boundary &= ~interior
        self.boundary = boundary
        cell_x = np.concatenate([[0.0], dx / 2]) + np.concatenate([dx / 2, [0.0]])
        cell_z = np.concatenate([[0.0], dz / 2]) + np.concatenate([dz / 2, [0.0]])
        left_free = np.zeros_like(inside)
        left_free[1:, :] = ~inside[:-1, :]
        right_free = np.zeros_like(inside)
        right_free[:-1, :] = ~inside[1:, :]
        below_free = np.zeros_like(inside)
        below_free[:, 1:] = ~inside[:, :-1]
        above_free = np.zeros_like(inside)
        above_free[:, :-1] = ~inside[:, 1:]
        faces_x = (left_free | right_free) & boundary
        faces_z = (below_free | above_free) & boundary
        self.node_length = faces_x * cell_z[None, :] + faces_z * cell_x[:, None]

    def solve(self, voltages: dict) -> Solution:
        """Potentials for conductor voltages (others at 0 V); returns charges per unit length."""
        for name in voltages:
            if name not in self.names:
                raise FieldError(f"unknown conductor {name!r}")
        fixed = (self.owner >= 0) | self.ground
        potential = np.zeros(self.owner.shape, dtype=self.laplacian.dtype)
        for index, name in enumerate(self.names):
            potential[self.owner == index] = voltages.get(name, 0.0)
        fixed_flat = fixed.ravel()
        free = np.flatnonzero(~fixed_flat)
        known = np.flatnonzero(fixed_flat)
        matrix = self.laplacian[free][:, free].tocsc()
        right = -self.laplacian[free][:, known] @ potential.ravel()[known]
        flat = potential.ravel().copy()
        flat[free] = sparse_linalg.spsolve(matrix, right)
        node_charge = (self.laplacian @ flat).reshape(self.owner.shape) * EPSILON_0
        charges = {name: node_charge[self.owner == index].sum() for index, name in enumerate(self.names)}
        charges["ground"] = node_charge[self.ground & (self.owner < 0)].sum()
        surface = {}
        for index, name in enumerate(self.names):
            mask = (self.owner == index) & self.boundary
            surface[name] = (node_charge[mask], self.node_length[mask])
        return Solution(charges=charges, surface=surface)


@dataclass(frozen=True)
class StaticValues:
    """Per-unit-length capacitances in F/m and the high-frequency current crowding."""

    c_air: float
    c_direct: float  # signal to shields with the silicon taking no flux
    c_oxo: float
    c_ox: float
    c_inf: float
    crowding_per_m: float  # sum of (q/Q)^2 / dl over every surface, 1/m

    @property
    def c_0(self):
        return self.c_oxo + self.c_ox


def _crowding(solution):
    """Sum of (q/Q)^2 / dl over every conductor surface, 1/m."""
    total = solution.charges["signal"]
    crowding = 0.0
    for name in ("signal", "left", "right"):
        charge, length = solution.surface[name]
        used = length > 0
        crowding += np.sum((charge[used] / total) ** 2 / length[used])
    return crowding


def solve_statics(section: CrossSection, resolution: float = 1.0) -> StaticValues:
    """C_air, C_direct, C_oxo, C_ox and C_inf of the section from four field solves."""
    vacuum = CrossSection(
        section.width_um, section.spacing_um, section.shield_um, section.thickness_um, section.height_um, dielectrics=()
    )
    air = Grid(vacuum, silicon="none", resolution=resolution).solve({"signal": 1.0})
    c_air = air.charges["signal"]

    # The high-frequency current follows the charge of the air solve. The charge density at a square
    # corner goes as r^(-1/3), so the sum of squares converges as h^(1/3) with the mesh step h: we take
    # it on two meshes and extrapolate with that rate.
    finer = Grid(vacuum, silicon="none", resolution=2 * resolution).solve({"signal": 1.0})
    coarse_sum, fine_sum = _crowding(air), _crowding(finer)
    rate = 2 ** (-1 / 3)
    crowding = fine_sum + (fine_sum - coarse_sum) * rate / (1 - rate)

    grounded = Grid(section, silicon="ground", resolution=resolution).solve({"signal": 1.0})
    c_0 = grounded.charges["signal"]
    c_oxo = -(grounded.charges["left"] + grounded.charges["right"])
    c_ox = c_0 - c_oxo

    lossless = Grid(section, silicon="dielectric", resolution=resolution).solve({"signal": 1.0})
    c_inf = lossless.charges["signal"]

    excluded = Grid(section, silicon="insulator", resolution=resolution).solve({"signal": 1.0})
    c_direct = excluded.charges["signal"]
    return StaticValues(c_air=c_air, c_direct=c_direct, c_oxo=c_oxo, c_ox=c_ox, c_inf=c_inf, crowding_per_m=crowding)


def complex_admittance(section: CrossSection, frequency_hz: float, conductivity: float, resolution: float = 1.0):
    """Y = G + jwC per unit length with silicon of complex permittivity, grounded far below."""
    omega = 2 * np.pi * frequency_hz
    permittivity = SILICON_PERMITTIVITY - 1j * conductivity / (omega * EPSILON_0)
    grid = Grid(section, silicon="dielectric", resolution=resolution, silicon_permittivity=permittivity)
    solution = grid.solve({"signal": 1.0})
    return 1j * omega * solution.charges["signal"]
