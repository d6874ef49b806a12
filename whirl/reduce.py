"""Elmore and moment-matched pi models of a distributed RC wire."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .ladder import _value

# powers s^0 .. s^3 are enough for three admittance moments
TERMS = 4


@dataclass(frozen=True)
class Pi:
    c_near: float
    resistance: float
    c_far: float
    name: str


# input checks


def _positive(label, number):
    number = float(number)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{label} must be positive and finite, got {number}")
    return number


def _load(c_load):
    c_load = float(c_load)
    if not math.isfinite(c_load) or c_load < 0:
        raise ValueError(f"load capacitance must be zero or positive and finite, got {c_load}")
    return c_load


# power series in s


def _add(first, second):
    return [a + b for a, b in zip(first, second)]


def _multiply(first, second):
    product = [0.0] * TERMS
    for i, a in enumerate(first):
        for j, b in enumerate(second[: TERMS - i]):
            product[i + j] += a * b
    return product


def _divide(numerator, denominator):
    quotient = [0.0] * TERMS
    for k in range(TERMS):
        carried = sum(quotient[j] * denominator[k - j] for j in range(k))
        quotient[k] = (numerator[k] - carried) / denominator[0]
    return quotient


def _in_x(coefficients, time_constant):
    """A series in x = s R C rewritten as a series in s."""
    return [c * time_constant**k for k, c in enumerate(coefficients)]


# line moments


def admittance_moments(resistance, capacitance, c_load=0.0) -> tuple[float, float, float]:
    """y1, y2, y3 of the driving-point admittance of a uniform RC line with c_load at its far end."""
    resistance = _positive("wire resistance", resistance)
    capacitance = _positive("wire capacitance", capacitance)
    c_load = _load(c_load)
    time_constant = resistance * capacitance

    # cosh(theta) and sinh(theta)/theta with theta^2 = x
    cosh = _in_x([1 / math.factorial(2 * k) for k in range(TERMS)], time_constant)
    sinc = _in_x([1 / math.factorial(2 * k + 1) for k in range(TERMS)], time_constant)
    s = [0.0, 1.0, 0.0, 0.0]

    # ABCD of the line, with Y_L = s c_load
    a = d = cosh
    b = [resistance * term for term in sinc]
    c = _multiply(s, [capacitance * term for term in sinc])
    y_load = [c_load * term for term in s]

    numerator = _add(c, _multiply(d, y_load))
    denominator = _add(a, _multiply(b, y_load))
    y = _divide(numerator, denominator)
    return y[1], y[2], y[3]


# pi models


def elmore_pi(resistance, capacitance) -> Pi:
    resistance = _positive("wire resistance", resistance)
    capacitance = _positive("wire capacitance", capacitance)
    return Pi(capacitance / 2, resistance, capacitance / 2, "elmore")


def moment_matched_pi(resistance, capacitance, c_load=0.0) -> Pi:
    """The pi of "Modeling the Driving-Point Characteristic of Resistive Interconnect for Accurate Delay
    Estimation" (O'Brien and Savarino), matched to the line loaded with c_load."""
    y1, y2, y3 = admittance_moments(resistance, capacitance, c_load)
    c_two = y2**2 / y3
    pi_resistance = -(y3**2) / y2**3
    c_near = y1 - c_two

    # the testbench puts the load pin on the far node, so we take it back out of C2 here
    c_far = c_two - float(c_load)
    if c_far < 0 or c_near < 0:
        raise ValueError(f"moment matching gave a negative capacitance (near {c_near:.4g} F, far {c_far:.4g} F)")
    return Pi(c_near, pi_resistance, c_far, "moment_matched")


# netlist


def pi_subcircuit(name: str, pi: Pi) -> str:
    """The pi as a subcircuit with ports in, out and ref."""
    if not pi.resistance > 0:
        raise ValueError(f"pi resistance must be positive, got {pi.resistance}")
    lines = [f".subckt {name} in out ref", f"cnear in ref {_value(pi.c_near)}", f"rwire in out {_value(pi.resistance)}"]
    if pi.c_far != 0:
        lines.append(f"cfar out ref {_value(pi.c_far)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def element_count(subcircuit: str) -> int:
    """Element lines of a netlist text, the study's cost of a model."""
    return sum(1 for line in subcircuit.splitlines() if line.strip()[:1].isalpha())
