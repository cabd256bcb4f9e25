"""Print a bench's figures from the waveforms that its run wrote."""

import argparse
import os
import sys
from pathlib import Path

from . import MeasureError, link, waves

NS = 1e-9


def data_run(folder, name, bit, bits, start=200 * NS):
    """Errors, delay and distortion of a PRBS run, with the input pair's stress."""
    found = waves.read(Path(folder) / f"{name}.dat", ["v(din)", "v(dout,vss_rx)", "v(vdd)", "v(vdd_rx,vss_rx)"])
    figures = link.figures(found["time"], found["v(din)"], found["v(dout,vss_rx)"], found["v(vdd)"] / 2,
                           found["v(vdd_rx,vss_rx)"] / 2, start, bit, bits)
    print(f"{name}: {figures['edges_in']} Din edges, {figures['edges_out']} Dout edges", file=sys.stderr)
    print(f"errors = {figures['errors']}")
    print(f"delay_ns = {figures['delay'] / NS:.4f}")
    print(f"pwd_ns = {figures['pwd'] / NS:.4f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["link", "fast"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        if args.bench == "link":
            data_run(args.folder, "link", 20 * NS, 127)
        else:
            data_run(args.folder, "fast", 10 * NS, 127)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
