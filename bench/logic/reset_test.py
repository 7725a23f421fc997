#!/usr/bin/env python3
"""Reset test of nikso_logic in Icarus with the recovered clock stopped."""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import rtl  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", action="append", default=[],
                        help="SystemVerilog file compiled in place of the rtl/ file of the same "
                             "name, or in addition")
    parser.add_argument("--folder", help="run folder (a temporary one by default)")
    args = parser.parse_args()

    try:
        files = rtl.sources(extra=args.source) + [rtl.TESTBENCHES / "reset_tb.sv"]
        with tempfile.TemporaryDirectory(prefix="nikso_reset_") as scratch:
            text = rtl.icarus(files, "reset_tb", args.folder or scratch)
        found = rtl.figures(text, required=["reset_unknown_outputs", "reset_output_bits"])
    except (rtl.RtlError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    if found["reset_output_bits"] <= 0:
        print("reset test failed: the testbench counted no output bits", file=sys.stderr)
        return 1

    print(f"reset_output_bits = {found['reset_output_bits']}")
    print(f"reset_unknown_outputs = {found['reset_unknown_outputs']}")
    print(f"cpu_seconds = {rtl.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
