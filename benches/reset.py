#!/usr/bin/env python3
"""Reset test of the sequencer in Icarus: every output bit must be 0 or 1 at every sample from the
reset on, with the inputs unknown until after it. Run as benches/logic.py runs the logic bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import logic  # noqa: E402

if __name__ == "__main__":
    logic.main("reset")
