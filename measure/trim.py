"""Trim search of the latch thresholds."""

import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, measured, ramp, waves

NS = 1e-9
MV = 1e-3

BITS = 5
TOP = 2**BITS - 1
NOMINAL = 10

HOLD_EDGE = 100 * NS
HOLD_STOP = ramp.START + HOLD_EDGE + 300 * NS
STEP = 5 * NS
TAIL = 10 * NS

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "ramp.sp"
LINK = ROOT / "cells" / "link.spice"
DATA = "trim.dat"
MARK = "trim-search-ready"
FAILURE = re.compile(r"\berror\b|abort|timestep too small|not parsed", re.IGNORECASE)

EDGES = {"rise": +1, "fall": -1}

TYPICAL_TEMP = 27
TYPICAL_SUPPLY = 1.8

# Kit files of the typical process, resistors and capacitors, in place of the corner's
KIT_FILES = [
    (re.compile(r"(/continuous/parameters_fet_)\w+(\.spice)"), r"\g<1>tt\g<2>"),
    (re.compile(r"(/continuous/parameters_res_)\w+(\.spice)"), r"\g<1>nom\g<2>"),
    (re.compile(r"(/continuous/parameters_cap_)\w+(\.spice)"), r"\g<1>nom\g<2>"),
    (re.compile(r"(/corners/)\w+(\.spice)"), r"\g<1>tt\g<2>"),
    (re.compile(r"(/corners/)\w+(/specialized_cells\.spice)"), r"\g<1>tt\g<2>"),
    (re.compile(r"(/rescap/)res_\w+?__cap_\w+?(__lin)?(\.spice)"), r"\g<1>res_typical__cap_typical\g<2>\g<3>"),
]
SUPPLY_PARAMETERS = ("vdd", "vdd_rx")
SHARED_SEARCHES = "searches"


def search(flips, bits=BITS):
    """Largest code at which the latch still flips at the target, found from the top bit down."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if flips(trial):
            code = trial
    return code


def candidates(code, top=TOP):
    """The two codes that straddle the target after the search."""
    return (code, code + 1) if code < top else (code - 1, code)


def nearer(readings, target):
    """The code of {code: threshold} whose threshold lies nearer the target."""
    if not readings:
        raise MeasureError("no threshold to choose from")
    return min(readings, key=lambda code: abs(readings[code] - target))


def trim(sense, flips, threshold):
    """Code and threshold after the search by holds and the ramps at the two last candidates."""
    code = search(flips)
    readings = {candidate: threshold(candidate) for candidate in candidates(code)}
    best = nearer(readings, sense * ramp.TARGET)
    return best, readings[best]


def levels(code, bits=BITS):
    """Pin levels (0 or 1) of a code, most significant bit first."""
    if not 0 <= code < 2**bits:
        raise MeasureError(f"code {code} does not fit in {bits} bits")
    return [(code >> bit) & 1 for bit in reversed(range(bits))]


def typical(header):
    """The corner's header moved to 27 C, typical process and 1.8 V, keeping its seed and mismatch switches."""
    files = [0] * len(KIT_FILES)
    lines, found = [], {"temp": 0, **{name: 0 for name in SUPPLY_PARAMETERS}}
    for line in header.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".include":
            for index, (pattern, replacement) in enumerate(KIT_FILES):
                line, count = pattern.subn(replacement, line)
                files[index] += count
        elif word == ".temp":
            line = f".temp {TYPICAL_TEMP}"
            found["temp"] += 1
        elif word == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*\S+\s*", line, re.IGNORECASE)
            if match and match[1].lower() in SUPPLY_PARAMETERS:
                line = f".param {match[1]}={TYPICAL_SUPPLY:g}"
                found[match[1].lower()] += 1
        lines.append(line)

    # Fail on a header whose corner can't be moved
    missing = [name for name, count in found.items() if not count]
    missing += [pattern.pattern for (pattern, _), count in zip(KIT_FILES, files) if count < 1]
    if missing:
        raise MeasureError("the header sets no " + ", ".join(missing) + " to move to the typical corner")
    return "\n".join(lines) + "\n"


def deck_head(title, header, netlist, link):
    """Title, signoff's models and cells, and the link without the cells that it includes."""
    lines = [title, f".include {header}", f".include {netlist}"]
    return lines + [line for line in link.splitlines() if not line.lower().startswith(".include")]


def compose(fixture, link, header, netlist, title):
    """The search deck: the fixture of the ramp bench around the link, on signoff's models and cells."""
    lines = deck_head(title, header, netlist, link)

    # Take the fixture without its title, cells, parameters and control block
    # The header sets the corner's supplies, so the fixture's own values must not follow it.
    inside = False
    for line in fixture.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        if not inside and word not in (".include", ".param", ".end"):
            lines.append(line)
        if word == ".endc":
            inside = False
    return "\n".join(lines + [".end", ""])


def check_output(lines):
    """Fail on any line in which ngspice reports an error."""
    for line in lines:
        if FAILURE.search(line):
            raise MeasureError(f"ngspice: {line.strip()}")


class Simulator:
    """One ngspice process in pipe mode, which keeps its circuit and so its mismatch draw across runs."""

    def __init__(self, deck, folder, log="trim.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as problem:
            raise MeasureError(f"ngspice does not start: {problem}") from None
        try:
            self.command(["set wr_singlescale", "set wr_vecnames"])
        except MeasureError:
            self.close()
            raise

    def command(self, lines):
        """Send commands and return what ngspice printed until it echoes the mark."""
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {MARK}", ""]))
            self.process.stdin.flush()
        except OSError:
            raise MeasureError("ngspice has stopped") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                check_output(printed)
                raise MeasureError("ngspice stopped before it finished the commands")
            self.log.write(line)
            if line.strip() == MARK:
                break
            printed.append(line)
        check_output(printed)
        return printed

    def run(self, pins, halves, stop, vdd_rx):
        """One transient with the given pin levels {source: 0 or 1} and test-pin breakpoints."""
        path = self.folder / DATA
        path.unlink(missing_ok=True)
        points = " ".join(f"{value:.6g}" for value in halves)
        lines = [f"alter {source} dc = {level * vdd_rx:.6g}" for source, level in pins.items()]
        lines += [f"alter @vramp_p[pwl] = [ {points} ]", f"alter @vramp_n[pwl] = [ {points} ]",
                  f"tran 1n {stop:.6g} 0 {STEP:.6g}", f"wrdata {DATA} " + " ".join(ramp.VECTORS)]
        self.command(lines)
        return path

    def close(self):
        try:
            rest, _ = self.process.communicate("quit\n")
        except (OSError, ValueError):
            self.process.kill()
            rest, _ = self.process.communicate()
        self.log.write(rest or "")
        self.log.close()


def pins(codes):
    """Levels of every trim pin source for {edge: code}."""
    return {f"v{edge}{BITS - 1 - index}": level for edge in EDGES for index, level in enumerate(levels(codes[edge]))}


def hold_breakpoints(sense):
    """Test-pin breakpoints that set the state at the far end of the sweep and then hold at the target."""
    start, target = -sense * ramp.SWEEP / 2, sense * ramp.TARGET / 2
    return [0.0, start, ramp.START, start, ramp.START + HOLD_EDGE, target, HOLD_STOP, target]


def flipped(found, sense):
    """Whether the latch left the state set before the hold, read at the end of the hold."""
    ramp.check_state(found, ramp.START, sense)
    time = found["time"]
    if time[-1] < HOLD_STOP:
        raise MeasureError("the hold record ends early")
    vin = np.interp(HOLD_STOP, time, found[ramp.INPUT])
    if abs(vin - sense * ramp.TARGET) > ramp.SETTLED:
        raise MeasureError(f"the input is at {vin / MV:.1f} mV at the end of the hold")
    return bool(np.sign(np.interp(HOLD_STOP, time, found[ramp.OUTPUT])) == sense)


class Bench:
    """Holds and ramps of one mismatch sample, all in one simulator."""

    def __init__(self, simulator, vdd_rx):
        self.simulator, self.vdd_rx = simulator, vdd_rx
        self.holds = 0
        self.readings = {}

    def hold(self, edge, codes):
        sense = EDGES[edge]
        path = self.simulator.run(pins(codes), hold_breakpoints(sense), HOLD_STOP + TAIL, self.vdd_rx)
        self.holds += 1
        result = flipped(waves.read(path, ramp.VECTORS), sense)
        print(f"{edge} hold at {sense * ramp.TARGET / MV:+.0f} mV, codes {codes['rise']:2d} {codes['fall']:2d}: "
              f"{'flips' if result else 'holds'}", file=sys.stderr)
        return result

    def sweep(self, edge, codes):
        """Threshold of one ramp, taken once for each edge and pair of codes."""
        key = (edge, codes["rise"], codes["fall"])
        if key not in self.readings:
            sense = EDGES[edge]
            path = self.simulator.run(pins(codes), ramp.pwl(sense), ramp.STOP + TAIL, self.vdd_rx)
            self.readings[key] = ramp.read(path, sense)
            print(f"{edge} ramp, codes {codes['rise']:2d} {codes['fall']:2d}: {self.readings[key] / MV:+.2f} mV",
                  file=sys.stderr)
        return self.readings[key]


def search_key(*texts):
    """Digest of the search deck's contents, without comment lines, which name the corner and sample."""
    digest = hashlib.sha256()
    for text in texts:
        kept = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
        digest.update("\n".join(kept).encode())
        digest.update(b"\0")
    return digest.hexdigest()


def shared(path, compute):
    """Result of compute, kept in path for the other corners of the run that search the same deck."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                found = json.loads(path.read_text())
                return found["figures"], found["codes"], True
            except (ValueError, KeyError, TypeError) as problem:
                raise MeasureError(f"the kept search {path} can't be read: {problem}") from None
        figures, codes = compute()
        partial = path.with_suffix(".part")
        partial.write_text(json.dumps({"figures": figures, "codes": codes}))
        partial.replace(path)
        return figures, codes, False


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this from signoff")
    return value


def sample(deck, folder, vdd_rx, log):
    """A bench of the holds and ramps of this sample on one deck."""
    return Bench(Simulator(deck, folder, log), vdd_rx)


def measure():
    """Figures of one sample: both codes, the trimmed and the untrimmed thresholds and their errors."""
    folder = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    header = Path(setting("SIGNOFF_HEADER"))
    try:
        vdd_rx = float(setting("SIGNOFF_VDD_RX"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD_RX is not a number") from None
    try:
        original = header.read_text()
    except OSError as problem:
        raise MeasureError(f"the header can't be read: {problem}") from None
    moved = typical(original)
    (folder / "typical.spice").write_text(moved)

    # Write the search deck at the typical corner and the reading deck at this corner
    fixture, link, netlist = FIXTURE.read_text(), LINK.read_text(), setting("SIGNOFF_NETLIST")
    (folder / "search.sp").write_text(compose(fixture, link, folder / "typical.spice", netlist,
                                              f"* Trim search at 27 C, typical process, 1.8 V, seed {seed}"))
    (folder / "trim.sp").write_text(compose(fixture, link, header, netlist, f"* Trim reading at {corner}, seed {seed}"))

    # Search the rising code first, and the falling code with the rising code in place
    # The rising threshold is taken at the nominal falling code. Each step of the falling code moves it by
    # about 0.1 mV, because the falling DAC's current is dumped into the shared load node in the low state.
    def search_codes():
        print(f"search at 27 C, typical process, {TYPICAL_SUPPLY:g} V", file=sys.stderr)
        bench = sample("search.sp", folder, TYPICAL_SUPPLY, "search.log")
        try:
            figures, codes = {}, {edge: NOMINAL for edge in EDGES}
            for edge, sense in EDGES.items():
                code, figures[f"typical_{edge}_mv"] = trim(sense,
                                                          lambda trial: bench.hold(edge, {**codes, edge: trial}),
                                                          lambda trial: bench.sweep(edge, {**codes, edge: trial}))
                codes[edge] = figures[f"{edge}_code"] = code
            print(f"{bench.holds} holds and {len(bench.readings)} ramps", file=sys.stderr)
        finally:
            bench.simulator.close()
        return figures, codes

    # Take the search from another corner of this run where it searched the same deck
    # The search deck differs between corners only in its comments, so each seed is searched once a run.
    try:
        cells = Path(netlist).read_text()
    except OSError as problem:
        raise MeasureError(f"the netlist can't be read: {problem}") from None
    key = search_key(moved, fixture, link, cells)
    figures, codes, kept = shared(folder.parent / SHARED_SEARCHES / f"{key}.json", search_codes)
    if kept:
        print(f"search at 27 C, typical process, {TYPICAL_SUPPLY:g} V: taken from this seed's search at another "
              f"corner, codes {codes['rise']} {codes['fall']}", file=sys.stderr)

    # Read both thresholds at the corner with the codes found and with the nominal codes
    print(f"reading at {corner}", file=sys.stderr)
    bench = sample("trim.sp", folder, vdd_rx, "trim.log")
    try:
        for edge in EDGES:
            figures[f"{edge}_mv"] = bench.sweep(edge, codes)
        nominal = {edge: bench.sweep(edge, {name: NOMINAL for name in EDGES}) for edge in EDGES}
        print(f"{len(bench.readings)} ramps", file=sys.stderr)
    finally:
        bench.simulator.close()

    figures["error_mv"] = ramp.error(figures["rise_mv"], figures["fall_mv"])
    figures["untrimmed_rise_mv"], figures["untrimmed_fall_mv"] = nominal["rise"], nominal["fall"]
    figures["untrimmed_error_mv"] = ramp.error(nominal["rise"], nominal["fall"])
    return figures


def main():
    figures = measured(measure)
    for edge in EDGES:
        print(f"{edge}_code = {figures[edge + '_code']}")
    for name in ("typical_rise_mv", "typical_fall_mv", "rise_mv", "fall_mv", "error_mv", "untrimmed_rise_mv",
                 "untrimmed_fall_mv", "untrimmed_error_mv"):
        print(f"{name} = {figures[name] / MV:.3f}")


if __name__ == "__main__":
    main()
