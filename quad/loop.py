"""PRBS7 loop through the extracted QARRAY and the board channel"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from quad import channel, loopcheck, prbs, rates
from quad.wave import WaveError, read_transient

TARGET_GBAUD = 2.5
SUPPLY_OFFSET_MV = 25.0
OFFSET_RAMP_NS = 1.0
SYMBOLS = loopcheck.FIRST + prbs.PERIOD
START_NS = 2.0
HALF_SWING_V = 0.1
# Five time steps a symbol gave the eyes of ten at tt 4 Gbaud and at ss 2.5 and 3.2 Gbaud in trial runs
STEPS_A_SYMBOL = 5
SMALL_GMIN = 1e-13
DRIVER_OHM = 50.0
# KLU's gmin stepping can end in NaN on an extracted array beside the kit's pad netlist, where another
# gmin factor reaches the same operating point (1.860662 V on the receiving pad of one such deck)
NO_OPERATING_POINT = "The operating point could not be simulated"
OPERATING_POINT_RETRIES = ("option gminfactor=4", "option gminfactor=1.5")
# A transient beside the kit's pad netlist can stop on 'Timestep too small' in one device (QREF's QR25 or
# QENC2's QLIM in the encoder's 0.5 Gbaud rung at ss); Gear integration runs through it
TIME_STEP_TOO_SMALL = "TRAN:  Timestep too small"
TIME_STEP_RETRY = "option method=gear"
VDD_CORE = 1.2
LINES = 16
ARRAY_PORTS = "VCC VEE B1IN B0IN PADOUT PADIN B1OUT B0OUT VR05 VR15 VR25".split() + [f"IREF{k}" for k in range(LINES)]
TAKEN = (0, 1)


class LoopError(Exception):
    pass


def kit_io_netlist():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    if not root or not path.is_file():
        raise LoopError(f"no kit pad netlist at {path}; set PDK_ROOT to the folder that holds ihp-sg13g2")
    return path


def array(name, supply, nets, taken=TAKEN):
    """A QARRAY instance whose lines carry the instance's name, its IREF lines loaded as cells would.

    Lines in taken are left to cells that the deck places itself."""
    own = {port: f"{name}_{port}" for port in ARRAY_PORTS}
    own.update({"VCC": supply, "VEE": "0"}, **nets)
    lines = [f"X{name} " + " ".join(own[port] for port in ARRAY_PORTS) + " QARRAY"]
    lines += [f"X{name}LOAD{k} {own[f'IREF{k}']} {own['VEE']} iref_load" for k in range(LINES) if k not in taken]
    return lines, own


def stimulus(name, reference, symbols, rate_gbaud, b1, b0, supply=None):
    """b1 and b0 half a swing either side of a VR05 line, as PWL patterns added to it.

    With a supply, each pattern drives a jq_eclbuf_1 on that VCC and the reference through
    DRIVER_OHM, and the buffer's output drives the bit."""
    lines = []
    for bit, node, values in (("1", b1, [pair[0] for pair in symbols]), ("0", b0, [pair[1] for pair in symbols])):
        pattern = prbs.pwl(values, rate_gbaud, HALF_SWING_V, -HALF_SWING_V, START_NS)
        source = f"DRV{name}{bit}" if supply else node
        lines += [f"VPAT{name}{bit} PAT{name}{bit} 0 PWL({pattern})",
                  f"B{name}{bit} {source} 0 V = V({reference}) + V(PAT{name}{bit})"]
        if supply:
            lines += [f"RDRV{name}{bit} {source} A{name}{bit} {DRIVER_OHM:g}",
                      f"XDRV{name}{bit} A{name}{bit} {node} {reference} {supply} 0 VDD 0 jq_eclbuf_1"]
    return lines


def deck(header, netlist, rate_gbaud, offset_mv=0.0, lumped=False, drivers=None):
    """The loop at one rate: one array looping back on itself, or two when the supplies differ.

    With lumped, the channel carries the lumped pad model in place of the kit's pad netlist.
    With drivers, the path of a jq_eclbuf_1 netlist, that cell drives B1IN and B0IN."""
    symbols = prbs.symbols(SYMBOLS)
    symbol_ns = 1.0 / rate_gbaud
    stop_ns = START_NS + (SYMBOLS + loopcheck.MAX_LATENCY + 1) * symbol_ns
    lines = [f"* loop at {rate_gbaud:g} Gbaud, transmitter {offset_mv:+g} mV",
             f".include {header}", f".include {netlist}", f".include {kit_io_netlist()}",
             ".include $ROOT/benches/pad_lumped.spice", ".include $ROOT/benches/channel.spice",
             ".include $ROOT/benches/iref_load.spice",
             "VCC VCC 0 {vdd}", f"VDD VDD 0 {VDD_CORE:g}"]
    if drivers:
        lines.insert(2, f".include {Path(drivers).resolve()}")
    if offset_mv:
        # Bring the offset in over the first nanosecond, so both offsets start from the operating point
        # of equal supplies: with KLU, that of tt at -25 mV does not converge. No symbol is read before 5 ns.
        lines.append(f"VCCTX VCCTX VCC PWL(0 0 {OFFSET_RAMP_NS:g}n {offset_mv * 1e-3:g})")
        transmit, own_tx = array("TX", "VCCTX", {"PADOUT": "PADOUT", "PADIN": "TX_PADIN"})
        receive, own_rx = array("RX", "VCC", {"PADIN": "PADIN", "PADOUT": "RX_PADOUT"})
        lines += transmit + receive
        lines += stimulus("TX", own_tx["VR05"], symbols, rate_gbaud, own_tx["B1IN"], own_tx["B0IN"],
                          "VCCTX" if drivers else None)
        # Hold the unused halves: the receiver's encoder at q = 0, the transmitter's decoder input on q = 0's level
        lines += [f"VHOLD1 {own_rx['B1IN']} {own_rx['VR05']} {-HALF_SWING_V:g}",
                  f"VHOLD0 {own_rx['B0IN']} {own_rx['VR05']} {-HALF_SWING_V:g}",
                  f"VIDLE {own_tx['PADIN']} {own_tx['VR05']} {HALF_SWING_V:g}"]
        lines.append("XCHANNEL PADOUT PADIN VCCTX VCC VDD channel")
        observe = own_rx
    else:
        single, own = array("LOOP", "VCC", {"PADOUT": "PADOUT", "PADIN": "PADIN"})
        lines += single
        lines += stimulus("LOOP", own["VR05"], symbols, rate_gbaud, own["B1IN"], own["B0IN"],
                          "VCC" if drivers else None)
        lines.append(f"XCHANNEL PADOUT PADIN VCC VCC VDD {'channel_lumped' if lumped else 'channel'}")
        observe = own
    lines += [f"CB1 {observe['B1OUT']} 0 10f", f"CB0 {observe['B0OUT']} 0 10f", ".control", "option klu"]
    if offset_mv or lumped:
        # KLU's gmin stepping ends in NaN at tt on two arrays behind the kit's pads and on one array
        # behind the lumped pads, and the sparse solver takes over 8 minutes for the operating point;
        # a smaller gmin converges at tt and ss
        lines.append(f"option gmin={SMALL_GMIN:g}")
    lines += ["set num_threads=1",
              f"tran {symbol_ns / 200:.4g}n {stop_ns:.4g}n 0 {symbol_ns / STEPS_A_SYMBOL:.4g}n",
              f"wrdata wave.txt v({observe['B1OUT']}) v({observe['B0OUT']}) v({observe['VR05']})",
              "wrdata pads.txt v(PADOUT) v(PADIN)",
              f"wrdata eye.txt v(PADIN) v({observe['VR05']}) v({observe['VR15']}) v({observe['VR25']})",
              ".endc", ".end"]
    return "\n".join(lines).replace("$ROOT", str(Path.cwd())) + "\n"


def simulate(folder, text):
    """Run one deck in its own folder with one thread; an ngspice error fails the bench.

    A deck that finds no operating point runs again with each of OPERATING_POINT_RETRIES in turn,
    and one whose transient stops on a time step runs again with TIME_STEP_RETRY as well."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "\n.control\n" not in text:
        raise LoopError(f"the deck for {folder} has no .control section")
    init = kit_io_netlist().parents[3] / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    settings = []
    retries = list(OPERATING_POINT_RETRIES)
    for attempt in range(1, len(OPERATING_POINT_RETRIES) + 3):
        deck_text = text.replace("\n.control\n", "\n.control\n" + "".join(f"{line}\n" for line in settings), 1)
        (folder / "deck.sp").write_text(deck_text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        output = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(output)
        if not (done.returncode or re.search(r"(?im)^error", output) or "aborted" in output):
            return
        last = output.strip().splitlines()[-1] if output.strip() else "no output"

        # Pick the setting for the next attempt, or give up
        if NO_OPERATING_POINT in output and retries:
            settings = [line for line in settings if line not in OPERATING_POINT_RETRIES] + [retries.pop(0)]
            reason = "no operating point"
        elif NO_OPERATING_POINT not in output and TIME_STEP_TOO_SMALL in output and TIME_STEP_RETRY not in settings:
            settings.append(TIME_STEP_RETRY)
            reason = "time step too small"
        else:
            raise LoopError(f"ngspice failed in {folder}: {last}")

        # Keep the failed attempt's log beside the next one
        (folder / f"ngspice.attempt{attempt}.log").write_text(output)
        print(f"loop: {folder}: {reason}, run again with '{settings[-1]}'")
    raise LoopError(f"ngspice failed in {folder} after {attempt} attempts")


def judge(folder, rate_gbaud, bench="loop"):
    """The checker's result for a run, after the pads' operating point is checked."""
    pads = read_transient(Path(folder) / "pads.txt", ["v(PADOUT)".lower(), "v(PADIN)".lower()], minimum_rows=2)
    difference = channel.check_start(pads["v(padout)"][0], pads["v(padin)"][0])
    result = loopcheck.check(Path(folder) / "wave.txt", prbs.symbols(SYMBOLS), rate_gbaud, START_NS)
    print(f"{bench}: {folder}: pads {difference:.2f} mV apart at time zero, {result.errors} errors, "
          f"eye {result.eye_ui:.4f} UI at {result.latency_symbols:.3f} symbols")
    return result


def run(folder, header, netlist, rate_gbaud, offset_mv=0.0, lumped=False, drivers=None):
    simulate(folder, deck(header, netlist, rate_gbaud, offset_mv, lumped, drivers))
    return judge(folder, rate_gbaud)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.loop",
                                     description="PRBS7 loop through QARRAY and the channel, for sign-off's loop bench.")
    parser.add_argument("--target-only", action="store_true",
                        help="run the target rate alone, without the supply offsets and the ladder")
    parser.add_argument("--drivers", metavar="NETLIST",
                        help="drive B1IN and B0IN through jq_eclbuf_1 cells from this netlist")
    options = parser.parse_args(argv)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not header or not netlist or not os.environ.get("SIGNOFF_DIR"):
            raise LoopError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set by sign-off")

        # The target rate first: a loop that fails there gives no offset or ladder figures
        if options.drivers:
            drivers = Path(options.drivers)
            if not drivers.is_file() or not re.search(r"(?im)^\.subckt\s+jq_eclbuf_1\s", drivers.read_text()):
                raise LoopError(f"{drivers} holds no jq_eclbuf_1 for the drivers; run make {drivers}")
        target = run(folder / "target", header, netlist, TARGET_GBAUD, drivers=options.drivers)
        print(f"errors_at_target = {target.errors}")
        print(f"eye_ui_at_target = {target.eye_ui:.4f}")
        if options.target_only:
            return 0
        if not target.passed:
            print(f"loop: the loop fails at {TARGET_GBAUD:g} Gbaud, so the supply offsets and the ladder are not run "
                  f"and errors_supply_offset and rate_max_gbaud have no value")
            return 0

        # Move the transmitter's supply either side of the receiver's
        offset_errors = 0
        for offset in (SUPPLY_OFFSET_MV, -SUPPLY_OFFSET_MV):
            name = f"offset_{'up' if offset > 0 else 'down'}"
            offset_errors += run(folder / name, header, netlist, TARGET_GBAUD, offset, drivers=options.drivers).errors
        print(f"errors_supply_offset = {offset_errors}")

        # Climb the ladder on the lumped pads; the target run stands for its own rung
        def passes(rate):
            if rate == TARGET_GBAUD:
                print(f"loop: {rate:g} Gbaud is the target run")
                return target.passed
            return run(folder / f"rate_{rate:g}".replace(".", "p"), header, netlist, rate, lumped=True,
                       drivers=options.drivers).passed

        highest, runs = rates.search(passes)
    except (LoopError, channel.ChannelError, WaveError, loopcheck.LoopError, rates.RateError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    print("loop: ladder " + ", ".join(f"{rate:g} Gbaud {'passes' if passed else 'fails'}" for rate, passed in runs))
    print(f"rate_max_gbaud = {highest:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
