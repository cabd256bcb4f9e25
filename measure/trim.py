"""Trim of the latch thresholds from the pins."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import MeasureError, measured, ramp, waves
from .decks import BITS, NOMINAL, check_output, deck_head, levels, setting

NS = 1e-9
MV = 1e-3

TOP = 2**BITS - 1
LSB = 4 * MV
TARGET = ramp.TARGET
CHOICE = TARGET - LSB / 2

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "ramp.sp"
LINK = ROOT / "cells" / "link.spice"
CORNERS = ROOT / "signoff" / "link.limits.toml"
DATA = "trim.dat"
MARK = "trim-search-ready"
FIGURE = re.compile(r"^tester_(\w+)\s*=\s*(\S+)\s*$")

EDGES = {"rise": +1, "fall": -1}

# Tester's procedure from the pins
PD_RELEASE = 20 * NS
METER_AT = 400 * NS
# The far end flips the latch within about 41 ns from the far side of a threshold 27 mV off its target, and a hold of
# six source time constants then leaves at most 0.4 mV of the far end's distance on the test pins.
PRESET = 60 * NS
HOLD = 300 * NS
EXTRA = 100 * NS
SEARCH_STEP = 10 * NS
FINE_STEP = 2 * NS
FINEST_STEP = 0.5 * NS
# A step of several nanoseconds can cross a slow flip under a DC hold in one or two steps, and the post-amplifier's
# hold-low gate, which holds either state once lo has fallen, can then come out of the step closed with the latch
# high. Gear integration at 10 ns left it closed on 2 of 20 seeds at tt, and so did 4 ns and 10 ns with trtol=1, while
# 2 ns passed all 20. A seed that also closed it at 2 ns passed at 0.5 ns. The check of Dout against the latch catches
# a closed gate, and the whole search then runs again at the next finer step; a gate that closes at 0.5 ns fails the
# sample.
SEARCH_METHOD = ".option method=gear"
SEARCH_STOP = 20000 * NS
FAR = ramp.SWEEP
GUESS = 0.7
HELD = 0.5 * MV
UNDECIDED = 0.4
LATCH_DECIDED = 0.1

# Ramps at the preamp inputs at the corner
READ_START = 400 * NS
LEAD = 20 * MV
SPAN = 60 * MV
TURN = 10 * NS
SETTLE = 30 * NS
STEP = 5 * NS
TAIL = 10 * NS

TYPICAL_TEMP = 27
TYPICAL_SUPPLY = 1.8
TYPICAL = "tt"

# Kit files of a process and of its resistors and capacitors, in place of the header's
def kit_files(process, res, cap):
    """(pattern, replacement) of each kit file that a corner sets; res and cap are "high", "low" or "nom"."""
    rescap = {"nom": "typical"}
    return [
        (re.compile(r"(/continuous/parameters_fet_)\w+(\.spice)"), rf"\g<1>{process}\g<2>"),
        (re.compile(r"(/continuous/parameters_res_)\w+(\.spice)"), rf"\g<1>{res}\g<2>"),
        (re.compile(r"(/continuous/parameters_cap_)\w+(\.spice)"), rf"\g<1>{cap}\g<2>"),
        (re.compile(r"(/corners/)\w+(\.spice)"), rf"\g<1>{process}\g<2>"),
        (re.compile(r"(/corners/)\w+(/specialized_cells\.spice)"), rf"\g<1>{process}\g<2>"),
        (re.compile(r"(/rescap/)res_\w+?__cap_\w+?(__lin)?(\.spice)"),
         rf"\g<1>res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}\g<2>\g<3>"),
    ]


SUPPLY_PARAMETERS = ("vdd", "vdd_rx")


def search(flips, bits=BITS):
    """Largest code at which the latch still flips at the target, found from the top bit down."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if flips(trial):
            code = trial
    return code


def choose(flips_at, top=TOP):
    """The tester's code: the last code c that flips at the target, or c + 1 where c also flips half an LSB below it.

    flips_at(code, level) answers one DC hold at level, given as a magnitude against the edge's own target."""
    code = search(lambda trial: flips_at(trial, TARGET))
    if code < top and flips_at(code, CHOICE):
        return code + 1
    return code


def moved(header, process="tt", res="nom", cap="nom", temp=TYPICAL_TEMP, vdd=TYPICAL_SUPPLY, vdd_rx=TYPICAL_SUPPLY):
    """The header moved to another process, passives, temperature and supplies, keeping its seed and mismatch."""
    patterns = kit_files(process, res, cap)
    files = [0] * len(patterns)
    supplies = {"vdd": vdd, "vdd_rx": vdd_rx}
    lines, found = [], {"temp": 0, **{name: 0 for name in SUPPLY_PARAMETERS}}
    for line in header.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".include":
            for index, (pattern, replacement) in enumerate(patterns):
                line, count = pattern.subn(replacement, line)
                files[index] += count
        elif word == ".temp":
            line = f".temp {temp:g}"
            found["temp"] += 1
        elif word == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*\S+\s*", line, re.IGNORECASE)
            if match and match[1].lower() in SUPPLY_PARAMETERS:
                line = f".param {match[1]}={supplies[match[1].lower()]:g}"
                found[match[1].lower()] += 1
        lines.append(line)

    # Fail on a header whose corner can't be moved
    missing = [name for name, count in found.items() if not count]
    missing += [pattern.pattern for (pattern, _), count in zip(patterns, files) if count < 1]
    if missing:
        raise MeasureError("the header sets no " + ", ".join(missing) + " to move to another corner")
    return "\n".join(lines) + "\n"


def typical(header):
    """The corner's header moved to 27 C, typical process and 1.8 V, keeping its seed and mismatch switches."""
    return moved(header)


def corners(path=CORNERS):
    """{name: settings of moved()} of every corner of the project, in its order."""
    try:
        table = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise MeasureError(f"the corners can't be read: {problem}") from None
    found = {}
    for corner in table:
        try:
            found[corner["name"]] = {"process": corner["process"], "res": corner.get("res", "nom"),
                                     "cap": corner.get("cap", "nom"), "temp": corner["temp"], "vdd": corner["vdd"],
                                     "vdd_rx": corner["params"]["vdd_rx"]}
        except (KeyError, TypeError) as problem:
            raise MeasureError(f"corner {corner.get('name', '?')} lacks {problem}") from None
    if TYPICAL not in found or len(found) < 2:
        raise MeasureError(f"{path} holds no typical corner and others")
    return found


def corner_headers(folder, header, names, table=None):
    """{corner: header file} of the named corners, each the run's header moved there with its seed and mismatch."""
    table = corners() if table is None else table
    unknown = [name for name in names if name not in table]
    if unknown:
        raise MeasureError("no corner " + ", ".join(unknown))
    text = Path(header).read_text()
    places = {}
    for name in names:
        places[name] = Path(folder) / f"header_{name}.spice"
        places[name].write_text(moved(text, **table[name]))
    return places


def compose(fixture, link, header, netlist, title):
    """The reading deck: the fixture of the ramp bench around the link, on signoff's models and cells."""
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


def search_fixture(step=SEARCH_STEP):
    """The tester around the link: every pin through 1 kOhm with 50 pF on it, a meter on vcm and Dout's load.

    Din is held low through the same standard cell as in the other benches, and the buffer comes before the link,
    because ngspice draws each device's mismatch in the order of the instances. The search then sees the same draw
    of the seed as the reading deck and the link benches."""
    lines = ["vvdd vdd 0 {vdd}", "vvss_rx vss_rx 0 0", "vvdd_rx vdd_rx vss_rx {vdd_rx}", "vbuffer vbuf 0 {vdd}",
             "vpattern pattern 0 0", "xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2"]
    pins = [("pd", "{vdd_rx}")]
    for edge in EDGES:
        pins += [(f"{edge}{bit}", "{vdd_rx}" if level else "0")
                 for bit, level in zip(range(BITS - 1, -1, -1), levels(NOMINAL))]
    pins += [("vcm_p", f"{GUESS}"), ("vcm_n", f"{GUESS}")]
    for pin, level in pins:
        lines += [f"v{pin} {pin}_set vss_rx dc {level}", f"r{pin} {pin} {pin}_set 1k", f"c{pin} {pin} vss_rx 50p"]
    lines += ["rmeter vcm vss_rx 10meg",
              "xlink din dout pd " + " ".join(f"{edge}{bit}" for edge in EDGES for bit in range(BITS - 1, -1, -1)) +
              " vcm vcm_p vcm_n vdd 0 vdd_rx vss_rx link", "cload dout vss_rx 100f",
              SEARCH_METHOD, f".tran 1n {SEARCH_STOP:.6g} 0 {step:.6g}",
              ".save v(dout) v(vcm) v(vdd_rx) v(vss_rx) v(vcm_p) v(vcm_n) v(xlink.out_p) v(xlink.out_n)"]
    return lines


def search_deck(link, header, netlist, title, step=SEARCH_STEP):
    """The search deck: the link driven and read from its pins alone, with Din static."""
    return "\n".join(deck_head(title, header, netlist, link) + search_fixture(step) + [".end", ""])


class GateClosed(MeasureError):
    """Dout reads against the latch at the last reading of a decision."""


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


def parse_values(printed):
    """{name: value} of the tester_ lines that ngspice printed."""
    found = {}
    for line in printed:
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"ngspice printed {line.strip()!r}") from None
    return found


class Tester:
    """The tester's procedure in one transient, which stops at each decision, reads the pins and resumes."""

    VALUES = {"time": "time", "dout": "v(dout)", "ground": "v(vss_rx)", "supply": "v(vdd_rx)", "vcm": "v(vcm)",
              "pins": "v(vcm_p) - v(vcm_n)", "latch": "v(xlink.out_p) - v(xlink.out_n)"}

    def __init__(self, simulator, vdd_rx, step=SEARCH_STEP):
        self.simulator, self.vdd_rx, self.step = simulator, vdd_rx, step
        self.now, self.started, self.vcm, self.holds = 0.0, False, None, 0

    def advance(self, span):
        """Run on for span seconds and return the values at the last time point."""
        self.now += span
        lines = ["delete all", f"stop when time > {self.now:.6g}", "resume" if self.started else "run"]
        self.started = True
        lines += [f"let tester_{name} = ({vector})[length(time) - 1]" for name, vector in self.VALUES.items()]
        lines.append("print " + " ".join(f"tester_{name}" for name in self.VALUES))
        found = parse_values(self.simulator.command(lines))
        missing = [name for name in self.VALUES if name not in found]
        if missing:
            raise MeasureError("ngspice printed no " + ", ".join(missing))
        if found["time"] < self.now - self.step:
            raise MeasureError(f"the transient stopped at {found['time'] / NS:.1f} ns, before {self.now / NS:.1f} ns")
        return found

    def high(self, found, final=True):
        """Dout against half the receive supply, or None while it is between the levels.

        A Dout that disagrees with the latch fails, because the decision that it gives would be wrong. The tester
        cannot see the latch, so this is the bench's own check of the post-amplifier's hold-low gate. Before the
        last reading (final false) a disagreement gives None instead: a slow flip near the threshold can have
        crossed in the latch and not yet reached Dout, and the hold then runs on."""
        level = (found["dout"] - found["ground"]) / (found["supply"] - found["ground"])
        if abs(level - 0.5) < UNDECIDED or abs(found["latch"]) < LATCH_DECIDED:
            return None
        high = level > 0.5
        if high != (found["latch"] > 0) and not final:
            return None
        if high != (found["latch"] > 0):
            raise GateClosed(f"Dout reads {'high' if high else 'low'} with the latch "
                               f"{'high' if found['latch'] > 0 else 'low'} at {found['time'] / NS:.1f} ns")
        return high

    def drive(self, differential):
        self.simulator.command([f"alter vvcm_p dc = {self.vcm + differential / 2:.6g}",
                                f"alter vvcm_n dc = {self.vcm - differential / 2:.6g}"])

    def start(self):
        """Release pd and read vcm with the meter once the bias has settled."""
        self.advance(PD_RELEASE)
        self.simulator.command(["alter vpd dc = 0"])
        found = self.advance(METER_AT - PD_RELEASE)
        self.vcm = found["vcm"]
        print(f"tester: vcm reads {self.vcm:.4f} V", file=sys.stderr)

    def preset(self, sense):
        """Drive the far end and return Dout, high or low, or None while it is undecided."""
        self.drive(-sense * FAR)
        return self.high(self.advance(PRESET))

    def hold(self, edge, codes, level):
        """Whether the latch leaves the state set at the far end during a DC hold at sense x level."""
        sense = EDGES[edge]
        self.simulator.command([f"alter {source} dc = {value * self.vdd_rx:.6g}" for source, value in pins(codes).items()])

        # Set the state at the far end and see it on Dout
        state = "high" if sense < 0 else "low"
        before = self.preset(sense)
        if before != (sense < 0):
            raise MeasureError(f"the far end does not set Dout {state} before the {edge} hold")

        # Hold at the level and read Dout at the end
        self.drive(sense * level)
        found = self.advance(HOLD)
        after = self.high(found, final=False)
        if after is None:
            found = self.advance(EXTRA)
            after = self.high(found)
        if after is None:
            raise MeasureError(f"Dout is undecided at the end of the {edge} hold at {sense * level / MV:+.1f} mV")
        # Check the level only where the latch held, and on the test pins
        # A hold within a fraction of a millivolt of the threshold can end in a slow flip that has not reached Dout yet,
        # and its kickback moves the preamp inputs by more than the settling allows. The 4.5 kOhm input resistors keep
        # it off the pins, which the tester sets and can read.
        flipped = after != before
        if not flipped and abs(found["pins"] - sense * level) > HELD:
            raise MeasureError(f"the test pins are at {found['pins'] / MV:+.2f} mV at the end of the hold")
        self.holds += 1
        print(f"{edge} hold at {sense * level / MV:+.0f} mV, codes {codes['rise']:2d} {codes['fall']:2d}: "
              f"{'flips' if flipped else 'holds'}", file=sys.stderr)
        return flipped


def coarse_then_fine(search, steps=(SEARCH_STEP, FINE_STEP, FINEST_STEP)):
    """search(step) at the search step, and again at each finer step while the hold-low gate closed."""
    for step, finer in zip(steps, steps[1:]):
        try:
            return search(step)
        except GateClosed as problem:
            print(f"{problem} at the {step / NS:g} ns step, so the search runs again at {finer / NS:g} ns",
                  file=sys.stderr)
    return search(steps[-1])


def find_codes(folder, header, netlist, link=None):
    """Both codes that the tester's procedure finds on a header moved to 27 C, typical process and 1.8 V."""
    folder = Path(folder)
    try:
        moved_header = typical(Path(header).read_text())
    except OSError as problem:
        raise MeasureError(f"the header can't be read: {problem}") from None
    (folder / "typical.spice").write_text(moved_header)
    link = LINK.read_text() if link is None else link

    def search_at(step):
        name = {SEARCH_STEP: "search", FINE_STEP: "search_fine"}.get(step, "search_finest")
        (folder / f"{name}.sp").write_text(search_deck(link, folder / "typical.spice", netlist,
                                                       "* Trim search from the pins at 27 C, typical process, 1.8 V",
                                                       step))
        print(f"search from the pins at 27 C, typical process, {TYPICAL_SUPPLY:g} V, step {step / NS:g} ns",
              file=sys.stderr)

        # Search the rising code first, and the falling code with the rising code in place
        tester = Tester(Simulator(f"{name}.sp", folder, f"{name}.log"), TYPICAL_SUPPLY, step)
        try:
            tester.start()
            codes = {edge: NOMINAL for edge in EDGES}
            for edge in EDGES:
                codes[edge] = choose(lambda trial, level: tester.hold(edge, {**codes, edge: trial}, level))
                print(f"{edge} code {codes[edge]}", file=sys.stderr)
            print(f"{tester.holds} holds, {tester.now / NS:.0f} ns", file=sys.stderr)
        finally:
            tester.simulator.close()
        return codes

    return coarse_then_fine(search_at)


def reading_points(lead=LEAD, span=SPAN, start=READ_START, target=TARGET):
    """Test-pin breakpoints of a rising ramp from the low state and a falling one from the high state that it leaves.

    Each ramp starts lead short of +target or -target and runs on for span, and each test-pin source carries half of
    it. The input stays at zero until shortly before the rising ramp, because the latch can leave its reset state at a
    few tens of millivolts when rst falls, before the holding path has settled."""
    begin = target - lead
    rise_start, rise_stop = start, start + span / ramp.RATE
    fall_start = rise_stop + TURN + SETTLE
    fall_stop = fall_start + span / ramp.RATE
    differential = [(0.0, 0.0), (rise_start - TURN - SETTLE, 0.0), (rise_start - SETTLE, begin), (rise_start, begin),
                    (rise_stop, begin + span), (rise_stop + TURN, -begin), (fall_start, -begin),
                    (fall_stop, -begin - span)]
    halves = [value for when, level in differential for value in (when, level / 2)]
    windows = {"rise": (rise_start, rise_stop, begin, begin + span),
               "fall": (fall_start, fall_stop, -begin, -begin - span)}
    return halves, windows, fall_stop + TAIL


class Bench:
    """Ramps of one mismatch sample at the corner, all in one simulator."""

    def __init__(self, simulator, vdd_rx):
        self.simulator, self.vdd_rx = simulator, vdd_rx
        self.readings = {}

    def sweep(self, edge, codes):
        """Threshold of a full ramp of +-170 mV from a state set by rst, taken once for each edge and pair of codes."""
        key = (edge, codes["rise"], codes["fall"])
        if key not in self.readings:
            sense = EDGES[edge]
            path = self.simulator.run(pins(codes), ramp.pwl(sense), ramp.STOP + TAIL, self.vdd_rx)
            self.readings[key] = ramp.read(path, sense)
            print(f"{edge} full ramp, codes {codes['rise']:2d} {codes['fall']:2d}: "
                  f"{self.readings[key] / MV:+.2f} mV", file=sys.stderr)
        return self.readings[key]

    def both(self, codes, target=TARGET):
        """Both thresholds of one pair of codes from short ramps about +-target, with a full ramp for an edge that they
        do not reach."""
        halves, windows, stop = reading_points(target=target)
        found = waves.read(self.simulator.run(pins(codes), halves, stop, self.vdd_rx), ramp.VECTORS)
        readings = {}
        for edge, sense in EDGES.items():
            try:
                readings[edge] = ramp.read_found(found, sense, *windows[edge])
                self.readings[(edge, codes["rise"], codes["fall"])] = readings[edge]
                print(f"{edge} ramp, codes {codes['rise']:2d} {codes['fall']:2d}: {readings[edge] / MV:+.2f} mV",
                      file=sys.stderr)
            except MeasureError as problem:
                print(f"{edge} ramp, codes {codes['rise']:2d} {codes['fall']:2d}: {problem}, so a full ramp follows",
                      file=sys.stderr)
                readings[edge] = self.sweep(edge, codes)
        return readings


def worst(errors):
    """Largest of {corner: error}, which must hold at least one corner."""
    if not errors:
        raise MeasureError("no corner was read")
    return max(errors.values())


def read_corner(folder, name, header, netlist, vdd_rx, codes, seed, untrimmed=True):
    """Trimmed and untrimmed thresholds of one sample at one corner, from the ramps at the preamp inputs.

    Without untrimmed, the nominal codes are not read and the second result is None."""
    (folder / f"trim_{name}.sp").write_text(compose(FIXTURE.read_text(), LINK.read_text(), header, netlist,
                                                    f"* Trim reading at {name}, seed {seed}"))
    print(f"reading at {name}", file=sys.stderr)
    bench = Bench(Simulator(f"trim_{name}.sp", folder, f"trim_{name}.log"), vdd_rx)
    try:
        trimmed = bench.both(codes)
        nominal = {edge: NOMINAL for edge in EDGES}
        untrimmed_found = None if not untrimmed else trimmed if codes == nominal else bench.both(nominal)
    finally:
        bench.simulator.close()
    return trimmed, untrimmed_found


def measure():
    """Figures of one sample: both codes, the trimmed and the untrimmed thresholds and their errors.

    At the typical corner the same sample, trimmed once, is also read at every other corner of the project, as a
    part trimmed on the tester meets them all. The worst of those corners gives corners_error_mv. The nominal codes
    are read at the run's corner alone, because the ramp bench reads them at every corner."""
    folder = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    header, netlist = Path(setting("SIGNOFF_HEADER")), setting("SIGNOFF_NETLIST")
    try:
        vdd_rx = float(setting("SIGNOFF_VDD_RX"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD_RX is not a number") from None

    # Search from the pins at the typical corner
    codes = find_codes(folder, header, netlist)
    figures = {f"{edge}_code": code for edge, code in codes.items()}

    # Read both thresholds at the corner with the codes found and with the nominal codes
    trimmed, untrimmed = read_corner(folder, corner, header, netlist, vdd_rx, codes, seed)
    figures["rise_mv"], figures["fall_mv"] = trimmed["rise"], trimmed["fall"]
    figures["error_mv"] = ramp.error(trimmed["rise"], trimmed["fall"])
    figures["untrimmed_rise_mv"], figures["untrimmed_fall_mv"] = untrimmed["rise"], untrimmed["fall"]
    figures["untrimmed_error_mv"] = ramp.error(untrimmed["rise"], untrimmed["fall"])

    # Read the same sample at the other corners
    if corner == TYPICAL:
        table = corners()
        others = [name for name in table if name != TYPICAL]
        for name, path in corner_headers(folder, header, others, table).items():
            trimmed, _ = read_corner(folder, name, path, netlist, table[name]["vdd_rx"], codes, seed, untrimmed=False)
            figures[f"error_mv_{name}"] = ramp.error(trimmed["rise"], trimmed["fall"])
        figures["corners_error_mv"] = worst({name: figures[f"error_mv_{name}"] for name in others})
    return figures


def preamp_codes(folder, header, netlist):
    """Both codes that ramps at the preamp inputs give at 27 C, typical process and 1.8 V, each the nearer of the two
    last candidates of a search by those ramps, for comparison with the codes from the pins."""
    folder = Path(folder)
    (folder / "typical.spice").write_text(typical(Path(header).read_text()))
    (folder / "preamp.sp").write_text(compose(FIXTURE.read_text(), LINK.read_text(), folder / "typical.spice", netlist,
                                              "* Trim search by ramps at the preamp inputs at 27 C, tt, 1.8 V"))
    bench = Bench(Simulator("preamp.sp", folder, "preamp.log"), TYPICAL_SUPPLY)
    try:
        codes, readings = {edge: NOMINAL for edge in EDGES}, {}
        for edge, sense in EDGES.items():
            reading = lambda code: bench.sweep(edge, {**codes, edge: code})
            last = search(lambda code: sense * reading(code) < TARGET)
            pair = [code for code in (last, last + 1) if code <= TOP]
            codes[edge] = min(pair, key=lambda code: abs(sense * reading(code) - TARGET))
            readings[edge] = reading(codes[edge])
    finally:
        bench.simulator.close()
    return codes, readings


def compare():
    """Codes from the pins against codes from ramps at the preamp inputs, for one sample."""
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    pins_found = find_codes(folder, header, netlist)
    preamp_found, readings = preamp_codes(folder, header, netlist)
    figures = {f"{edge}_code_pins": pins_found[edge] for edge in EDGES}
    figures |= {f"{edge}_code_preamp": preamp_found[edge] for edge in EDGES}
    figures |= {f"{edge}_preamp_mv": readings[edge] / MV for edge in EDGES}
    for edge in EDGES:
        figures[f"{edge}_differs"] = int(pins_found[edge] != preamp_found[edge])
    return figures


def main():
    if sys.argv[1:] == ["--compare"]:
        for name, value in measured(compare).items():
            print(f"{name} = {value:g}")
        return
    figures = measured(measure)
    for edge in EDGES:
        print(f"{edge}_code = {figures[edge + '_code']}")
    for name in ("rise_mv", "fall_mv", "error_mv", "untrimmed_rise_mv", "untrimmed_fall_mv", "untrimmed_error_mv"):
        print(f"{name} = {figures[name] / MV:.3f}")
    for name, value in figures.items():
        if name.startswith(("error_mv_", "corners_")):
            print(f"{name} = {value / MV:.3f}")


if __name__ == "__main__":
    main()
