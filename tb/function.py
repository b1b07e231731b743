#!/usr/bin/env python3
"""Main function bench

Powers the IP and the mixer up with the LO and RF tones off, then runs the deck's
transient with the tones on from that operating point, so that the fine time
steps are spent on the filter's response and not on the power-up.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from acbench import Bench, fail  # noqa: E402


def main():
    bench = Bench("tb/function.sp")
    nodesets = bench.power_up(bench.with_params(loswing=0, arf=0))
    bench.analyse(bench.before, nodesets)
    sys.stdout.write(bench.measure(["python3", "-m", "measure", "function", "function_tran.txt",
                                    "--if", "10.7e6", "--image", "32.1e6", "--periods", "10"]))


if __name__ == "__main__":
    if len(sys.argv) != 1:
        fail("usage: function.py")
    main()
