"""Second checks of the targets against the filament solve and the complex-permittivity field solve."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .fields import complex_admittance
from .filaments import series_impedance
from .targets import TargetError, build_targets, cross_section

SECOND_CHECK_BOUND = 0.30
LOW_FREQUENCY_HZ = 1e6


@dataclass(frozen=True)
class Comparison:
    kit: str
    case: str
    resistivity_ohm_cm: float | None  # None for R and L, which do not see the substrate
    quantity: str
    frequency: float
    target: float
    second: float
    ratio: float  # target / second

    @property
    def passed(self) -> bool:
        """The ratio lies in [1 - bound, 1 + bound], both limits included."""
        ratio = self.ratio
        return bool(np.isfinite(ratio) and 1 - SECOND_CHECK_BOUND <= ratio <= 1 + SECOND_CHECK_BOUND)


def _ratio(target, second):
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(np.float64(target) / np.float64(second))


def second_checks(stack, f_top: float, case: str = "narrow", resistivities=(1.0, 13.5)) -> list[Comparison]:
    """R and L at 1 MHz, at the relaxation pole of every resistivity and at f_top; C and G at 1 MHz,
    the pole and f_top for each resistivity."""
    if not (np.isfinite(f_top) and f_top > 0):
        raise TargetError(f"band top must be a positive frequency, got {f_top}")
    resistivities = tuple(resistivities)
    if not resistivities:
        raise TargetError("no substrate resistivities given")
    cross_section(stack, case)
    targets = {resistivity: build_targets(stack, case, resistivity) for resistivity in resistivities}
    first = targets[resistivities[0]]
    comparisons = []

    # series impedance, once per kit
    frequencies = np.unique([LOW_FREQUENCY_HZ, *(t.f_rel for t in targets.values()), f_top])
    omega = 2 * np.pi * frequencies
    target_z = first.z(frequencies)
    second_z = series_impedance(first.section, stack.sheet_ohm, frequencies)
    for quantity, target, second in (
        ("R", target_z.real, second_z.real),
        ("L", target_z.imag / omega, second_z.imag / omega),
    ):
        for frequency, value, reference in zip(frequencies, target, second):
            comparisons.append(
                Comparison(stack.kit, case, None, quantity, float(frequency), float(value), float(reference),
                           _ratio(value, reference))
            )

    # shunt admittance, per resistivity
    for resistivity, values in targets.items():
        for frequency in (LOW_FREQUENCY_HZ, values.f_rel, f_top):
            omega = 2 * np.pi * frequency
            target_y = complex(values.y(frequency))
            second_y = complex(complex_admittance(values.section, frequency, values.conductivity))
            for quantity, value, reference in (
                ("C", target_y.imag / omega, second_y.imag / omega),
                ("G", target_y.real, second_y.real),
            ):
                comparisons.append(
                    Comparison(stack.kit, case, resistivity, quantity, float(frequency), value, reference,
                               _ratio(value, reference))
                )
    return comparisons
