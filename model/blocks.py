"""Block simulations that give the model its parameters, and the transistor read that it must match."""

import math
import re
import subprocess
from pathlib import Path

from .settling import ModelError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "benches" / "lib"
ELECTRON = 1.602e-19
VALUE = re.compile(r"^value_(\w+) = (\S+)$")

SF = "@m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5"
SEL = "@m.xpix.xsel.msky130_fd_pr__nfet_g5v0d10v5"
SEG = "@m.xpix.xsw.msky130_fd_pr__nfet_g5v0d10v5"

# The judged row of the read holds its reset sample and TX later than the row timeline does,
# so that both levels settle fully however slow a faulty column is; the edges that set the two
# steps (CLAMP, TX, SHS) keep their spacing. Times are from the start of the row.
CLAMP_FALLS = 70e-9
TX_RISES = 700e-9
TX_FALLS = 780e-9
SHS_CLOSES = 790e-9
ROW_END = 1.8e-6
TIMELINE_RESET_SAMPLE = 300e-9
TIMELINE_SIGNAL_SAMPLE = 400e-9


class BlockError(ModelError):
    pass


def includes(header, netlist, *models):
    # the bus and row wires are sections of wires.sp at the corner
    if {"bus_wire", "driver"} & set(models):
        models = ("wires",) + models
    lines = [f".include {header}", f".include {netlist}"]
    return lines + [f".include {LIBRARY / name}.sp" for name in models]


def control():
    return [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]


def report(name, expression):
    return [f"let value_{name} = {expression}", f"print value_{name}"]


def run(folder, name, text):
    """Run one deck in ngspice batch mode in folder; its log is name.log."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    return log


def values(log, names, deck):
    """The values that a deck prints as value_NAME: every name exactly once, and finite."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            if line.strip().startswith("value_"):
                raise BlockError(f"{deck}: unparsed line: {line.strip()}")
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError as error:
            raise BlockError(f"{deck}: {name} is not a number: {text}") from error
        if math.isnan(number) or math.isinf(number):
            raise BlockError(f"{deck}: {name} is {text}")
        if name in found:
            raise BlockError(f"{deck}: {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{deck}: no value for {', '.join(missing)}")
    return found


def table(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), after its scale."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise BlockError(f"{path} holds no data")
    header = lines[0]
    data = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BlockError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise BlockError(f"{path} line {number} is not numeric") from error
        if any(math.isnan(value) for value in row):
            raise BlockError(f"{path} line {number} holds nan")
        for name, value in zip(header, row):
            data[name].append(value)
    missing = [name for name in columns if name not in data]
    if missing:
        raise BlockError(f"{path} has no column {', '.join(missing)}")
    scale = data[header[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BlockError(f"{path}: its first column does not rise")
    return scale, [data[name] for name in columns]


def crossing(times, trace, level, after, rising):
    """First time after `after` at which trace crosses level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        previous, present = trace[index - 1], trace[index]
        if (rising and previous < level <= present) or (not rising and previous > level >= present):
            return times[index - 1] + (level - previous) * (times[index] - times[index - 1]) / (present - previous)
    direction = "rising" if rising else "falling"
    raise BlockError(f"no {direction} crossing of {level:.3f} V after {after * 1e9:.1f} ns")


def at(times, trace, when):
    """Value at a time, by linear interpolation; outside the record is an error."""
    if not times[0] <= when <= times[-1]:
        raise BlockError(f"{when * 1e9:.1f} ns lies outside the record")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            return trace[index - 1] + (trace[index] - trace[index - 1]) * (when - t0) / (t1 - t0)
    return trace[-1]


# pixel read path, schematic pixel

PIXEL_FIELDS = ["fd", "gm", "gmb", "cgs", "gds_sel", "gds_seg", "g_sel", "g_seg", "source", "far", "bus", "current"]


def pixel_deck(header, netlist, vdd, levels, sweep, clamp_fd, noise_fd):
    """Schematic pixel with SEL and SEG on, on the bus wire and the sink, FD held.

    levels maps names to FD levels for operating points, sweep is (start, stop, step) of the DC
    transfer, the bus clamp closes once with FD at clamp_fd, and .noise runs with FD floating at
    noise_fd behind 1 Gohm.
    """
    wires = " ".join(f"g{index}" for index in range(32))
    lines = ["altseg model: schematic pixel on the bus wire and the sink, FD held",
             *includes(header, netlist, "bus_wire", "ibias"),
             "Vsup vsup 0 {vdd}",
             "Vddl vddl 0 {vdd_logic}",
             "Von on 0 {vdd}",
             "Voff off 0 0",
             "Vclamp clamp 0 0",
             "Vpd pd 0 1.5",
             "Xpix pd off off on lbus lbus g0 on vpix 0 pixel",
             "Rhold xpix.fd hold 1",
             "Vhold hold 0 dc 2 ac 0",
             "Isource 0 xpix.sfs dc 0 ac 0",
             "Vlow vlow 0 {vdd_logic}",
             "Xrd off vpix vlow vsup 0 reset_drain",
             "* Resistance only: the bus capacitance is simulated on the extracted segment, and the",
             "* noise at the bus is read here before the bus capacitance filters it.",
             f"Xwire {wires} near bus_wire drawn=32",
             "Xclamp clamp near vlow 0 bus_clamp",
             "Xbias ibias vsup 0 ibias",
             "Vsink near sink_out 0",
             "Xsink sink_out ibias on off vsup 0 sink",
             ".options gmin=1e-12",
             *control()]
    for name, level in levels.items():
        lines += [f"alter @vhold[dc]={level:.6f}", "op"]
        lines += report(f"{name}_fd", "v(xpix.fd)")
        lines += report(f"{name}_gm", f"{SF}[gm]")
        lines += report(f"{name}_gmb", f"{SF}[gmbs]")
        lines += report(f"{name}_gds_sel", f"{SEL}[gds]")
        lines += report(f"{name}_gds_seg", f"{SEG}[gds]")
        lines += report(f"{name}_g_sel", f"{SEL}[gm] + {SEL}[gmbs]")
        lines += report(f"{name}_g_seg", f"{SEG}[gm] + {SEG}[gmbs]")
        lines += report(f"{name}_source", "v(xpix.sfs)")
        lines += report(f"{name}_far", "v(g0)")
        lines += report(f"{name}_bus", "v(near)")
        lines += report(f"{name}_current", "i(vsink)")
        # Cgs with its overlap: the current that FD's hold gives as the source moves
        lines += ["alter @isource[acmag]=1", "ac lin 1 1meg 1meg"]
        lines += report(f"{name}_cgs", "imag(i(vhold)/v(xpix.sfs))/(2*pi*1e6)")
        lines += ["alter @isource[acmag]=0"]

    start, stop, step = sweep
    lines += [f"dc vhold {start:.4f} {stop:.4f} {step:.4f}",
              "wrdata pixel_transfer.txt v(near) v(xpix.sfs)"]

    lines += [f"alter @vclamp[dc]={vdd:.4f}", f"alter @vhold[dc]={clamp_fd:.6f}", "op"]
    lines += report("clamped_bus", "v(near)")
    lines += ["alter @vclamp[dc]=0"]

    lines += ["alter @rhold[resistance]=1e9", "alter @vhold[acmag]=1", f"alter @vhold[dc]={noise_fd:.6f}", "op"]
    lines += report("noise_fd", "v(xpix.fd)")
    lines += ["save all",
              "noise v(near) vhold dec 20 1k 1g 1",
              "setplot previous",
              "set filetype=ascii",
              "write pixel_noise.raw",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def pixel_names(levels):
    return [f"{name}_{field}" for name in levels for field in PIXEL_FIELDS] + ["clamped_bus", "noise_fd"]


# bus, hold and FD capacitance, extracted segment

def segment_instance(name, pd, sel31, gbus, vpix):
    pins = ["pdidle"] * 31 + [pd] + ["0"] * 64 + ["0"] * 31 + [sel31] + ["on", gbus, vpix, "0"]
    rows = [" ".join(pins[index:index + 16]) for index in range(0, len(pins), 16)]
    return [name] + [f"+ {row}" for row in rows] + ["+ segment"]


HOLD_FREQUENCY = 20e6


def capacitance_deck(header, netlist, vdd, bus_levels, fd_levels, low=1e6, high=HOLD_FREQUENCY):
    """Small-signal capacitances at operating points, each from the current of a test source.

    Circuit A is the column bus with the read pixel's SEL open, its FD held behind 1 Gohm and its
    source held: a test source on the bus gives C_bus, a test current into FD gives C_FD.
    Circuit B is the sink, clamp and CDS alone: C_near with SHS open, and with SHS closed the hold
    branch, whose resistance and capacitance follow at the higher frequency. Circuit C is the
    selected segment alone (C_far). bus_levels maps names to bus levels, fd_levels maps names to
    (FD, source, bus) levels.
    """
    wires = " ".join(f"g{index}" for index in range(32))
    supplies = " ".join(f"p{index}" for index in range(32))
    lines = ["altseg model: bus, hold and FD capacitance, segment extracted",
             *includes(header, netlist, "bus_wire", "segment_off", "ibias"),
             "Vsup vsup 0 {vdd}",
             "Vddl vddl 0 {vdd_logic}",
             "Von on 0 {vdd}",
             "Voff off 0 0",
             "Vpdidle pdidle 0 1.5",
             "",
             "* A: column bus, segment 0 at the far end",
             *segment_instance("Xseg0", "pdidle", "0", "g0", "p0"),
             *[f"Xoff{index} g{index} p{index} 0 segment_off" for index in range(1, 32)],
             f"Xwire {wires} near bus_wire drawn=1",
             f"Xwire_pix {supplies} pnear bus_wire drawn=1",
             "Vlow vlow 0 {vdd_logic}",
             "Xrd off pnear vlow vsup 0 reset_drain",
             "Xclamp off near vlow 0 bus_clamp",
             "Xbias ibias vsup 0 ibias",
             "Xsink near ibias on off vsup 0 sink",
             "Xcds near off on off on outr outs 0 cds",
             "Xadcr1 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Xadcr2 outr 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Xadcs1 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Xadcs2 outs 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Vbus near 0 dc 1 ac 1",
             "Vsource xseg0.xpix31_sfs 0 1",
             "Rhold xseg0.xpix31_fd hold 1G",
             "Vhold hold 0 2",
             "Ifd 0 xseg0.xpix31_fd dc 0 ac 0",
             "",
             "* B: near end alone",
             "Xbias_b ibias_b vsup 0 ibias",
             "Xsink_b near_b ibias_b on off vsup 0 sink",
             "Xclamp_b off near_b vlow 0 bus_clamp",
             "Vshs_b shs_b 0 0",
             "Vshsb_b shsb_b 0 {vdd}",
             "Xcds_b near_b off on shs_b shsb_b outr_b outs_b 0 cds",
             "Xadcr1_b outr_b 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Xadcr2_b outr_b 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Xadcs1_b outs_b 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Xadcs2_b outs_b 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=4.275",
             "Vnear_b near_b 0 dc 1 ac 1",
             "",
             "* C: selected segment alone",
             *segment_instance("Xseg_c", "pdidle", "0", "far_c", "vsup"),
             "Vfar_c far_c 0 dc 1 ac 1",
             "",
             ".options gmin=1e-12",
             *control()]

    def capacitance(source, frequency):
        return f"-imag(i({source}))/(2*pi*{frequency:.6g})"

    for name, level in bus_levels.items():
        lines += [f"alter @vbus[dc]={level:.6f}", f"alter @vnear_b[dc]={level:.6f}",
                  f"alter @vfar_c[dc]={level:.6f}",
                  "alter @vshs_b[dc]=0", f"alter @vshsb_b[dc]={vdd:.4f}",
                  f"ac lin 1 {low:.6g} {low:.6g}"]
        lines += report(f"{name}_c_bus", capacitance("vbus", low))
        lines += report(f"{name}_c_near", capacitance("vnear_b", low))
        lines += report(f"{name}_c_far", capacitance("vfar_c", low))
        lines += [f"ac lin 1 {high:.6g} {high:.6g}"]
        lines += report(f"{name}_open_re", "-real(i(vnear_b))")
        lines += report(f"{name}_open_im", "-imag(i(vnear_b))")
        lines += [f"alter @vshs_b[dc]={vdd:.4f}", "alter @vshsb_b[dc]=0",
                  f"ac lin 1 {high:.6g} {high:.6g}"]
        lines += report(f"{name}_closed_re", "-real(i(vnear_b))")
        lines += report(f"{name}_closed_im", "-imag(i(vnear_b))")
    lines += ["alter @vshs_b[dc]=0", f"alter @vshsb_b[dc]={vdd:.4f}",
              "alter @vbus[acmag]=0", "alter @vnear_b[acmag]=0", "alter @vfar_c[acmag]=0",
              "alter @ifd[acmag]=1"]
    for name, (fd, source, bus) in fd_levels.items():
        lines += [f"alter @vhold[dc]={fd:.6f}", f"alter @vsource[dc]={source:.6f}", f"alter @vbus[dc]={bus:.6f}", "op"]
        lines += report(f"{name}_fd_dc", "v(xseg0.xpix31_fd)")
        lines += [f"ac lin 1 {low:.6g} {low:.6g}"]
        lines += report(f"{name}_c_fd", f"imag(1/v(xseg0.xpix31_fd))/(2*pi*{low:.6g})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_names(bus_levels, fd_levels):
    fields = ["c_bus", "c_near", "c_far", "open_re", "open_im", "closed_re", "closed_im"]
    names = [f"{name}_{field}" for name in bus_levels for field in fields]
    return names + [f"{name}_{field}" for name in fd_levels for field in ("c_fd", "fd_dc")]


def hold_branch(open_re, open_im, closed_re, closed_im, frequency):
    """Series resistance and capacitance of the hold branch from the near end's admittance
    with SHS open and closed at one frequency."""
    branch = complex(closed_re - open_re, closed_im - open_im)
    if abs(branch) == 0:
        raise BlockError("closing SHS added no admittance at the near end")
    impedance = 1 / branch
    if impedance.imag >= 0:
        raise BlockError("the hold branch is not capacitive")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


# sink wake-up

def sink_deck(header, netlist, vdd_logic, bus, enable_at=100e-9, stop=240e-9, step=10e-9):
    """Sink with its EN level shifter into the bus wire held at bus at its far end.

    Operating points with EN held high give the held-on current and, with a small current into
    the mirror gate and then into the cascode gate, the filter's resistances, the mirror's gm and
    the cascode's gain; AC currents into the two gates give their capacitance. The transient
    starts from the operating point with EN low, so the filter has settled, and wakes the sink.
    """
    wires = " ".join(f"g{index}" for index in range(32))
    lines = ["altseg model: sink with its enable level shifter, waking into the bus wire",
             *includes(header, netlist, "bus_wire", "driver", "ibias"),
             "Vsup vsup 0 {vdd}",
             "Vddl vddl 0 {vdd_logic}",
             f"Vbus g0 0 {bus:.6f}",
             f"Xwire {wires} near bus_wire drawn=0",
             "Vsink near out 0",
             "Xbias ibias vsup 0 ibias",
             "Xsink out ibias en enb vsup 0 sink",
             "Xd_en in_en l_en vddl 0 driver18",
             "Xl_en l_en en enb vddl vsup 0 level_shifter",
             f"Vin in_en 0 dc 0 pwl(0 0 {enable_at * 1e9:.3f}n 0 {enable_at * 1e9 + 1:.3f}n {{vdd_logic}})",
             "Igate 0 xsink.vg dc 0 ac 0",
             "Icascode 0 xsink.vc dc 0 ac 0",
             ".options method=gear",
             *control()]
    lines += ["op"]
    lines += report("off_cascode", "v(xsink.vc)")
    lines += report("off_vx", "v(xsink.vx)")
    lines += [f"alter @vin[dc]={vdd_logic:.4f}", "op"]
    lines += report("on_current", "i(vsink)")
    lines += report("on_gate", "v(xsink.vg)")
    lines += report("on_diode", "v(xsink.d0)")
    lines += report("on_cascode", "v(xsink.vc)")
    lines += report("on_vx", "v(xsink.vx)")
    lines += [f"alter @igate[dc]={step:.4g}", "op"]
    lines += report("gate_current", "i(vsink)")
    lines += report("gate_gate", "v(xsink.vg)")
    lines += report("gate_diode", "v(xsink.d0)")
    lines += ["alter @igate[dc]=0", f"alter @icascode[dc]={10 * step:.4g}", "op"]
    lines += report("cascode_current", "i(vsink)")
    lines += report("cascode_cascode", "v(xsink.vc)")
    lines += ["alter @icascode[dc]=0", "alter @igate[acmag]=1", "ac lin 1 10meg 10meg"]
    lines += report("gate_capacitance", "imag(1/v(xsink.vg))/(2*pi*10e6)")
    lines += ["alter @igate[acmag]=0", "alter @icascode[acmag]=1", "ac lin 1 10meg 10meg"]
    lines += report("cascode_capacitance", "imag(1/v(xsink.vc))/(2*pi*10e6)")
    lines += ["alter @icascode[acmag]=0", "alter @vin[dc]=0",
              f"tran 0.1n {stop * 1e9:.1f}n",
              "wrdata sink_wake.txt v(en) v(xsink.vg) i(vsink)",
              ".endc", ".end", ""]
    return "\n".join(lines)


SINK_NAMES = ["off_cascode", "off_vx", "on_vx", "on_current", "on_gate", "on_diode", "on_cascode", "gate_current", "gate_gate",
              "gate_diode", "cascode_current", "cascode_cascode", "gate_capacitance", "cascode_capacitance"]



# bus clamp's release

def clamp_kick_deck(header, netlist, vdd):
    """The bus clamp opening with the bus held at its clamp level: the charge it leaves on the bus.

    The clamp's gate falls in 0.2 ns, as from its level shifter. The charge that the held bus takes
    is the overlap's coupling and the part of the channel charge that the device model returns to
    the bus side; on the free bus it moves the level that the reset settling starts from.
    """
    lines = ["altseg model: bus clamp opening onto the held bus, for its charge kick",
             *includes(header, netlist),
             "Vlow vlow 0 {vdd_logic}",
             "Vbus near 0 {vdd_logic}",
             f"Vgate clamp 0 pwl(0 {vdd:.4f} 10n {vdd:.4f} 10.2n 0)",
             "Xclamp clamp near vlow 0 bus_clamp",
             ".options method=gear reltol=1e-5",
             *control(),
             "tran 1p 40n",
             "meas tran charge integ i(vbus) from=9.9n to=40n"]
    lines += report("kick_charge", "charge")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)

# charges onto the mirror gate, each device group apart

def subckt_lines(text, subckt):
    """(line, fields) of each non-empty line inside SUBCKT of a netlist."""
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subckt.lower()
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield line, fields


def subckt_devices(text, subckt, prefixes):
    """Instance lines of SUBCKT in a netlist whose names start with one of prefixes, by prefix."""
    found = {prefix: [] for prefix in prefixes}
    for line, fields in subckt_lines(text, subckt):
        if fields[0].startswith("+"):
            raise BlockError(f"{subckt}: continued lines are not read here: {line.strip()}")
        for prefix in prefixes:
            if fields[0].lower().startswith(prefix.lower()):
                found[prefix].append(fields)
    empty = [prefix for prefix, lines in found.items() if not lines]
    if empty:
        raise BlockError(f"{subckt} has no device {', '.join(empty)}")
    return found


def gate_charge_deck(header, netlist_text, netlist, groups, moves, gate_level, stop=120e-9, at=20e-9):
    """Each group of the sink's devices alone, its gate held at gate_level by a source of its own,
    its other nodes moved from their EN-low to their EN-high levels: the charge into the held gate.

    groups maps a name to an instance prefix, and moves maps a sink node to its (EN low, EN high)
    levels; VG and VSS of the sink are the gate and ground, and every other node of a device must
    be in moves.
    """
    devices = subckt_devices(netlist_text, "sink", list(groups.values()))
    lines = ["altseg model: charge onto the sink's mirror gate as EN rises, each device group apart",
             *includes(header, netlist)]
    levels = {node.upper(): level for node, level in moves.items()}
    for name, prefix in groups.items():
        lines.append(f"Vg_{name} g_{name} 0 {gate_level:.6f}")
        moved = set()
        for fields in devices[prefix]:
            nodes = []
            for node in fields[1:5]:
                if node.upper() == "VG":
                    nodes.append(f"g_{name}")
                elif node.upper() == "VSS":
                    nodes.append("0")
                elif node.upper() in levels:
                    nodes.append(f"{name}_{node.lower()}")
                    moved.add(node.upper())
                else:
                    raise BlockError(f"sink device {fields[0]} has node {node}, which the gate-charge test does not set")
            lines.append(" ".join([f"{fields[0]}_{name}"] + nodes + fields[5:]))
        for node in sorted(moved):
            low, high = levels[node]
            lines.append(f"V{name}_{node.lower()} {name}_{node.lower()} 0 pwl(0 {low:.6f} {at * 1e9:.3f}n {low:.6f}"
                         f" {at * 1e9 + 1:.3f}n {high:.6f})")
    lines += [".options method=gear reltol=1e-5", *control(), f"tran 0.05n {stop * 1e9:.1f}n"]
    for name in groups:
        lines += [f"meas tran q_{name} integ i(vg_{name}) from=0 to={stop * 1e9:.1f}n"]
        lines += report(f"{name}_charge", f"q_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# photodiode and FD: charge to voltage

def fd_curve_deck(header, netlist, charges, first_row=3e-6):
    """Pixel 31 of the extracted segment on the bus wire and the sink reads each charge in a row of its own.

    Every row follows the row timeline: the hard reset with the shutter inside it (RST 0 to 60 ns,
    TX 10 to 50 ns, at 4.5 V to 20 ns, VPIX low 10 to 30 ns), which empties the photodiode,
    charge collected from 150 to 250 ns, and the read's TX. Row 0 reads 0 e- after power-up and is
    not judged. FD is sampled before TX rises and before SHS would open.
    """
    rows = len(charges) + 1
    starts = [first_row + index * 1e-6 for index in range(rows)]

    def train(*windows):
        points = []
        for start in starts:
            for begin, end in windows:
                points += pulse(start + begin, start + end)
        return points

    phases = {
        "rst": train((0, 60e-9)),
        "tx": train((10e-9, 50e-9), (400e-9, 480e-9)),
        "rd": train((10e-9, 30e-9)),
        "txb": train((10e-9, 20e-9)),
        "clamp": train((0, 70e-9)),
        "en": train((0, 900e-9)),
        "sel": pulse(starts[0], starts[-1] + 1e-6),
    }
    light = ["0 0"]
    for start, charge in zip(starts, [0.0] + list(charges)):
        amplitude = charge * ELECTRON / 99e-9
        begin = (start + 150e-9) * 1e9
        light.append(f"{begin:.3f}n 0 {begin + 1:.3f}n {amplitude:.6e} {begin + 99:.3f}n {amplitude:.6e} {begin + 100:.3f}n 0")
    wires = " ".join(f"g{index}" for index in range(32))
    pins = (["pdidle"] * 31 + ["pd"] + ["0"] * 31 + ["tx"] + ["rst_idle"] * 31 + ["rst"] + ["0"] * 31 + ["sel"]
            + ["vsup", "g0", "vpix", "0"])
    lines = ["altseg model: pixel 31 of the extracted segment reading a charge in each row, for FD's charge-to-voltage curve",
             *includes(header, netlist, "bus_wire", "ibias", "driver", "ppd"),
             "Vsup vsup 0 pwl(0 0 100n {vdd})",
             "Vddl vddl 0 pwl(0 0 100n {vdd_logic})"]
    for name, points in phases.items():
        lines.append(pwl(f"V{name}", f"in_{name}", "0", points))
        lines.append(f"Xd_{name} in_{name} l_{name} vddl 0 driver18")
    lines += ["Vrst_rail vrsth 0 pwl(0 0 100n {vrst_high})",
              "Vtx_rail vtxh 0 pwl(0 0 100n {vtx_high})",
              "Xl_rst l_rst rst nc_rst vddl vrsth 0 level_shifter",
              "Xt_tx l_tx l_txb tx vddl vtxh vrsth 0 tx_driver",
              "Xl_rd l_rd rd nc_rd vddl vsup 0 level_shifter",
              "Xl_clamp l_clamp clamp nc_clamp vddl vsup 0 level_shifter",
              "Xl_en l_en en enb vddl vsup 0 level_shifter",
              "Xl_sel l_sel sel nc_sel vddl vsup 0 level_shifter",
              "* idle pixels: one reset after power-up, then FD floats as in the array",
              "Vrst_idle rst_idle_in 0 pwl(0 0 200n 0 201n {vdd} 260n {vdd} 261n 0)",
              "Rrst_idle rst_idle_in rst_idle 1k",
              "Xpdidle pdidle 0 ppd ne=0",
              "Xseg0"]
    lines += [f"+ {' '.join(pins[index:index + 16])}" for index in range(0, len(pins), 16)] + ["+ segment"]
    lines += ["Xpd pd light 0 ppd_light",
              "Iq light 0 pwl(" + " ".join(light) + ")",
              "Vlow vlow 0 pwl(0 0 100n {vdd_logic})",
              "Xrd rd vpix vlow vsup 0 reset_drain",
              "* resistance only: the levels are read after the bus has settled",
              f"Xwire {wires} near bus_wire drawn=32",
              "Xclamp clamp near vlow 0 bus_clamp",
              "Xbias ibias vsup 0 ibias",
              "Xsink near ibias en enb vsup 0 sink",
              ".options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15",
              ".save v(xseg0.xpix31_fd) v(tx) v(xpd.charge)",
              *control(),
              f"tran 0.5n {(starts[-1] + 1e-6) * 1e9:.1f}n {(starts[1] - 100e-9) * 1e9:.1f}n 10n",
              "wrdata fd_curve.txt v(xseg0.xpix31_fd) v(tx) v(xpd.charge)",
              ".endc", ".end", ""]
    return "\n".join(lines), starts[1:]


# transistor read

def pulse(start, stop, level="{vdd_logic}", edge=1e-9):
    return [(start, "0"), (start + edge, level), (stop, level), (stop + edge, "0")]


def pwl(name, plus, minus, points):
    corners = " ".join(f"{time * 1e9:.3f}n {level}" for time, level in points)
    return f"{name} {plus} {minus} pwl(0 0 {corners})"


def read_deck(header, netlist, charge, last_pair=22.4e-6, pairs=2):
    """Dark rows from the row timeline, then a judged row that reads `charge` (e-) on pixel 30.

    Pairs of dark rows read pixels 30 and 31 from last_pair - (2 pairs - 1) us, so the judged row
    follows a dark read of pixel 31 and the shutter of pixel 30, as every row of the array does.
    Its own phases are added in series with the timeline's, which are low by then.
    """
    row = last_pair + 1e-6
    phases = {
        "clamp": pulse(row, row + CLAMP_FALLS),
        "rst30": pulse(row, row + 60e-9),
        "rd": pulse(row + 10e-9, row + 30e-9),
        "txb": pulse(row + 10e-9, row + 20e-9),
        "sel30": pulse(row, row + ROW_END),
        "seg": pulse(row, row + ROW_END),
        "en": pulse(row, row + ROW_END),
        "shr": pulse(row, row + TX_RISES),
        "tx30": pulse(row + TX_RISES, row + TX_FALLS),
        "shs": pulse(row + SHS_CLOSES, row + ROW_END),
    }
    names = ["rst30", "tx30", "sel30", "rst", "tx", "sel", "seg", "shr", "shs", "en", "rd", "txb", "clamp"]
    # The judged row's charge arrives during the hard reset, which absorbs what the photodiode
    # couples into FD; collected later, it moved FD and the bus by several mV while the reset
    # level settled.
    amplitude = charge * ELECTRON / 15e-9
    collect = row + 12e-9
    lines = ["altseg model: transistor read of a bright row after dark rows, segment extracted",
             *includes(header, netlist, "ppd", "bus_wire", "segment_off", "driver", "ibias", "one_segment",
                       "row_phases"),
             "Vsup vsup 0 pwl(0 0 100n {vdd})",
             "Vddl vddl 0 pwl(0 0 100n {vdd_logic})",
             "Xphases " + " ".join(f"timeline_{name}" for name in names)
             + f" row_phases t0={last_pair * 1e6:.3f}u pairs={pairs}"]
    for name in names:
        if name in phases:
            lines.append(pwl(f"Vjudged_{name}", f"in_{name}", f"timeline_{name}", phases[name]))
        else:
            lines.append(f"Vjudged_{name} in_{name} timeline_{name} 0")
    lines += [f"Iq30 light30 0 pwl(0 0 {collect * 1e9:.3f}n 0 {collect * 1e9 + 1:.3f}n {amplitude:.6e}"
              f" {collect * 1e9 + 15:.3f}n {amplitude:.6e} {collect * 1e9 + 16:.3f}n 0)",
              "Xpd30 pd30 light30 0 ppd_light",
              "Xpd31 pd31 0 ppd ne=0",
              "Xcol " + " ".join(f"in_{name}" for name in names) + " pd30 pd31 outr outs near vsup vddl one_segment",
              # reltol 1e-5: at ff_hot the reset step after the clamp's release is about 7 mV, and with
              # 1e-4 the bus's final reset level sat 2.4 mV high, which moved the settling time from
              # about 56 to 47 ns (Design failures)
              ".options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15",
              ".save v(outr) v(outs) v(near) v(xcol.xseg0.xpix30_fd) v(xcol.xseg0.xpix31_fd)"
              " v(xcol.clamp) v(xcol.tx30) v(xcol.shs) v(xcol.shr)",
              *control(),
              f"tran 0.5n {(row + ROW_END - 1e-9) * 1e9:.1f}n {(last_pair - 200e-9) * 1e9:.1f}n 10n",
              "wrdata read.txt v(outr) v(outs) v(near) v(xcol.xseg0.xpix30_fd) v(xcol.xseg0.xpix31_fd)"
              " v(xcol.clamp) v(xcol.tx30) v(xcol.shs) v(xcol.shr)",
              ".endc", ".end", ""]
    return "\n".join(lines), last_pair, row


READ_COLUMNS = ["v(outr)", "v(outs)", "v(near)", "v(xcol.xseg0.xpix30_fd)", "v(xcol.xseg0.xpix31_fd)",
                "v(xcol.clamp)", "v(xcol.tx30)", "v(xcol.shs)", "v(xcol.shr)"]


# capacitance written in the netlists

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def number(text):
    """A SPICE number such as 3.2e-17 or 32.7f; anything else is an error."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnua]?)", text.strip().lower())
    if not match:
        raise BlockError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wiring_capacitance(text, subckt, nets):
    """Sum of the capacitors in SUBCKT of a netlist that touch any of nets."""
    nets = {net.lower() for net in nets}
    total = 0.0
    count = 0
    for line, fields in subckt_lines(text, subckt):
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise BlockError(f"unparsed capacitor in {subckt}: {line.strip()}")
        if fields[1].lower() in nets or fields[2].lower() in nets:
            value = number(fields[3])
            if value < 0:
                raise BlockError(f"negative capacitance in {subckt}: {line.strip()}")
            total += value
            count += 1
    if count == 0:
        raise BlockError(f"no capacitor in {subckt} touches {', '.join(sorted(nets))}")
    return total


def wire_deck(header, netlist, drawn):
    """The bus wire alone at the corner, DRAWN sections without capacitance as in the column decks:
    its total resistance from a DC source at one end with the other grounded, and its capacitance
    from an AC source with the other end open."""
    ends = " ".join(f"r{index}" for index in range(1, 32))
    opens = " ".join(f"c{index}" for index in range(1, 32))
    lines = ["altseg model: the bus wire alone at the corner",
             *includes(header, netlist, "bus_wire"),
             "Vr r0 0 dc 1",
             f"Xr r0 {ends} 0 bus_wire drawn={drawn}",
             "Vc c0 0 dc 0 ac 1",
             f"Xc c0 {opens} cnear bus_wire drawn={drawn}",
             *control(),
             "op"]
    lines += report("r", "-1/i(vr)")
    lines += ["ac lin 1 1k 1k"]
    lines += report("c", "-imag(i(vc))/(2*pi*1e3)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drawn_sections(text):
    match = re.search(r"^Xwire\s.*\sbus_wire\s+drawn=(\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise BlockError("the one-segment column has no 'Xwire ... bus_wire drawn=N' line")
    return int(match.group(1))
