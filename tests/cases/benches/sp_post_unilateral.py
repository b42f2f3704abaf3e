"""Writes sp_post_unilateral.s4p, a flat unilateral amplifier on the ports inp, inn, outp, outn."""

from pathlib import Path

import numpy as np
import skrf

# differential S at 100 ohm, with no common-mode or mode-conversion terms
INPUT = 0.08 * np.exp(1j * np.radians(-40))
REVERSE = 0.0105 * np.exp(1j * np.radians(-60))
FORWARD = 5.6 * np.exp(1j * np.radians(150))
OUTPUT = 0.15 * np.exp(1j * np.radians(70))

mixed = np.zeros((4, 4), dtype=complex)
mixed[:2, :2] = [[INPUT, REVERSE], [FORWARD, OUTPUT]]
to_single = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)

# flat, so the centre point is enough
amplifier = skrf.Network(frequency=skrf.Frequency.from_f([2.44e9], unit="Hz"),
                         s=(to_single.T @ mixed @ to_single)[np.newaxis], z0=50.0)
amplifier.write_touchstone("sp_post_unilateral", dir=str(Path(__file__).parent))
