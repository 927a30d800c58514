# SPDX-License-Identifier: Apache-2.0
"""A test lane for the closed loop (not product code): model.frontend.LaneModel with every ladder threshold,
and so every calibration target, scaled by SCALE, so that the span search keeps a span other than the reset
span 3 and the sequencer calibrates a second time, at the chosen span (tests/test_logic.py)."""
import numpy as np

from model import frontend

SCALE = 1.25


class ScaledLadderLane(frontend.LaneModel):
    def __init__(self, *args, **kw):
        super().__init__(*args, **kw)
        self.thresholds = np.asarray(self.thresholds, dtype=float) * SCALE
