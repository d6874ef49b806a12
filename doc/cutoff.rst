Transverse-ground cut-off
=========================

The coplanar line is meant to return its current through the two shields. Because the substrate is tied to the same ground at both ends of the line, the silicon below offers a second, parallel return path. We define the transverse-ground cut-off frequency F_C as the lowest frequency at which 10% of the return current flows in the silicon instead of the shields. Below it the silicon only shapes the Y element, through transverse currents, and the Z element can ignore the substrate.

Derivation
----------

Both returns share the signal, so we treat them as two loops with a common branch. With the loop inductance L1 of signal and shields, L2 of signal and silicon, and their mutual inductance M, the same voltage drop across both returns splits the current as

.. math::

   \frac{I_{si}}{I} = \frac{Z_1 - Z_M}{Z_1 + Z_2 - 2 Z_M},
   \qquad Z_1 = j\omega L_1,\quad Z_2 = R_{si} + j\omega L_2,\quad Z_M = j\omega M

The silicon path is a bar one skin depth deep, :math:`\delta = \sqrt{\rho_{si} / (\pi f \mu_0)}`, directly below the signal. Its width is the signal width widened by the signal's height and thickness on each side, :math:`w + 2(h + t)`, which is where the image current of a strip at height h spreads. Its resistance per unit length is :math:`R_{si} = \rho_{si} / (\delta (w + 2(h + t)))`. Every inductance is written with partial self and mutual inductances of rectangular bars (the closed form used for L_0), with the two shields taken as one return that carries half the current in each bar:

.. math::

   L_1 - M = L_{gg} - L_{sg} + L_{si} - L_{gi},
   \qquad L_1 + L_2 - 2M = L_{gg} + L_{ii} - 2 L_{gi}

F_C solves :math:`|I_{si} / I| = 0.1`. As frequency rises, δ shrinks, so R_si grows as the square root of f while the reactance grows as f, and the share rises steadily. ``whirl.cutoff.cutoff_frequency`` scans 1 MHz to 1e16 Hz on a log grid and refines the first crossing with Brent's method. ``whirl.cutoff.resistivity_for`` solves the same equation for the resistivity at a given frequency.

The shields' own resistance is left out of Z_1. That holds where the shields' reactance dominates, above R_shields / (2 pi L1), which is a few GHz for the narrow lines. Below that the real split also depends on the resistance of the substrate contacts, which the kit does not give.

Paper's worked example
----------------------

The paper states that w = s = ws = 6 um, t = h = 0.3 um puts F_C below 100 GHz only for a substrate under about 0.05 ohm cm. ``whirl.cutoff.paper_example`` builds that section in one dielectric (the permittivity does not enter this derivation), and the release-1 report gives the resistivity for which our F_C is 100 GHz next to the paper's figure. It is reported, not judged.

Check
-----

``tests/test_cutoff.py`` holds the share of the paper example at 0.05 ohm cm and 100 GHz to a hand calculation, in which the bars' mean log distances are replaced by centre distances and Rosa's geometric mean distance of a rectangle. It also checks that the share grows with frequency, falls with resistivity, and that the search stops with an error where the share never crosses 10%.
