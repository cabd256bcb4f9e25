"""Loop gain of the bias core's beta multiplier."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError

# Nets of the core loop in the bias cell
GATE, DRAIN = "vn", "vp"
FIXTURE = Path(__file__).resolve().parent.parent / "benches" / "loop.sp"


def subcircuit(netlist, name):
    """The lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    return found[0].split("\n")


def mos(line):
    """(name, drain, gate, source, bulk, model) of a kit MOS instance, or None."""
    words = re.sub(r"\s+(\$|;).*", "", line).split()
    if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"[np]fet", words[5], re.I):
        return words[0], *words[1:6]
    return None


def broken(netlist, cell="bias"):
    """The cell as subcircuit CELL_loop with the gates of the K devices moved to loopin.

    vn keeps the gate load of those devices through copies whose drains and sources sit on a replica of their branch,
    so the node that the loop returns to is loaded as in the cell."""
    lines = subcircuit(netlist, cell)
    header, body = lines[0].split(), lines[1:-1]
    k_devices = [device for device in map(mos, body) if device and device[1] == DRAIN and device[2] == GATE]
    if not k_devices:
        raise MeasureError(f"no device of {cell} has its gate on {GATE} and its drain on {DRAIN}")
    sources = {device[3] for device in k_devices}
    diodes = [device for device in map(mos, body) if device and device[1] == device[2] == DRAIN]
    if not diodes:
        raise MeasureError(f"{cell} has no diode on {DRAIN} to copy for the load branch")

    # Rename nets of the load branch
    def copied(line, prefix):
        words = line.split()
        renamed = [f"{words[0]}_{prefix}"] + ["load" + word if word in sources or word == DRAIN else word for word in words[1:]]
        return " ".join(renamed)

    # Move the K gates and copy the branch for the load
    out = [f".subckt {cell}_loop " + " ".join(header[2:]) + " inject"]
    names = {device[0] for device in k_devices}
    for line in body:
        words = line.split()
        if words and words[0] in names:
            out.append(" ".join(words[:2] + ["loopin"] + words[3:]))
            out.append(copied(line, "load"))
        else:
            out.append(line)
    diode_names = {device[0] for device in diodes}
    out += [copied(line, "load") for line in body if line.split() and line.split()[0] in diode_names]
    on_source = [line for line in body if line.split() and line.split()[0] not in names
                 and not mos(line) and set(line.split()[1:3]) & sources]
    out += [copied(line, "load") for line in on_source]

    # Feed DC through a huge inductor and the test signal through a huge capacitor
    out += ["lbreak vn loopin 1e9", "cinject loopin inject 1", ".ends"]
    return "\n".join(out) + "\n", len(k_devices)


def margin(peak):
    """Margin in dB of a loop gain whose largest magnitude is peak."""
    if not math.isfinite(peak) or peak <= 0:
        raise MeasureError(f"the loop gain peak {peak} is not a positive number")
    return -20 * math.log10(peak)


def value(log, name):
    """The last 'name = number' that ngspice printed."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None


def run(folder, netlist_path, header_path):
    """Write the broken cell and the deck, simulate, and return the figures."""
    folder = Path(folder)
    cell, count = broken(Path(netlist_path).read_text())
    (folder / "bias_loop.spice").write_text(cell)
    print(f"loop: {count} gates moved to loopin", file=sys.stderr)
    fixture = FIXTURE.read_text().split("\n")
    deck = [fixture[0], f'.include "{header_path}"', ".include bias_loop.spice"] + fixture[1:]
    (folder / "loop_run.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "loop_run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise MeasureError(f"ngspice failed; see {folder / 'loop_run.log'}")
    tail = value(log, "tail_current")
    if abs(tail) < 1e-6:
        raise MeasureError(f"the core rests at {abs(tail) * 1e6:.3f} uA, its zero-current state")
    return {"peak": value(log, "loop_peak"), "dc": value(log, "loop_dc"), "tail": abs(tail)}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        found = run(folder, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])
        print(f"loop: tail {found['tail'] * 1e6:.2f} uA, gain {found['dc']:.3f} at 1 Hz, "
              f"{found['peak']:.3f} at most", file=sys.stderr)
        print(f"bias_margin_db = {margin(found['peak']):.3f}")
    except KeyError as error:
        print(f"Error: ${error.args[0]} is not set", file=sys.stderr)
        sys.exit(1)
    except (MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
