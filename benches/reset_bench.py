#!/usr/bin/env python3
"""Reset test bench of the logic"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from mdll import reset_test  # noqa: E402


def main():
    root = Path(__file__).resolve().parents[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "runs" / "reset")) / "reset"
    print(f"reset test in Icarus, run folder {folder}", flush=True)
    try:
        text = reset_test.run(folder)
        ports = reset_test.output_ports()
        unknown = reset_test.parse_report(text, ports)
    except reset_test.ResetTestError as error:
        print(f"reset test failed: {error}", flush=True)
        return 1
    for line in text.splitlines():
        if line.startswith(("reset test", "rst_n", "first look", "second look")):
            print(line)
        elif line.startswith("output") and not line.endswith(" unknown 0"):
            print(line)
    print(f"{len(ports)} outputs, {sum(ports.values())} bits checked at each look")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
