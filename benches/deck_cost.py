"""Device-points of a deck bench's run, read from its log after the run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import SimulationError, device_points  # noqa: E402


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        print(f"device_points = {device_points(log.read_text()):.4e}")
    except (KeyError, OSError, SimulationError) as error:
        print(f"deck cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
