"""Behavioural model of the link, characterised and judged at the corner."""

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, measured, characterise, link, prbs, raw, waves
from .edges import crossings
from .decks import NOMINAL, check_output, deck_head, setting
from .phase import pin_levels
from .trim import Bench, Simulator, compose

NS = 1e-9
US = 1e-6
MV = 1e-3

BIT = 20 * NS
START = 200 * NS
RELEASE = 20 * NS
EDGE = 0.1 * NS
# The transistor runs take the link bench's maximum step, at which the delay row is judged
TRANSISTOR_STEP = 0.25 * NS
MODEL_STEP = 0.3 * NS
TAIL = 40 * NS

CHARACTERISE_BITS = [1, 1, 0, 0] * 5
SETTLING = 5.5 * BIT
COMPARE_BITS = 40
SWING = 1.0
SLEW = 5 / US

ROOT = Path(__file__).resolve().parent.parent
LINK = ROOT / "cells" / "link.spice"
RAMP = ROOT / "benches" / "ramp.sp"
CARD = "model_parameters.spice"

# Vectors of the transistor runs
CHARACTERISED = {"din": "v(din)", "dout": "v(dout,vss_rx)", "vdd": "v(vdd)", "supply_rx": "v(vdd_rx,vss_rx)",
                 "tx": "v(xlink.tx_p,xlink.tx_n)", "vin": "v(xlink.in_p,xlink.in_n)", "in_p": "v(xlink.in_p)",
                 "in_n": "v(xlink.in_n)", "latch": "v(xlink.out_p,xlink.out_n)"}
COMPARED = {key: CHARACTERISED[key] for key in ("din", "dout", "vdd", "supply_rx")}
SAVED = ["v(din)", "v(dout)", "v(vss_rx)", "v(vdd)", "v(vdd_rx)", "v(xlink.tx_p)", "v(xlink.tx_n)", "v(xlink.in_p)",
         "v(xlink.in_n)", "v(xlink.out_p)", "v(xlink.out_n)"]

# Parameters as the model names them, with the unit that the log prints
PARAMETERS = [("transmitter_delay", NS, "ns"), ("transmitter_edge", NS, "ns"), ("pulse_amplitude", MV, "mV"),
              ("input_time_constant", NS, "ns"), ("coupling_mismatch", 1e-2, "%"), ("threshold_rise", MV, "mV"),
              ("threshold_fall", MV, "mV"), ("latch_time_constant_rise", NS, "ns"),
              ("latch_time_constant_fall", NS, "ns"), ("output_delay_rise", NS, "ns"),
              ("output_delay_fall", NS, "ns"), ("output_edge", NS, "ns"), ("output_high", 1, "V"),
              ("output_low", 1, "V")]


def number(name):
    try:
        return float(setting(name))
    except ValueError:
        raise MeasureError(f"{name} is not a number") from None


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def transistor_fixture(bits, stop, data, written):
    """Supplies, Din from the standard cell, pd and the nominal codes through 1 kOhm, the link and its Dout load."""
    lines = ["vvdd vdd 0 {vdd}", "vvss_rx vss_rx 0 0", "vvdd_rx vdd_rx vss_rx {vdd_rx}", "vbuffer vbuf 0 {vdd}",
             prbs.source("vpattern", "pattern", prbs.pwl(bits, BIT, START, EDGE)).rstrip("\n"),
             "xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2",
             "vlow low vss_rx 0", "vhigh high vss_rx {vdd_rx}",
             f"venable enable vss_rx pwl(0 {{vdd_rx}} {RELEASE:.6g} {{vdd_rx}} {RELEASE + EDGE:.6g} 0)",
             "rpd pd enable 1k"]
    lines += [f"r{pin} {pin} {level} 1k" for pin, level in pin_levels().items()]
    lines += ["xlink din dout pd " + " ".join(pin_levels()) + " vcm vcm vcm vdd 0 vdd_rx vss_rx link",
              "cload dout vss_rx 100f",
              f".tran 20p {stop:.6g} 0 {TRANSISTOR_STEP:.6g}", ".save " + " ".join(SAVED),
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data} " + " ".join(written),
              ".endc", ".end", ""]
    return lines


def swing_points(stop):
    """vss_rx from START: up by SWING, then down and up by twice that, at SLEW, until stop."""
    points, when, level = [(0.0, 0.0), (START, 0.0)], START + SWING / SLEW, SWING
    while True:
        points.append((when, level))
        if when >= stop:
            return points
        when, level = when + 2 * SWING / SLEW, -level


def points_file(path, points):
    """Write (time, level) points for a file source, one pair a line."""
    Path(path).write_text("".join(f"{when:.12g} {level:.6g}\n" for when, level in points))


def model_deck(title, stop, data, vdd, vdd_rx, din, ground):
    """The model alone, with Din and vss_rx from PWL lines or from point files, pd released at 20 ns, 100 fF on Dout.

    din and ground are each a list of (time, level) points or the name of a point file."""
    def source(name, node, points):
        if isinstance(points, str):
            return [f"a{name} %v([{node}]) {name}_file", f".model {name}_file filesource (file=\"{points}\" "
                    "amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
        return [prbs.source(f"v{name}", node, [(when, f"{level:.6g}") for when, level in points]).rstrip("\n")]

    lines = [title, f".include {CARD}", f"vvdd vdd 0 {vdd:g}", *source("ground", "vss_rx", ground),
             f"vvdd_rx vdd_rx vss_rx {vdd_rx:g}", *source("din", "din", din),
             f"venable pd vss_rx pwl(0 {vdd_rx:g} {RELEASE:.6g} {vdd_rx:g} {RELEASE + EDGE:.6g} 0)",
             "nlink din dout pd vdd 0 vdd_rx vss_rx link_model", "cload dout vss_rx 100f",
             f".tran 0.1n {stop:.9g} 0 {MODEL_STEP:.6g}", ".save v(din) v(dout) v(vss_rx) v(vdd_rx)",
             ".control", "set filetype=binary", "run", "let dout_rx = v(dout) - v(vss_rx)",
             "let supply_rx = v(vdd_rx) - v(vss_rx)", f"write {data} v(din) dout_rx supply_rx", ".endc", ".end", ""]
    return "\n".join(lines)


def card(parameters, corner):
    """The model card with every parameter of this corner."""
    lines = [f"* Model parameters at {corner}", "* Generated by measure/model.py from the block runs of this corner",
             ".model link_model link"]
    lines += [f"+ {name}={parameters[name]:.6g}" for name, _, _ in PARAMETERS]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck, data):
    """Run ngspice on a deck in folder; fail on any reported error. Returns the CPU seconds that it took."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / data).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as problem:
        raise MeasureError(f"ngspice does not start: {problem}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    check_output((done.stdout + done.stderr).splitlines())
    if done.returncode:
        raise MeasureError(f"ngspice exits with {done.returncode} on {name}.sp")
    if not (folder / data).is_file():
        raise MeasureError(f"{name}.sp wrote no {data}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def din_edges(time, din, level, since, until):
    """Times and directions of the Din edges between since and until."""
    times, senses = crossings(time, din, level)
    keep = (times > since) & (times < until)
    return list(zip(times[keep], senses[keep]))


def mean_delays(time, din, dout, din_level, dout_level, start, bits, bit=BIT):
    """Mean Din to Dout delay of the rising and of the falling edges, paired as the link figures pair them."""
    (din_times, din_sense), _, pairs = link.paired(time, din, dout, din_level, dout_level, start, bit, bits)
    sense = dict(zip(din_times, din_sense))
    means = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        delays = [answer - edge for edge, answer in pairs if sense[edge] == direction]
        if not delays:
            raise MeasureError(f"no Dout {name} answers a Din {name}")
        means[name] = float(np.mean(delays))
    return means


def delay_error(model, transistors):
    """Worse of the rising and falling mean-delay errors, in percent of the transistors' mean."""
    return max(abs(model[name] - transistors[name]) / transistors[name] * 100 for name in ("rise", "fall"))


def thresholds(folder, header, netlist, vdd_rx, corner):
    """Rising and falling thresholds from slow ramps at the nominal codes, as the ramp bench reads them."""
    (folder / "ramp.sp").write_text(compose(RAMP.read_text(), LINK.read_text(), header, netlist,
                                            f"* Threshold ramps at {corner}"))
    bench = Bench(Simulator("ramp.sp", folder, "ramp.log"), vdd_rx)
    try:
        codes = {"rise": NOMINAL, "fall": NOMINAL}
        return bench.sweep("rise", codes), bench.sweep("fall", codes)
    finally:
        bench.simulator.close()


def transistor_run(folder, name, title, header, netlist, bits, vectors):
    stop = START + len(bits) * BIT + TAIL
    lines = deck_head(title, header, netlist, LINK.read_text())
    lines += transistor_fixture(bits, stop, f"{name}.dat", list(vectors.values()))
    seconds = simulate(folder, name, "\n".join(lines), f"{name}.dat")
    found = waves.read(folder / f"{name}.dat", list(vectors.values()))
    return {key: found[vector] for key, vector in vectors.items()} | {"time": found["time"]}, seconds


def levels(bits, vdd):
    """Din points of bits from START with 100 ps edges, in volts."""
    return [(when, vdd if level == "{vdd}" else 0.0) for when, level in prbs.pwl(bits, BIT, START, EDGE)]


def model_run(folder, name, title, bits, vdd, vdd_rx, swing):
    """Run the model on bits, with the receive ground swinging or still.

    A long record takes Din and vss_rx from point files, because ngspice searches a PWL line from its start at
    every time step, which made the PRBS-15 record grow with the square of its length."""
    stop = START + len(bits) * BIT + TAIL
    din, ground = levels(bits, vdd), swing_points(stop) if swing else [(0.0, 0.0), (stop, 0.0)]
    if swing:
        points_file(folder / f"{name}_din.txt", din)
        points_file(folder / f"{name}_ground.txt", ground)
        din, ground = f"{name}_din.txt", f"{name}_ground.txt"
    seconds = simulate(folder, name, model_deck(title, stop, f"{name}.raw", vdd, vdd_rx, din, ground), f"{name}.raw")
    found = raw.read(folder / f"{name}.raw", ["v(din)", "dout_rx", "supply_rx"])
    return found, seconds


def measure():
    folder = Path(setting("SIGNOFF_DIR"))
    corner, header, netlist = setting("SIGNOFF_CORNER"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    vdd, vdd_rx = number("SIGNOFF_VDD"), number("SIGNOFF_VDD_RX")
    figures = {}

    # Read the thresholds from slow ramps at the nominal codes
    rise, fall = thresholds(folder, header, netlist, vdd_rx, corner)
    progress(f"thresholds {rise / MV:+.2f} mV and {fall / MV:+.2f} mV")

    # Characterise the blocks on edges two bits apart
    # The first flip after enable starts from the reset state, and the latch reaches its held levels only two flips
    # later (latch delays of 1.1 and 2.2 ns against 3.0 ns at ss_cold), so the edges of the first 110 ns are left out.
    record, seconds = transistor_run(folder, "blocks", f"* Block characterisation at {corner}", header, netlist,
                                     CHARACTERISE_BITS, CHARACTERISED)
    record["dout_level"] = record["supply_rx"] / 2
    edges = din_edges(record["time"], record["din"], record["vdd"] / 2, START + SETTLING,
                      record["time"][-1] - TAIL / 2)
    parameters, results = characterise.summarise(record, edges, (rise, fall))
    progress(f"block run {seconds:.1f} s, {len(edges)} edges, {sum(bool(one['flip']) for one in results)} flips")
    for name, unit, label in PARAMETERS:
        progress(f"{name} = {parameters[name] / unit:.4g} {label}")
    (folder / CARD).write_text(card(parameters, corner))

    # Run the transistors on the start of PRBS-7
    bits = prbs.sequence(7)[:COMPARE_BITS]
    found, seconds = transistor_run(folder, "transistors", f"* Transistors on PRBS-7 at {corner}", header, netlist,
                                    bits, COMPARED)
    transistors = mean_delays(found["time"], found["din"], found["dout"], found["vdd"] / 2, found["supply_rx"] / 2,
                              START, len(bits))
    progress(f"transistor run {seconds:.1f} s: rise {transistors['rise'] / NS:.3f} ns, "
             f"fall {transistors['fall'] / NS:.3f} ns")

    # Run the model on the same bits
    found, seconds = model_run(folder, "model_prbs7", f"* Model on PRBS-7 at {corner}", bits, vdd, vdd_rx, False)
    model = mean_delays(found["time"], found["v(din)"], found["dout_rx"], vdd / 2, found["supply_rx"] / 2, START,
                        len(bits))
    progress(f"model run {seconds:.1f} s: rise {model['rise'] / NS:.3f} ns, fall {model['fall'] / NS:.3f} ns")

    # Run the model on one period of PRBS-15 while the receive ground swings
    bits = prbs.sequence(15)
    found, seconds = model_run(folder, "model_prbs15", f"* Model on PRBS-15 under ground swing at {corner}", bits,
                               vdd, vdd_rx, True)
    counted = link.figures(found["time"], found["v(din)"], found["dout_rx"], vdd / 2, found["supply_rx"] / 2, START,
                           BIT, len(bits))
    progress(f"record {seconds:.1f} s, {len(found['time'])} points, {counted['edges_in']} Din edges, "
             f"{counted['edges_out']} Dout edges")

    # Remove the record's raw file, about 80 MB, once it has been counted
    (folder / "model_prbs15.raw").unlink()

    figures["delay_error_pct"] = delay_error(model, transistors)
    figures["prbs15_errors"] = counted["errors"]
    figures["record_seconds"] = seconds
    for name in ("rise", "fall"):
        figures[f"transistor_{name}_ns"] = transistors[name] / NS
        figures[f"model_{name}_ns"] = model[name] / NS
    figures["pulse_mv"] = parameters["pulse_amplitude"] / MV
    figures["threshold_rise_mv"], figures["threshold_fall_mv"] = rise / MV, fall / MV
    return figures


def main():
    figures = measured(measure)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
