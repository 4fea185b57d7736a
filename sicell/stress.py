# ------------------------------------------------------------------------------
# stress.py    peak terminal voltages of every lv device
# ------------------------------------------------------------------------------
import os
import re
import sys

from sicell import netlist, spice
from sicell.netlist import NetlistError

# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------
def worst(peaks):
    """Device and terminal pair with the highest peak, from {(device, pair): volts}."""
    if not peaks:
        raise NetlistError("no device peaks to judge")
    return max(peaks.items(), key=lambda item: item[1])


def probe(device_list):
    """Control lines that print the three peak voltages of each device."""
    lines = []
    for index, (name, drain, gate, source, *_) in enumerate(device_list):
        for pair, (a, b) in (("gs", (gate, source)), ("gd", (gate, drain)), ("ds", (drain, source))):
            first = f"v({a})" if a != "0" else "0"
            second = f"v({b})" if b != "0" else "0"
            lines.append(f"let peak = vecmax(abs({first} - {second}))")
            lines.append(f'echo "peak_{index}_{pair} = $&peak"')
    return lines


DECK = """
* supplies up in 5 ns, clock held low for 200 ns so that every drain can
* drift to its top before the first sample
VDD    vdd   0 pwl(0 0 5n {vdd})
VREF   vref  0 pwl(0 0 5n {vdd})
IREF   vref  iref  10u
RREF   vref  iref  10meg
VCLK   clks  0 pulse(0 {vdd} 200n 1n 1n 24n 50n)
RCLK   clks  clk 200

* input source, steps of +10 and -10 uA in p1 after the start
BIN    0     src   i = 1u*v(level)*max(0, min(1, v(xdut.p1)/{vdd}))
RSRC   src   mid   10meg
CSRC   src   0     50f
VMID   mid   0     {vdd/2}
VLEVEL level 0 pwl(0 0 300n 0 301n 10 400n 10 401n -10 500n -10 501n 0)
VMIN   src   iin   0
.ic v(src)={vdd/2}

XDUT   vdd 0 iref clk iin iout si_delay
VOUT   iout  0 pwl(0 0 5n {vdd/2})

.option method=gear reltol=1e-4
.tran 0.05n 650n 0 0.05n uic
.save SAVES
.control
run
PROBES
.endc
"""


def top_cell(path):
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+si_delay\b.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{path} has no si_delay")
    return match.group(0)


def main():
    env = spice.environment()
    top = top_cell(os.path.join("ip", "si_delay.sp"))
    with open(env["SIGNOFF_NETLIST"]) as handle:
        cells = netlist.subcircuits(handle.read() + "\n" + top)
    device_list = netlist.flatten(cells, "si_delay", "xdut", ["vdd", "0", "iref", "clk", "iin", "iout"])
    saves = sorted({node for device in device_list for node in device.terminals if node != "0"})
    body = DECK.replace("SAVES", " ".join(f"v({node})" for node in saves))
    body = body.replace("PROBES", "\n".join(probe(device_list)))
    figures = spice.run("stress", top + "\n" + body)

    peaks = {}
    for index, (name, *_) in enumerate(device_list):
        for pair in ("gs", "gd", "ds"):
            key = f"peak_{index}_{pair}"
            if key not in figures:
                raise spice.SimulationError(f"no peak for {name} {pair}")
            peaks[(name, pair)] = figures[key]
    (name, pair), value = worst(peaks)
    ranked = sorted(peaks.items(), key=lambda item: -item[1])
    for (device, terminals), volts in ranked[:8]:
        print(f"  {device:40s} v{terminals} {volts:.4f} V")

    # worst of each cell
    cell_of = {device.name: device.cells[-1] for device in device_list}
    shown = set()
    for (device, terminals), volts in ranked:
        if cell_of[device] not in shown:
            shown.add(cell_of[device])
            print(f"  {cell_of[device]:20s} {device:40s} v{terminals} {volts:.4f} V")
    print(f"devices = {len(device_list)}")
    print(f"worst device: {name} v{pair}")
    print(f"peak_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, NetlistError, OSError, KeyError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
